// Controller outputs after reset, in Icarus
`timescale 1ns / 1ps
`include "march_clock.svh"

module reset_tb;

  localparam int RUN_CYCLES = 12000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [7:0] sram_q = 8'hxx;
  logic       done, pass, fail_screen;
  logic [4:0] fail_address;
  logic       sram_clk, sram_en, sram_we, sram_screen;
  logic [4:0] sram_a;
  logic [7:0] sram_d;

  always #(`MARCH_PERIOD_NS / 2) clk = !clk;

  march_cm controller (
      .clk, .rst_n, .start, .done, .pass, .fail_address, .fail_screen,
      .sram_clk, .sram_en, .sram_we, .sram_a, .sram_d, .sram_screen, .sram_q
  );

  localparam int OUTPUTS = 10;
  string names[OUTPUTS] = '{"done", "pass", "fail_address", "fail_screen", "sram_clk", "sram_en",
                            "sram_we", "sram_a", "sram_d", "sram_screen"};
  bit    unknown[OUTPUTS];
  int    checks = 0;

  // Check every output between clock edges
  task automatic check_outputs(input string phase);
    logic [7:0] values[OUTPUTS];
    values = '{8'(done), 8'(pass), 8'(fail_address), 8'(fail_screen), 8'(sram_clk), 8'(sram_en),
               8'(sram_we), 8'(sram_a), sram_d, 8'(sram_screen)};
    checks++;
    foreach (values[i])
      if ($isunknown(values[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("  %s is %b %s", names[i], values[i], phase);
      end
  endtask

  task automatic run(input string phase);
    int cycles = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && cycles < RUN_CYCLES) begin
      check_outputs(phase);
      @(negedge clk);
      cycles++;
    end
    check_outputs(phase);
    $display("  done %b, pass %b, failing address %0d, screen %b after %0d cycles",
             done, pass, fail_address, fail_screen, cycles);
  endtask

  initial begin
    int count;

    // Hold reset for one edge, then check from the next half cycle on
    $display("reset: one edge with rst_n low, Q unknown");
    @(negedge clk);
    check_outputs("in reset");
    repeat (2) @(negedge clk) check_outputs("in reset");
    rst_n = 1'b1;

    $display("idle: 50 cycles without start");
    repeat (50) @(negedge clk) check_outputs("while idle");

    $display("run with Q unknown: the first read must fail with known outputs");
    run("in a run with Q unknown");

    $display("run with Q at 0x00 after a second reset");
    sram_q = 8'h00;
    rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    run("in a run with Q at 0x00");

    count = 0;
    foreach (unknown[i]) count += unknown[i];
    $display("checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
