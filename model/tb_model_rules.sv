// MagazineSRAM model: timing rules
`timescale 1ns / 1ps

module tb_model_rules;
  real vdd = 1.0, vss = 0.0, vddb = 1.3, vdds = 1.2;
  logic clk = 0, en = 0, we = 0, scr = 0;
  logic [4:0] a = 5'd3;
  logic [7:0] d = 8'h5a;
  wire [7:0] q, q_marginal;
  int failures = 0;
  int unknowns = 0;

  // the model at its tt figures, and one whose write of 1 needs a word line above VDDS
  sram_model dut (
    .VDD(vdd), .VSS(vss), .VDDB(vddb), .VDDS(vdds), .CLK(clk), .EN(en), .WE(we),
    .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
    .SCREEN(scr),
    .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]));

  sram_model #(.V_WL_WRITE1_V(1.25), .V_WL_KNEE_V(1.1)) marginal (
    .VDD(vdd), .VSS(vss), .VDDB(vddb), .VDDS(vdds), .CLK(clk), .EN(en), .WE(we),
    .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
    .SCREEN(scr),
    .Q0(q_marginal[0]), .Q1(q_marginal[1]), .Q2(q_marginal[2]), .Q3(q_marginal[3]),
    .Q4(q_marginal[4]), .Q5(q_marginal[5]), .Q6(q_marginal[6]), .Q7(q_marginal[7]));

  // the datasheet's 1.0 V cycles, as the model takes them
  real READ_NS = dut.T_READ_CYCLE_1V0_NS;
  real WRITE_NS = dut.T_WRITE_CYCLE_1V0_NS;

  // Set the inputs, then one clock edge `setup_ns` later; returns `cycle_ns` after the edge,
  // less the next edge's set-up
  localparam real SETUP_NS = 6.0;
  task automatic edge_(input logic op_en, input logic op_we, input logic [4:0] word,
                       input logic [7:0] data, input real high_ns, input real cycle_ns,
                       input real setup_ns = SETUP_NS);
    en = op_en; we = op_we; a = word; d = data;
    #(setup_ns) clk = 1;
    #(high_ns) clk = 0;
    #(cycle_ns - high_ns - SETUP_NS);
  endtask

  task automatic idle(input int edges);
    repeat (edges) edge_(0, 0, a, d, 2.0, 10.0);
  endtask

  task automatic check(input string what, input logic [7:0] got, input logic [7:0] value);
    if (got !== value) begin
      $display("tb_model_rules: FAIL %s: Q = %b, not %b", what, got, value);
      failures++;
    end else begin
      $display("tb_model_rules: pass %s", what);
    end
  endtask

  // Q must stay known through a run at the datasheet's cycles
  logic counting = 1'b0;
  always @(q) if (counting && $isunknown(q)) unknowns++;

  initial begin
    // an access before two idle edges gives X
    edge_(1, 0, 5'd3, 8'h00, 2.0, 20.0);
    check("read before two idle edges", q, 8'bx);

    // two idle edges, then writes and reads at the 1.0 V cycles, 1.5 ns high
    idle(2);
    edge_(1, 1, 5'd3, 8'h5a, 1.5, WRITE_NS);
    edge_(1, 1, 5'd7, 8'h96, 1.5, WRITE_NS);
    edge_(1, 0, 5'd3, 8'h00, 1.5, READ_NS);
    check("write then read at the datasheet's cycles", q, 8'h5a);
    counting = 1'b1;
    edge_(1, 0, 5'd7, 8'h00, 1.5, READ_NS);
    check("second read at the datasheet's cycles", q, 8'h96);
    edge_(1, 1, 5'd3, 8'h69, 1.5, WRITE_NS);
    edge_(1, 0, 5'd3, 8'h00, 1.5, READ_NS);
    edge_(1, 0, 5'd7, 8'h00, 1.5, READ_NS);
    check("read of another word after a read", q, 8'h96);
    edge_(1, 0, 5'd3, 8'h00, 1.5, READ_NS);
    check("read of the rewritten word", q, 8'h69);
    counting = 1'b0;
    if (unknowns != 0) begin
      $display("tb_model_rules: FAIL Q was X %0d times at the datasheet's cycles", unknowns);
      failures++;
    end else begin
      $display("tb_model_rules: pass no X at the datasheet's cycles");
    end

    // CLK high under the minimum spoils the read
    edge_(1, 0, 5'd4, 8'h00, 1.0, READ_NS);
    check("read with CLK high 1.0 ns", q, 8'bx);

    // a good read restores Q
    edge_(1, 0, 5'd3, 8'h00, 2.0, READ_NS);
    check("read after the short clock", q, 8'h69);

    // A write cycle of 21 ns at tt: the next access comes inside the write's cycle
    edge_(1, 1, 5'd10, 8'ha5, 1.5, WRITE_NS);
    edge_(1, 1, 5'd20, 8'h3c, 1.5, WRITE_NS);
    edge_(1, 1, 5'd5, 8'hc3, 1.5, 21.0);
    edge_(1, 1, 5'd10, 8'h5a, 1.5, 21.0);
    check("write 21 ns after a write", q, 8'bx);
    edge_(1, 0, 5'd5, 8'h00, 1.5, READ_NS);
    check("read of the word written before it", q, 8'hc3);
    edge_(1, 1, 5'd12, 8'h96, 1.5, 21.0);
    // the dropped read leaves the write's edge the last one, so wait out a whole write cycle
    edge_(1, 0, 5'd12, 8'h00, 1.5, WRITE_NS);
    check("read 21 ns after a write", q, 8'bx);
    edge_(1, 0, 5'd12, 8'h00, 1.5, READ_NS);
    check("read again at the datasheet's cycle", q, 8'h96);

    // A write edge while the last write still runs is dropped, as the macro dropped it in
    // the transistor deck (benches/model_cycle.sp)
    edge_(1, 1, 5'd5, 8'h3c, 1.5, 15.0);
    edge_(1, 1, 5'd10, 8'h96, 1.5, WRITE_NS);
    check("write 15 ns after a write", q, 8'bx);
    edge_(1, 0, 5'd10, 8'h00, 1.5, READ_NS);
    check("read of the dropped write's word", q, 8'ha5);

    // A write edge after the last write has ended, inside its cycle, leaves X in
    // every word between the two addresses (5 and 10 differ in A3..A0: words 0 to 15)
    edge_(1, 1, 5'd5, 8'hc3, 1.5, 25.0);
    edge_(1, 1, 5'd10, 8'h96, 1.5, WRITE_NS);
    edge_(1, 0, 5'd10, 8'h00, 1.5, READ_NS);
    check("read of a word written 25 ns after a write", q, 8'bx);
    edge_(1, 0, 5'd15, 8'h00, 1.5, READ_NS);
    check("read of a word between the two addresses", q, 8'bx);
    edge_(1, 0, 5'd20, 8'h00, 1.5, READ_NS);
    check("read of a word outside them", q, 8'h3c);

    // inputs that change under the set-up spoil the read
    edge_(1, 0, 5'd15, 8'h00, 1.5, READ_NS);
    #4.0 edge_(1, 0, 5'd20, 8'h00, 1.5, READ_NS, 2.0);
    check("read with a 2 ns set-up", q, 8'bx);
    edge_(1, 0, 5'd20, 8'h00, 1.5, READ_NS);
    check("read with its set-up", q, 8'h3c);

    // an address that changes while CLK is high spoils the read
    en = 1; we = 0; a = 5'd12;
    #(SETUP_NS) clk = 1;
    #1.0 a = 5'd16;
    #1.0 clk = 0;
    #(READ_NS - 2.0 - SETUP_NS);
    check("address changed while CLK high", q, 8'bx);

    // a second access during a write spoils Q
    edge_(1, 1, 5'd6, 8'hc3, 2.0, 8.0);
    edge_(1, 0, 5'd6, 8'h00, 2.0, 40.0);
    check("access during a write", q, 8'bx);

    // In screen mode the word line stands at VDDS: a cell whose write of 1 needs a level
    // between VDDS and VDDB keeps its 0 there, and takes the 1 in normal mode
    edge_(1, 1, 5'd9, 8'h00, 1.5, WRITE_NS);
    idle(2);
    scr = 1;
    idle(2);
    edge_(1, 1, 5'd9, 8'hff, 1.5, WRITE_NS);
    edge_(1, 0, 5'd9, 8'h00, 1.5, READ_NS);
    check("marginal cell, write of 1 in screen mode", q_marginal, 8'h00);
    check("tt cell, write of 1 in screen mode", q, 8'hff);
    scr = 0;
    idle(2);
    edge_(1, 1, 5'd9, 8'hff, 1.5, WRITE_NS);
    edge_(1, 0, 5'd9, 8'h00, 1.5, READ_NS);
    check("marginal cell, write of 1 in normal mode", q_marginal, 8'hff);
    if (dut.write_margin_mv - dut.write_margin_screen_mv > 99.0
        && dut.write_margin_mv - dut.write_margin_screen_mv < 101.0) begin
      $display("tb_model_rules: pass screen write margin %.1f mV under the normal %.1f mV",
               dut.write_margin_screen_mv, dut.write_margin_mv);
    end else begin
      $display("tb_model_rules: FAIL screen write margin %.1f mV, normal %.1f mV",
               dut.write_margin_screen_mv, dut.write_margin_mv);
      failures++;
    end

    // SCREEN changed at one idle edge only: the next access gives X
    scr = 1;
    idle(1);
    edge_(1, 0, 5'd3, 8'h00, 2.0, READ_NS);
    check("access one idle edge after SCREEN", q, 8'bx);

    $display("model_rule_failures = %0d", failures);
    $finish;
  end
endmodule
