// March C- controller around the macro model, with planted cell faults
`timescale 1ns / 1ps
`include "march_clock.svh"

module march_tb;

  localparam real PERIOD_NS = `MARCH_PERIOD_NS;
  localparam int TIMEOUT_CYCLES = 20000;
  localparam int ACCESSES_PER_MODE = 4 * 32 * 5;

  // Controller and macro
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       done, pass, fail_screen;
  logic [4:0] fail_address;
  logic       sram_clk, sram_en, sram_we, sram_screen;
  logic [4:0] sram_a;
  logic [7:0] sram_d, sram_q;

  always #(PERIOD_NS / 2) clk = !clk;

  march_cm controller (
      .clk, .rst_n, .start, .done, .pass, .fail_address, .fail_screen,
      .sram_clk, .sram_en, .sram_we, .sram_a, .sram_d, .sram_screen, .sram_q
  );

  sram_model macro (
      .VDD(1.0), .VSS(0.0), .VDDB(1.3), .VDDS(1.2),
      .CLK(sram_clk), .EN(sram_en), .WE(sram_we),
      .A0(sram_a[0]), .A1(sram_a[1]), .A2(sram_a[2]), .A3(sram_a[3]), .A4(sram_a[4]),
      .D0(sram_d[0]), .D1(sram_d[1]), .D2(sram_d[2]), .D3(sram_d[3]),
      .D4(sram_d[4]), .D5(sram_d[5]), .D6(sram_d[6]), .D7(sram_d[7]),
      .SCREEN(sram_screen), .SLEEP(1'b0),
      .Q0(sram_q[0]), .Q1(sram_q[1]), .Q2(sram_q[2]), .Q3(sram_q[3]),
      .Q4(sram_q[4]), .Q5(sram_q[5]), .Q6(sram_q[6]), .Q7(sram_q[7])
  );

  // Pin timing of the macro at its slowest supply, the 0.9 V column of the model's table.
  // The checks are in ns, so they hold at any controller period.
  real CLK_HIGH_MIN = macro.T_CLK_HIGH_MIN_NS;
  real CHANGE_AFTER_FALL_MIN = 1.0;
  real SETUP_MIN = macro.T_SETUP_0V9_NS;
  real READ_CYCLE_MIN = macro.T_READ_CYCLE_0V9_NS;
  real WRITE_CYCLE_MIN = macro.T_WRITE_CYCLE_0V9_NS;
  real IDLE_CYCLE_MIN = macro.T_IDLE_CYCLE_0V9_NS;

  realtime    last_rise = -1.0e9, last_fall = -1.0e9, last_change = -1.0e9;
  real        cycle_min = 0.0;
  int         timing_violations = 0;
  logic       screen_taken = 1'b0;
  int         screen_edges = 0;
  int         reads[2], writes[2];

  task automatic violation(input string what);
    timing_violations++;
    if (timing_violations <= 5) $display("  timing: %s at %0.1f ns", what, $realtime);
  endtask

  // Watch every input pin against the macro's timing table, from the end of reset
  always @(sram_en or sram_we or sram_a or sram_d or sram_screen) if (rst_n) begin
    if (sram_clk) violation("input changed while CLK high");
    else if ($realtime - last_fall < CHANGE_AFTER_FALL_MIN) violation($sformatf("input changed under %.1f ns after CLK fell", CHANGE_AFTER_FALL_MIN));
    last_change = $realtime;
  end

  always @(posedge sram_clk) if (rst_n) begin
    if ($realtime - last_change < SETUP_MIN) violation($sformatf("set-up under %.1f ns", SETUP_MIN));
    if ($realtime - last_rise < cycle_min) violation("cycle shorter than its minimum");
    last_rise = $realtime;

    // Screen level is taken at idle edges, and needs two of them before an access
    if (!sram_en) begin
      cycle_min = IDLE_CYCLE_MIN;
      if (sram_screen !== screen_taken) screen_edges = 1;
      else screen_edges++;
      screen_taken = sram_screen;
    end else begin
      if (screen_edges < 2) violation("access under two idle edges after SCREEN changed");
      if (sram_we) begin
        cycle_min = WRITE_CYCLE_MIN;
        writes[screen_taken]++;
      end else begin
        cycle_min = READ_CYCLE_MIN;
        reads[screen_taken]++;
      end
    end
  end

  always @(negedge sram_clk) if (rst_n) begin
    if ($realtime - last_rise < CLK_HIGH_MIN) violation($sformatf("CLK high under %.1f ns", CLK_HIGH_MIN));
    last_fall = $realtime;
  end

  // Planted faults
  typedef enum {
    NONE,
    STUCK,          // victim holds level
    NO_RISE,        // victim cannot go from 0 to 1
    NO_RISE_SCREEN, // victim cannot go from 0 to 1 while the macro is in screen mode
    FLIP_ON_CHANGE, // a change of the aggressor inverts the victim
    SET_ON_RISE,    // the aggressor going to 1 sets the victim to 1
    SET_ON_FALL,    // the aggressor going to 0 sets the victim to 1
    CLEAR_ON_FALL   // the aggressor going to 0 clears the victim to 0
  } fault_t;

  fault_t fault = NONE;
  int     victim_word, victim_bit, aggressor_word, aggressor_bit;
  logic   level;
  logic   victim_held, aggressor_held;

  // Rewrite the model's storage after its own writes. The model stores a write before its
  // write cycle ends, so a 1 ns poll rewrites the cell before the next access can read it.
  always #1 begin
    logic victim_now, aggressor_now;
    victim_now    = macro.mem[victim_word][victim_bit];
    aggressor_now = macro.mem[aggressor_word][aggressor_bit];

    case (fault)
      STUCK:
        if (victim_now !== level) macro.mem[victim_word][victim_bit] = level;

      NO_RISE, NO_RISE_SCREEN:
        if (victim_held === 1'b0 && victim_now === 1'b1 && (fault == NO_RISE || screen_taken))
          macro.mem[victim_word][victim_bit] = 1'b0;

      FLIP_ON_CHANGE:
        if (aggressor_held !== 1'bx && aggressor_now !== 1'bx && aggressor_now !== aggressor_held)
          macro.mem[victim_word][victim_bit] = !macro.mem[victim_word][victim_bit];

      SET_ON_RISE:
        if (aggressor_held === 1'b0 && aggressor_now === 1'b1)
          macro.mem[victim_word][victim_bit] = 1'b1;

      SET_ON_FALL:
        if (aggressor_held === 1'b1 && aggressor_now === 1'b0)
          macro.mem[victim_word][victim_bit] = 1'b1;

      CLEAR_ON_FALL:
        if (aggressor_held === 1'b1 && aggressor_now === 1'b0)
          macro.mem[victim_word][victim_bit] = 1'b0;

      default: ;
    endcase

    victim_held    = macro.mem[victim_word][victim_bit];
    aggressor_held = macro.mem[aggressor_word][aggressor_bit];
  end

  // Run one case: reset, start, wait for done, compare the report
  int failures = 0;
  int cases = 0;

  task automatic run_case(input string name, input fault_t kind, input int word, input int bit_index,
                          input int other_word, input int other_bit, input logic value,
                          input logic expect_pass, input int expect_address, input logic expect_screen);
    int    cycles;
    bit    wrong;
    string got, expected, verdict;

    cases++;
    $display("case %0d: %s", cases, name);
    fault          = NONE;
    victim_word    = word;
    victim_bit     = bit_index;
    aggressor_word = other_word;
    aggressor_bit  = other_bit;
    level          = value;
    victim_held    = 1'bx;
    aggressor_held = 1'bx;
    reads          = '{0, 0};
    writes         = '{0, 0};
    timing_violations = 0;

    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    fault = kind;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    fault = NONE;

    if (expect_pass) expected = "pass";
    else expected = $sformatf("fail at %0d (%s)", expect_address, expect_screen ? "screen" : "normal");

    if (!done) got = "no done";
    else if (pass) got = "pass";
    else got = $sformatf("fail at %0d (%s)", fail_address, fail_screen ? "screen" : "normal");

    wrong = !done || pass !== expect_pass || timing_violations != 0;
    if (done && !expect_pass && !pass)
      wrong = wrong || fail_address !== expect_address[4:0] || fail_screen !== expect_screen;

    // A clean pass must have run every access of both modes
    if (expect_pass && done && pass)
      foreach (reads[m])
        if (reads[m] != ACCESSES_PER_MODE || writes[m] != ACCESSES_PER_MODE) begin
          $display("  %s mode ran %0d reads and %0d writes, expected %0d each",
                   m ? "screen" : "normal", reads[m], writes[m], ACCESSES_PER_MODE);
          wrong = 1'b1;
        end

    // Report each mode of a clean run
    if (expect_pass)
      foreach (reads[m]) begin
        string mode_result;
        if (!done) mode_result = "no result";
        else if (!pass && fail_screen == m) mode_result = $sformatf("fail at %0d", fail_address);
        else if (!pass && m == 1 && !fail_screen) mode_result = "not run";
        else if (reads[m] != ACCESSES_PER_MODE || writes[m] != ACCESSES_PER_MODE) mode_result = "incomplete";
        else mode_result = "pass";
        $display("  %s mode: %s (%0d reads, %0d writes)", m ? "screen" : "normal", mode_result,
                 reads[m], writes[m]);
      end

    verdict = wrong ? "WRONG" : "ok";
    $display("  expected %s, got %s after %0d cycles; accesses normal %0d, screen %0d; timing violations %0d: %s",
             expected, got, cycles, reads[0] + writes[0], reads[1] + writes[1], timing_violations,
             verdict);
    if (wrong) failures++;
  endtask

  initial begin
    string only;
    if (!$value$plusargs("case=%s", only)) only = "all";

    if (only == "all" || only == "clean")
      run_case("clean", NONE, 0, 0, 0, 0, 1'b0, 1'b1, 0, 1'b0);

    if (only == "all") begin
      run_case("stuck-at-0, word 9 bit 3", STUCK, 9, 3, 9, 3, 1'b0, 1'b0, 9, 1'b0);
      run_case("stuck-at-1, word 22 bit 6", STUCK, 22, 6, 22, 6, 1'b1, 1'b0, 22, 1'b0);
      run_case("stuck-at-0, word 0 bit 0", STUCK, 0, 0, 0, 0, 1'b0, 1'b0, 0, 1'b0);
      run_case("stuck-at-1, word 31 bit 7", STUCK, 31, 7, 31, 7, 1'b1, 1'b0, 31, 1'b0);
      run_case("transition 0 to 1, word 14 bit 0", NO_RISE, 14, 0, 14, 0, 1'b0, 1'b0, 14, 1'b0);
      run_case("coupling in a word, word 5 bit 2 flips bit 3", FLIP_ON_CHANGE, 5, 3, 5, 2, 1'b0,
               1'b0, 5, 1'b0);
      run_case("coupling between words, word 10 bit 4 flips word 11", FLIP_ON_CHANGE, 11, 4, 10, 4,
               1'b0, 1'b0, 11, 1'b0);
      run_case("coupling between words, word 13 bit 1 flips word 12", FLIP_ON_CHANGE, 12, 1, 13, 1,
               1'b0, 1'b0, 12, 1'b0);

      // Found only with a background whose neighbouring bits differ
      run_case("coupling in a word, word 17 bit 4 rising sets bit 5", SET_ON_RISE, 17, 5, 17, 4,
               1'b0, 1'b0, 17, 1'b0);

      run_case("coupling between words, word 20 bit 1 falling sets word 21", SET_ON_FALL, 21, 1, 20,
               1, 1'b0, 1'b0, 21, 1'b0);

      // Found only by a down element and the closing read: odd words hold the inverse of
      // the background, so a 0 forced into word 21 is its element's "1"
      run_case("coupling between words, word 20 bit 1 falling clears word 21", CLEAR_ON_FALL, 21, 1,
               20, 1, 1'b0, 1'b0, 21, 1'b0);

      run_case("weak cell in screen mode, word 26 bit 7 cannot rise", NO_RISE_SCREEN, 26, 7, 26, 7,
               1'b0, 1'b0, 26, 1'b1);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
