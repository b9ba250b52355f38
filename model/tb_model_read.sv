// MagazineSRAM model: read access bench
`timescale 1ns / 1ps

module tb_model_read;
  // corner supplies, set by analysis/model_bench.py through defparam; the cycles are the
  // model's own for the corner's supply
  parameter real VDD_V = 1.0;
  parameter real VBOOST_V = 0.3;
  parameter real VSCREEN_V = 0.2;
  parameter real T_HIGH_NS = 1.5;

  real vdd = VDD_V, vss = 0.0, vddb = VDD_V + VBOOST_V, vdds = VDD_V + VSCREEN_V;
  logic clk = 0, en = 0, we = 1, scr = 0;
  logic [4:0] a = 5'd31;
  logic [7:0] d = 8'hff;
  wire [7:0] q;

  sram_model dut (
    .VDD(vdd), .VSS(vss), .VDDB(vddb), .VDDS(vdds), .CLK(clk), .EN(en), .WE(we),
    .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A4(a[4]),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
    .SCREEN(scr), .SLEEP(1'b0),
    .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]));

  realtime last_change [0:7];
  always @(q[0]) last_change[0] = $realtime;
  always @(q[1]) last_change[1] = $realtime;
  always @(q[2]) last_change[2] = $realtime;
  always @(q[3]) last_change[3] = $realtime;
  always @(q[4]) last_change[4] = $realtime;
  always @(q[5]) last_change[5] = $realtime;
  always @(q[6]) last_change[6] = $realtime;
  always @(q[7]) last_change[7] = $realtime;

  real access_ns = -1.0;
  int errors = 0;

  // one clock cycle: inputs change 1 ns after CLK falls, as the transistor bench drives them
  task automatic cycle(input logic op_en, input logic op_we, input logic [4:0] word,
                       input logic [7:0] data, input real length_ns);
    clk = 1;
    #(T_HIGH_NS) clk = 0;
    #1.0;
    en = op_en; we = op_we; a = word; d = data;
    #(length_ns - T_HIGH_NS - 1.0);
  endtask

  // a timed read: every Q must change, to `value`, within the cycle
  task automatic timed_read(input logic [4:0] word, input logic [7:0] value, input real length_ns,
                            input logic [4:0] next_word);
    realtime t0 = $realtime;
    cycle(1, 0, next_word, 8'h00, length_ns);
    for (int b = 0; b < 8; b++) begin
      if (last_change[b] <= t0) begin
        $display("tb_model_read: Q%0d did not change in the read of word %0d", b, word);
        errors++;
      end else if (last_change[b] - t0 > access_ns) begin
        access_ns = last_change[b] - t0;
      end
    end
    if (q !== value) begin
      $display("tb_model_read: word %0d read %h, not %h", word, q, value);
      errors++;
    end
  endtask

  real T_READ_NS, T_WRITE_NS;

  initial begin
    T_READ_NS = dut.T_READ_CYCLE_NS;
    T_WRITE_NS = dut.T_WRITE_CYCLE_NS;

    // two idle edges, then W31 FF, R31, W30 00, R30 (timed), R31 (timed)
    #10.0;
    cycle(0, 1, 5'd31, 8'hff, 30.0);
    cycle(1, 1, 5'd31, 8'hff, 30.0);
    cycle(1, 0, 5'd31, 8'hff, T_WRITE_NS);
    cycle(1, 1, 5'd30, 8'h00, T_READ_NS);
    cycle(1, 0, 5'd30, 8'h00, T_WRITE_NS);
    timed_read(5'd30, 8'h00, T_READ_NS, 5'd31);
    timed_read(5'd31, 8'hff, T_READ_NS, 5'd31);
    $display("model_access_ns = %.4f", access_ns);
    $display("model_read_errors = %0d", errors);
    $display("model_write_time_ns = %.4f", dut.write_time_ns);
    $display("model_write_time_screen_ns = %.4f", dut.write_time_screen_ns);
    $display("model_write_margin_mv = %.4f", dut.write_margin_mv);
    $display("model_write_margin_screen_mv = %.4f", dut.write_margin_screen_mv);
    $display("model_read_busy_ns = %.4f", dut.read_busy_ns);
    $display("model_write_busy_ns = %.4f", dut.write_busy_ns);
    $display("model_equation_access_ns = %.4f", dut.read_access_ns);
    $display("model_strobe_margin_ns = %.4f", dut.strobe_margin_ns);
    $display("model_hold_leakage_ua = %.6f", dut.hold_leakage_ua);
    // worst stored pattern: every cell holding the value that leaks more
    for (int w = 0; w < 32; w++) dut.mem[w] = dut.I_CELL1_PA > dut.I_CELL0_PA ? 8'hff : 8'h00;
    $display("model_hold_leakage_worst_ua = %.6f", dut.leakage_ua());
    $finish;
  end
endmodule
