// March C- self-test controller

module march_cm #(
    // Scope of a run: the product runs every word, every background and both modes. A
    // smaller scope only shortens a simulation of the transistor macro.
    parameter int WORDS = 32,
    parameter int BACKGROUNDS = 4,
    parameter bit SCREEN_ONLY = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       done,
    output logic       pass,
    output logic [4:0] fail_address,
    output logic       fail_screen,
    output logic       sram_clk,
    output logic       sram_en,
    output logic       sram_we,
    output logic [4:0] sram_a,
    output logic [7:0] sram_d,
    output logic       sram_screen,
    input  logic [7:0] sram_q
);

  // Every macro cycle is ticks 0 (pins set up, CLK low), 1 (CLK high) and 2 to its last tick
  // (CLK low, pins held): a read or idle cycle is three clock periods and a write six.
  localparam logic [2:0] LAST_TICK_READ = 3'd2;
  localparam logic [2:0] LAST_TICK_WRITE = 3'd5;
  localparam logic [4:0] LAST_ADDRESS = 5'(WORDS - 1);
  localparam logic [1:0] LAST_BACKGROUND = 2'(BACKGROUNDS - 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    MARCH,
    LEAVE,
    FINISHED
  } stage_t;

  stage_t     stage, next_stage;
  logic       mode, next_mode;
  logic [1:0] background, next_background;
  logic [2:0] element, next_element;
  logic       op, next_op;
  logic [4:0] address, next_address;
  logic       idle_edge, next_idle_edge;
  logic [2:0] tick;
  logic       failed;

  // March C- elements
  // 0 {w0}, 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1), 4 down(r1,w0), 5 {r0}
  function automatic logic walks_down(input logic [2:0] e);
    return e == 3'd3 || e == 3'd4;
  endfunction

  function automatic logic two_ops(input logic [2:0] e);
    return e != 3'd0 && e != 3'd5;
  endfunction

  function automatic logic is_write(input logic [2:0] e, input logic o);
    return e == 3'd0 || o;
  endfunction

  function automatic logic is_inverse(input logic [2:0] e, input logic o);
    case (e)
      3'd1, 3'd3: return o;
      3'd2, 3'd4: return !o;
      default:    return 1'b0;
    endcase
  endfunction

  function automatic logic [7:0] background_word(input logic [1:0] b);
    case (b)
      2'd0:    return 8'h00;
      2'd1:    return 8'h55;
      2'd2:    return 8'h33;
      default: return 8'h0F;
    endcase
  endfunction

  // Odd words hold the background's inverse, so that consecutive reads of an element expect
  // different words on every bit. A read that never happens leaves Q at the last word read,
  // and is then seen as a mismatch.
  function automatic logic [7:0] data_of(input logic [1:0] b, input logic [2:0] e, input logic o,
                                         input logic [4:0] a);
    return (is_inverse(e, o) ? ~background_word(b) : background_word(b)) ^ {8{a[0]}};
  endfunction

  logic       access;
  logic       cycle_end;
  logic [7:0] expected;
  logic       read_failed;

  assign access    = stage == MARCH;
  assign cycle_end = tick == ((access && is_write(element, op)) ? LAST_TICK_WRITE : LAST_TICK_READ);
  assign expected  = data_of(background, element, op, address);

  // Compare Q at the end of a read, two periods after CLK rose. Keep the compare an if with an
  // else: an unknown Q then takes the failing branch in simulation.
  always_comb begin
    if (!access || is_write(element, op)) read_failed = 1'b0;
    else if (sram_q == expected) read_failed = 1'b0;
    else read_failed = 1'b1;
  end

  // Pick the next cycle of a passing run
  always_comb begin
    next_stage      = stage;
    next_mode       = mode;
    next_background = background;
    next_element    = element;
    next_op         = op;
    next_address    = address;
    next_idle_edge  = idle_edge;

    case (stage)
      IDLE, FINISHED: begin
        if (start) begin
          next_stage      = SETTLE;
          next_mode       = SCREEN_ONLY;
          next_idle_edge  = 1'b0;
          next_background = 2'd0;
          next_element    = 3'd0;
          next_op         = 1'b0;
          next_address    = 5'd0;
        end
      end

      // Two idle edges with SCREEN at the new level before the first access
      SETTLE, LEAVE: begin
        next_idle_edge = !idle_edge;
        if (idle_edge && stage == SETTLE) next_stage = MARCH;
        else if (idle_edge) next_stage = FINISHED;
      end

      MARCH: begin
        if (!op && two_ops(element)) begin
          next_op = 1'b1;
        end else if (address != (walks_down(element) ? 5'd0 : LAST_ADDRESS)) begin
          next_op      = 1'b0;
          next_address = walks_down(element) ? address - 5'd1 : address + 5'd1;
        end else if (element != 3'd5) begin
          next_op      = 1'b0;
          next_element = element + 3'd1;
          next_address = walks_down(element + 3'd1) ? LAST_ADDRESS : 5'd0;
        end else if (background != LAST_BACKGROUND) begin
          next_op         = 1'b0;
          next_element    = 3'd0;
          next_address    = 5'd0;
          next_background = background + 2'd1;
        end else begin
          next_op         = 1'b0;
          next_element    = 3'd0;
          next_address    = 5'd0;
          next_background = 2'd0;
          next_idle_edge  = 1'b0;
          if (!mode) begin
            next_stage = SETTLE;
            next_mode  = 1'b1;
          end else begin
            next_stage = LEAVE;
          end
        end
      end

      default: next_stage = IDLE;
    endcase
  end

  // Sequence the macro cycles
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      stage        <= IDLE;
      mode         <= 1'b0;
      background   <= 2'd0;
      element      <= 3'd0;
      op           <= 1'b0;
      address      <= 5'd0;
      idle_edge    <= 1'b0;
      tick         <= 3'd0;
      failed       <= 1'b0;
      done         <= 1'b0;
      pass         <= 1'b0;
      fail_address <= 5'd0;
      fail_screen  <= 1'b0;
      sram_clk     <= 1'b0;
      sram_en      <= 1'b0;
      sram_we      <= 1'b0;
      sram_a       <= 5'd0;
      sram_d       <= 8'd0;
      sram_screen  <= 1'b0;
    end else if (stage == IDLE || stage == FINISHED) begin
      tick <= 3'd0;
      if (start) begin
        stage        <= next_stage;
        mode         <= next_mode;
        background   <= next_background;
        element      <= next_element;
        op           <= next_op;
        address      <= next_address;
        idle_edge    <= next_idle_edge;
        failed       <= 1'b0;
        done         <= 1'b0;
        pass         <= 1'b0;
        fail_address <= 5'd0;
        fail_screen  <= 1'b0;

        // A run in screen mode alone takes SCREEN before its two settling edges
        if (SCREEN_ONLY) sram_screen <= 1'b1;
      end
    end else if (!cycle_end) begin
      tick     <= tick + 3'd1;
      sram_clk <= tick == 3'd0;
    end else begin
      tick <= 3'd0;

      if (read_failed) begin
        stage        <= LEAVE;
        idle_edge    <= 1'b0;
        failed       <= 1'b1;
        fail_address <= address;
        fail_screen  <= mode;
      end else begin
        stage      <= next_stage;
        mode       <= next_mode;
        background <= next_background;
        element    <= next_element;
        op         <= next_op;
        address    <= next_address;
        idle_edge  <= next_idle_edge;
      end

      if (next_stage == FINISHED) begin
        done <= 1'b1;
        pass <= !failed;
      end

      // Set up the next cycle's pins at least one period after CLK fell. Q reaches only EN, WE and SCREEN,
      // to keep it off the address and data paths: A and D are not taken with EN low.
      sram_en     <= next_stage == MARCH && !read_failed;
      sram_we     <= next_stage == MARCH && is_write(next_element, next_op) && !read_failed;
      sram_a      <= next_address;
      sram_d      <= data_of(next_background, next_element, next_op, next_address);
      sram_screen <= (next_stage == SETTLE || next_stage == MARCH) && next_mode && !read_failed;
    end
  end

endmodule
