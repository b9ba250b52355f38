// MagazineSRAM model: timing rules
`timescale 1ns / 1ps

module tb_model_rules;
  real vdd = 1.0, vss = 0.0, vddb = 1.3, vdds = 1.2;
  logic clk = 0, en = 0, we = 0, scr = 0, sleep = 0;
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
    .SCREEN(scr), .SLEEP(sleep),
    .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]));

  sram_model #(.V_WL_WRITE1_V(1.25), .V_WL_KNEE_V(1.1)) marginal (
    .VDD(vdd), .VSS(vss), .VDDB(vddb), .VDDS(vdds), .CLK(clk), .EN(en), .WE(we),
    .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
    .SCREEN(scr), .SLEEP(sleep),
    .Q0(q_marginal[0]), .Q1(q_marginal[1]), .Q2(q_marginal[2]), .Q3(q_marginal[3]),
    .Q4(q_marginal[4]), .Q5(q_marginal[5]), .Q6(q_marginal[6]), .Q7(q_marginal[7]));

  // the datasheet's 1.0 V cycles, as the model takes them
  real READ_NS = dut.T_READ_CYCLE_1V0_NS;
  real WRITE_NS = dut.T_WRITE_CYCLE_1V0_NS;
  real WAKE_NS = dut.T_WAKE_NS;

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

  // Lower SLEEP, wait the wake-up time and two idle edges, then read a word and check it
  task automatic wake_and_read(input string what, input logic [4:0] word, input logic [7:0] value);
    sleep = 0;
    #(WAKE_NS);
    idle(2);
    edge_(1, 0, word, 8'h00, 1.5, READ_NS);
    check(what, q, value);
  endtask

  // One access edge, SLEEP rising `after_ns` after CLK falls, and Q checked 1 ns later
  task automatic sleep_in_access(input string what, input logic op_we, input logic [4:0] word,
                                 input logic [7:0] data, input real after_ns);
    en = 1; we = op_we; a = word; d = data;
    #(SETUP_NS) clk = 1;
    #1.5 clk = 0;
    #(after_ns) sleep = 1;
    #1.0;
    check(what, q, 8'bx);
  endtask

  task automatic check_figure(input string what, input real got, input real value);
    if (got != value) begin
      $display("tb_model_rules: FAIL %s: %.6f, not %.6f", what, got, value);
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

    // words for the sleep checks, in normal mode
    $display("tb_model_rules: sleep");
    scr = 0;
    idle(2);
    edge_(1, 1, 5'd17, 8'hc6, 1.5, WRITE_NS);
    edge_(1, 1, 5'd18, 8'h81, 1.5, WRITE_NS);
    edge_(1, 1, 5'd19, 8'h66, 1.5, WRITE_NS);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read before sleep", q, 8'hc6);

    // Sleep with idle edges running: Q holds, the hold current is the sleep figure. SLEEP
    // rises 2 ns after the read's cycle, as every legal rise below
    #(SETUP_NS + 2.0) sleep = 1;
    idle(3);
    check("Q through sleep with idle edges", q, 8'hc6);
    check_figure("hold leakage in sleep", dut.hold_leakage_ua, dut.I_SLEEP_UA);

    // Two idle edges after SLEEP fell but under the wake-up time; then past it
    sleep = 0;
    idle(2);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read two idle edges after SLEEP fell, under the wake-up time", q, 8'bx);
    check_figure("hold leakage after sleep", dut.hold_leakage_ua, dut.leakage_ua());
    #(WAKE_NS);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read after the wake-up time and two idle edges", q, 8'hc6);

    // Idle edges in sleep do not count: after the wake-up time, one idle edge is not enough
    #(SETUP_NS + 2.0) sleep = 1;
    idle(2);
    sleep = 0;
    #(WAKE_NS);
    idle(1);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read after the wake-up time and one idle edge", q, 8'bx);
    idle(1);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read after a second idle edge", q, 8'hc6);

    // An access in sleep gives X on Q, and a write in sleep X in its word
    #(SETUP_NS + 2.0) sleep = 1;
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read in sleep", q, 8'bx);
    edge_(1, 1, 5'd18, 8'h3c, 1.5, WRITE_NS);
    wake_and_read("read of the word written in sleep", 5'd18, 8'bx);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read of a word kept through three sleeps", q, 8'hc6);

    // SLEEP rising 5 ns after a write's edge cuts the write off: X on Q and in its word
    sleep_in_access("SLEEP rising in a write", 1, 5'd19, 8'h99, 3.5);
    #(WRITE_NS);
    wake_and_read("read of the word whose write SLEEP cut off", 5'd19, 8'bx);
    edge_(1, 0, 5'd17, 8'h00, 1.5, READ_NS);
    check("read of another word after that sleep", q, 8'hc6);

    // SLEEP rising 0.2 ns before a read's last Q change: Q ends X
    sleep_in_access("SLEEP rising as a read drives Q", 0, 5'd20, d, dut.read_access_ns - 1.7);
    #(READ_NS);
    wake_and_read("read of that word after the sleep", 5'd20, 8'h3c);

    $display("model_rule_failures = %0d", failures);
    $finish;
  end
endmodule
