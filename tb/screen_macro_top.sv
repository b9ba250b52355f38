// March C- controller for a run against the transistor macro
`timescale 1ns / 1ps
`include "march_clock.svh"

module screen_macro_top #(
    parameter int WORDS = 32,
    parameter int BACKGROUNDS = 4,
    parameter bit SCREEN_ONLY = 1'b0
) (
    input  logic [7:0] sram_q,
    output logic       sram_clk,
    output logic       sram_en,
    output logic       sram_we,
    output logic [4:0] sram_a,
    output logic [7:0] sram_d,
    output logic       sram_screen,
    output logic       done,
    output logic       pass,
    output logic [4:0] fail_address,
    output logic       fail_screen,
    output logic       reported
);

  localparam real PERIOD_NS = `MARCH_PERIOD_NS;
  localparam int MODES = SCREEN_ONLY ? 1 : 2;
  localparam int EXPECTED_CYCLES = 45 * WORDS * BACKGROUNDS * MODES + 6 * (MODES + 1);

  logic clk;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  int   cycle = 0;
  int   reads = 0;
  int   writes = 0;

  march_cm #(
      .WORDS(WORDS),
      .BACKGROUNDS(BACKGROUNDS),
      .SCREEN_ONLY(SCREEN_ONLY)
  ) controller (
      .clk, .rst_n, .start, .done, .pass, .fail_address, .fail_screen,
      .sram_clk, .sram_en, .sram_we, .sram_a, .sram_d, .sram_screen, .sram_q
  );

  // Start the clock with a rising edge at 1 ns, so that reset sets every pin before the
  // macro sees it: until then the co-simulation holds the pins at 0.
  initial begin
    clk = 1'b0;
    #1 clk = 1'b1;
    forever #(PERIOD_NS / 2) clk = !clk;
  end

  // Reset for two edges, then one start pulse
  initial begin
    $display("march: scope WORDS=%0d BACKGROUNDS=%0d SCREEN_ONLY=%0d, %0d controller cycles if it passes",
             WORDS, BACKGROUNDS, SCREEN_ONLY, EXPECTED_CYCLES);
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
  end

  // Report every access as the controller ends it
  always @(posedge clk) begin
    if (start) cycle <= 0;
    else if (rst_n && !done) cycle <= cycle + 1;

    if (controller.access && controller.cycle_end) begin
      if (sram_we) begin
        writes <= writes + 1;
        $display("march: %0.1f ns cycle %0d %s write A=%0d D=%h", $realtime, cycle,
                 sram_screen ? "screen" : "normal", sram_a, sram_d);
      end else begin
        reads <= reads + 1;
        $display("march: %0.1f ns cycle %0d %s read A=%0d Q=%h expected %h %s", $realtime, cycle,
                 sram_screen ? "screen" : "normal", sram_a, sram_q, controller.expected,
                 controller.read_failed ? "FAIL" : "ok");
      end
      $fflush();
    end
  end

  // Report the end of the run once, then raise reported, which ends the transient
  initial reported = 1'b0;
  always @(posedge done) begin
    #1;
    $display("march: %0.1f ns done after %0d cycles, pass %0d, fail_address %0d, fail_screen %0d, reads %0d, writes %0d",
             $realtime, cycle, pass, fail_address, fail_screen, reads, writes);
    $fflush();
    reported = 1'b1;
  end

endmodule
