// MagazineSRAM real-number model
`timescale 1ns / 1ps

module sram_model #(
  // corner of the figures below; the defaults are the model bench's figures at tt
  parameter real VDD_V = 1.0,
  parameter real VBOOST_V = 0.3,
  parameter real VSCREEN_V = 0.2,
  parameter real SUPPLY_TOL_V = 0.05,

  // control path and read word line
  parameter real T_CLK_ACT_NS = 0.433,       // CLK pin to access state (ACT0)
  parameter real T_ACT_RDEN_NS = 0.4492,      // access state to read enable
  parameter real T_RDEN_RWL_NS = 1.306,      // read enable to RWL at 90% of VDDB (stack fully on)

  // read columns: bitline fall C x dV / I, then the sense inverter
  parameter real I_READ_UA = 47.21,          // read stack of a cell storing 0
  parameter real C_RBL_FF = 26.51,           // real read bitline
  parameter real V_RBL_START_V = 0.8491,      // real bitline as its word line reaches 90%
  parameter real C_REP_FF = 48.88,           // replica read bitline
  parameter real V_REP_START_V = 0.898,
  parameter real V_SENSE_V = 0.673,          // sense inverter trip
  parameter real T_SENSE_NS = 0.3587,         // trip to SO, real column
  parameter real T_SENSE_REP_NS = 0.4824,     // trip to SO, replica column
  parameter real T_MUX_NS = 0.2283,           // SO to the latch input
  parameter real T_RDONE_NS = 0.4329,         // replica SO to RDONE
  parameter real T_STROBE_NS = 0.4107,        // RDONE to STROBE

  // output stage: STROBE to Q at half VDD, t0 + k x load
  parameter real C_LOAD_FF = 10.0,
  parameter real T_QFALL0_NS = 0.5262,
  parameter real K_QFALL_NS_PER_FF = 0.006753,
  parameter real T_QRISE0_NS = 0.3485,
  parameter real K_QRISE_NS_PER_FF = 0.01519,

  // end of a read: STROBE to the access state's fall, then to the periphery at rest
  parameter real T_READ_END_NS = 2.734,
  parameter real T_READ_RECOVER_NS = 2.532,

  // write: CLK to WWL, the macro's pulse, WWL fall to the access state's fall, then to the
  // periphery at rest
  parameter real T_WRITE_LEAD_NS = 6.035,
  parameter real T_WRITE_PULSE_NS = 12.93,
  parameter real T_WRITE_TAIL_NS = 1.191,
  parameter real T_WRITE_RECOVER_NS = 2.819,
  // write of 1: the lowest word-line level at which the macro's pulse writes it (pulsed
  // sweep), and the knee of the pulse it needs, T_WRITE_PULSE_NS x (V_WL_WRITE1_V -
  // V_WL_KNEE_V) / (VWL - V_WL_KNEE_V)
  parameter real V_WL_WRITE1_V = 0.9738,
  parameter real V_WL_KNEE_V = 0.9172,
  // write of 0: WWL at half VDDB to QB past 90% of VDD, footer cut, full boost
  parameter real T_WRITE0_NS = 1.359,

  // hold: one cell's current storing 0 and 1, the periphery at rest
  parameter real I_CELL0_PA = 12.34,
  parameter real I_CELL1_PA = 37.65,
  parameter real I_PERIPHERY_UA = 1.275,
  // whole macro in sleep, every rail by magnitude: the sleep deck at tt
  // (signoff sim signoff/sram.toml sleep --corner tt, 2026-12-25)
  parameter real I_SLEEP_UA = 0.0461,

  // timing rules of the datasheet: the 0.9 V column, and the 1.0 and 1.1 V column
  parameter real T_READ_CYCLE_0V9_NS = 25.0,
  parameter real T_WRITE_CYCLE_0V9_NS = 60.0,
  parameter real T_IDLE_CYCLE_0V9_NS = 10.0,
  parameter real T_SETUP_0V9_NS = 7.5,
  parameter real T_READ_CYCLE_1V0_NS = 16.0,
  parameter real T_WRITE_CYCLE_1V0_NS = 40.0,
  parameter real T_IDLE_CYCLE_1V0_NS = 8.0,
  parameter real T_SETUP_1V0_NS = 5.5,
  parameter real T_CLK_HIGH_MIN_NS = 1.5,
  parameter int IDLE_EDGES_SCREEN = 2,
  // SLEEP low to the first access edge, the reset's release and the word-line rails included
  parameter real T_WAKE_NS = 200.0
) (
  input real VDD,
  input real VSS,
  input real VDDB,
  input real VDDS,
  input wire CLK,
  input wire EN,
  input wire WE,
  input wire A0, A1, A2, A3, A4,
  input wire D0, D1, D2, D3, D4, D5, D6, D7,
  input wire SCREEN,
  input wire SLEEP,
  output logic Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7
);

  // storage, word address A4..A0
  logic [7:0] mem [0:31];

  // read access, each stage as its equation (ns; fF x V / uA = ns)
  localparam real T_RWL_NS = T_CLK_ACT_NS + T_ACT_RDEN_NS + T_RDEN_RWL_NS;
  localparam real T_RBL_NS = C_RBL_FF * (V_RBL_START_V - V_SENSE_V) / I_READ_UA;
  localparam real T_REP_NS = C_REP_FF * (V_REP_START_V - V_SENSE_V) / I_READ_UA;
  localparam real T_DATA_NS = T_RWL_NS + T_RBL_NS + T_SENSE_NS + T_MUX_NS;
  localparam real T_OPEN_NS = T_RWL_NS + T_REP_NS + T_SENSE_REP_NS + T_RDONE_NS + T_STROBE_NS;
  localparam real T_QFALL_NS = T_QFALL0_NS + K_QFALL_NS_PER_FF * C_LOAD_FF;
  localparam real T_QRISE_NS = T_QRISE0_NS + K_QRISE_NS_PER_FF * C_LOAD_FF;

  // whole accesses, CLK to the periphery at rest
  localparam real T_READ_BUSY_NS = T_OPEN_NS + T_READ_END_NS + T_READ_RECOVER_NS;
  localparam real T_WRITE_BUSY_NS = T_WRITE_LEAD_NS + T_WRITE_PULSE_NS + T_WRITE_TAIL_NS
                                    + T_WRITE_RECOVER_NS;

  // timing rules of the corner's supply column
  localparam bit LOW_SUPPLY = VDD_V < 0.95;
  localparam real T_READ_CYCLE_NS = LOW_SUPPLY ? T_READ_CYCLE_0V9_NS : T_READ_CYCLE_1V0_NS;
  localparam real T_WRITE_CYCLE_NS = LOW_SUPPLY ? T_WRITE_CYCLE_0V9_NS : T_WRITE_CYCLE_1V0_NS;
  localparam real T_IDLE_CYCLE_NS = LOW_SUPPLY ? T_IDLE_CYCLE_0V9_NS : T_IDLE_CYCLE_1V0_NS;
  localparam real T_SETUP_NS = LOW_SUPPLY ? T_SETUP_0V9_NS : T_SETUP_1V0_NS;

  // pulse a write of 1 needs at word-line level v; none below the knee
  function automatic real write1_ns(input real v);
    if (v <= V_WL_KNEE_V) return 1.0e9;
    return T_WRITE_PULSE_NS * (V_WL_WRITE1_V - V_WL_KNEE_V) / (v - V_WL_KNEE_V);
  endfunction

  // figures a testbench can read
  real read_access_ns = T_OPEN_NS + (T_QFALL_NS > T_QRISE_NS ? T_QFALL_NS : T_QRISE_NS);
  real read_busy_ns = T_READ_BUSY_NS;
  real write_busy_ns = T_WRITE_BUSY_NS;
  real write_time_ns = write1_ns(VDD_V + VBOOST_V) > T_WRITE0_NS ? write1_ns(VDD_V + VBOOST_V)
                                                                 : T_WRITE0_NS;
  real write_time_screen_ns = write1_ns(VDD_V + VSCREEN_V);
  real write_margin_mv = 1.0e3 * (VDD_V + VBOOST_V - V_WL_WRITE1_V);
  real write_margin_screen_mv = 1.0e3 * (VDD_V + VSCREEN_V - V_WL_WRITE1_V);
  real strobe_margin_ns = T_OPEN_NS - T_DATA_NS;
  real hold_leakage_ua;

  logic [7:0] q;
  assign {Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;

  logic busy = 1'b0;
  logic enl, wel;
  logic [4:0] al;
  logic [7:0] dl;
  logic [4:0] last_address = 'x;
  logic screen_mode = 1'bx;
  int idle_edges = 0;
  realtime rise_at = 0;
  realtime edge_at = -1.0e9;
  realtime pins_at = -1.0e9;
  real cycle_ns = 0.0;
  logic access_at_rise = 1'b0;
  logic running_write = 1'b0;
  int access_id = 0;
  logic [31:0] spoiled = '0;      // accesses whose result must be X
  logic [31:0] cut = '0;          // accesses that SLEEP cut off
  realtime access_edge_at = -1.0e9;
  real access_cycle_ns = 0.0;
  logic sleeping = 1'b0;
  realtime wake_at = -1.0e9;

  initial begin
    q = 'x;
    for (int w = 0; w < 32; w++) mem[w] = 'x;
    if (T_DATA_NS > T_OPEN_NS)
      $display("sram_model: read data reaches the latch %.3f ns after the strobe opens; every read gives X",
               T_DATA_NS - T_OPEN_NS);
    if (T_READ_BUSY_NS > T_READ_CYCLE_NS || T_WRITE_BUSY_NS > T_WRITE_CYCLE_NS)
      $display("sram_model: a read takes %.3f ns and a write %.3f ns, over the %.1f and %.1f ns cycles",
               T_READ_BUSY_NS, T_WRITE_BUSY_NS, T_READ_CYCLE_NS, T_WRITE_CYCLE_NS);
    update_leakage();
  end

  // input latches, open while CLK is low and no access runs; EN's while CLK is low
  always_latch if (CLK === 1'b0) enl = EN;
  always_latch if (CLK === 1'b0 && !busy) begin
    al = {A4, A3, A2, A1, A0};
    dl = {D7, D6, D5, D4, D3, D2, D1, D0};
    wel = WE;
  end

  // last change of an input that an access takes; one while CLK is high spoils the access
  always @(EN or WE or A0 or A1 or A2 or A3 or A4 or D0 or D1 or D2 or D3 or D4 or D5 or D6 or D7)
  begin
    pins_at = $realtime;
    if (CLK === 1'b1 && access_at_rise) begin
      spoil("EN, WE, A or D changed while CLK was high in an access");
      spoiled[access_id % 32] = 1'b1;
    end
  end

  function automatic logic supplies_ok();
    return (VDD - VDD_V < SUPPLY_TOL_V) && (VDD_V - VDD < SUPPLY_TOL_V)
        && (VSS < SUPPLY_TOL_V) && (-VSS < SUPPLY_TOL_V)
        && (VDDB - VDD - VBOOST_V < SUPPLY_TOL_V) && (VDD + VBOOST_V - VDDB < SUPPLY_TOL_V)
        && (VDDS - VDD - VSCREEN_V < SUPPLY_TOL_V) && (VDD + VSCREEN_V - VDDS < SUPPLY_TOL_V);
  endfunction

  // one cell's current, summed over the array; an unknown bit counts as the larger
  function automatic real leakage_ua();
    real sum = 0.0;
    for (int w = 0; w < 32; w++)
      for (int b = 0; b < 8; b++)
        case (mem[w][b])
          1'b0: sum += I_CELL0_PA;
          1'b1: sum += I_CELL1_PA;
          default: sum += (I_CELL0_PA > I_CELL1_PA ? I_CELL0_PA : I_CELL1_PA);
        endcase
    return sum * 1.0e-6 + I_PERIPHERY_UA;
  endfunction

  function automatic void update_leakage();
    hold_leakage_ua = sleeping ? I_SLEEP_UA : leakage_ua();
  endfunction

  task automatic spoil(input string why);
    $display("sram_model: %0t: %s; Q is X", $realtime, why);
    q = 'x;
  endtask

  // Spoil every word that a decoder between two addresses can select: each address bit at
  // either value where the two differ. An unknown address spoils every word.
  task automatic spoil_words(input logic [4:0] one, input logic [4:0] other);
    for (int w = 0; w < 32; w++)
      if (^one === 1'bx || ^other === 1'bx || ((5'(w) ^ one) & ~(one ^ other)) == 5'd0) begin
        mem[w] = 'x;
        $display("sram_model: %0t: word %0d is X", $realtime, w);
      end
    update_leakage();
  endtask

  // A rise of SLEEP inside the last access's cycle cuts that access off: Q is X, and so is a
  // write's word. Sleep then clears the access state as power-up does.
  task automatic fall_asleep();
    if (busy || $realtime - access_edge_at < access_cycle_ns) begin
      spoil($sformatf("SLEEP rose %.3f ns after an access's edge, inside its %.1f ns cycle",
                      $realtime - access_edge_at, access_cycle_ns));
      spoiled[access_id % 32] = 1'b1;
      cut[access_id % 32] = 1'b1;
      if (running_write) spoil_words(last_address, last_address);
      // a read's Q changes already under way land within the output delay; X follows them
      q <= #(T_QFALL_NS > T_QRISE_NS ? T_QFALL_NS : T_QRISE_NS) 'x;
    end
    sleeping = 1'b1;
    busy = 1'b0;
    access_at_rise = 1'b0;
    running_write = 1'b0;
    last_address = 'x;
    idle_edges = 0;
    edge_at = -1.0e9;
    cycle_ns = 0.0;
    update_leakage();
  endtask

  // The periphery's reset sets the SCREEN latch to normal mode; the idle edges count from here
  task automatic wake_up();
    sleeping = 1'b0;
    wake_at = $realtime;
    screen_mode = 1'b0;
    idle_edges = 0;
    update_leakage();
  endtask

  // sleep, entered and left on known levels of SLEEP
  always begin
    if (SLEEP === 1'b1 && !sleeping) fall_asleep();
    else if (SLEEP === 1'b0 && sleeping) wake_up();
    @(SLEEP);
  end

  // clock edge: an access, an idle edge, or a violation
  always @(posedge CLK) begin
    real since;
    since = $realtime - edge_at;
    rise_at = $realtime;
    access_at_rise = 1'b0;
    if (SLEEP !== 1'b0) begin
      // In sleep an idle edge does nothing, and an access gives X on Q and in a write's word
      if (enl !== 1'b0) begin
        spoil(SLEEP === 1'b1 ? "access in sleep" : "access with SLEEP unknown");
        if (wel !== 1'b0) spoil_words(al, al);
      end
      since = -1.0;
    end else if (enl === 1'b0) begin
      // idle edge: SCREEN is taken here; the mode needs IDLE_EDGES_SCREEN of them
      if (since < cycle_ns || busy) begin
        $display("sram_model: %0t: idle edge %.3f ns after the last edge, under its %.1f ns cycle; not counted",
                 $realtime, since, cycle_ns);
        since = -1.0;
      end else begin
        if (SCREEN !== screen_mode) begin
          screen_mode = SCREEN;
          idle_edges = 1;
        end else if (idle_edges < IDLE_EDGES_SCREEN) begin
          idle_edges++;
        end
        cycle_ns = T_IDLE_CYCLE_NS;
      end
    end else if (enl !== 1'b1) begin
      // an unknown EN may have started a write: its word, or every word, is unknown
      spoil("EN unknown at a clock edge");
      if (!busy && wel !== 1'b0) spoil_words(al, al);
      cycle_ns = T_WRITE_CYCLE_NS;
    end else if (busy) begin
      // The input latches are closed, so the edge is lost in the running access: a write is
      // dropped, and a running read's Q is X.
      spoil($sformatf("access %.3f ns after the last edge, while that access still runs; dropped",
                      since));
      if (!running_write) spoiled[access_id % 32] = 1'b1;
      since = -1.0;
    end else begin
      access_id++;
      access_at_rise = 1'b1;
      busy = 1'b1;
      if (!supplies_ok()) begin
        spoil($sformatf("supplies VDD %.3f VDDB %.3f VDDS %.3f V are not the corner's",
                        VDD, VDDB, VDDS));
        spoiled[access_id % 32] = 1'b1;
      end
      if (idle_edges < IDLE_EDGES_SCREEN) begin
        spoil($sformatf("access after %0d idle edges, %0d needed (power-up, wake-up or SCREEN change)",
                        idle_edges, IDLE_EDGES_SCREEN));
        spoiled[access_id % 32] = 1'b1;
      end
      if ($realtime - wake_at < T_WAKE_NS) begin
        spoil($sformatf("access %.3f ns after SLEEP fell, under the %.1f ns wake-up",
                        $realtime - wake_at, T_WAKE_NS));
        spoiled[access_id % 32] = 1'b1;
      end
      if (^al === 1'bx || (wel !== 1'b0 && wel !== 1'b1)) begin
        spoil("address or WE unknown at the access");
        spoiled[access_id % 32] = 1'b1;
      end

      // The datasheet's cycle and set-up: the decoders may still hold the last address
      if (since < cycle_ns) begin
        spoil($sformatf("access %.3f ns after the last edge, under its %.1f ns cycle", since,
                        cycle_ns));
        spoiled[access_id % 32] = 1'b1;
      end
      if ($realtime - pins_at < T_SETUP_NS) begin
        spoil($sformatf("inputs changed %.3f ns before CLK, under the %.1f ns set-up",
                        $realtime - pins_at, T_SETUP_NS));
        spoiled[access_id % 32] = 1'b1;
      end

      running_write = wel === 1'b1;
      if (running_write) run_write(access_id, al, dl, last_address);
      else run_read(access_id, al);
      last_address = al;
      cycle_ns = running_write ? T_WRITE_CYCLE_NS : T_READ_CYCLE_NS;
      access_edge_at = $realtime;
      access_cycle_ns = cycle_ns;
    end

    // a dropped edge starts no cycle
    if (since >= 0.0) edge_at = $realtime;
  end

  // CLK high under its minimum spoils the access it started
  always @(negedge CLK) begin
    if (access_at_rise && $realtime - rise_at < T_CLK_HIGH_MIN_NS) begin
      spoil($sformatf("CLK high %.3f ns, under the minimum %.3f ns", $realtime - rise_at,
                      T_CLK_HIGH_MIN_NS));
      spoiled[access_id % 32] = 1'b1;
    end
    access_at_rise = 1'b0;
  end

  task automatic run_read(input int id, input logic [4:0] addr);
    fork
      begin
        logic [7:0] word;
        #(T_OPEN_NS);
        word = mem[addr];
        if (spoiled[id % 32]) begin
          word = 'x;
        end else if (T_DATA_NS > T_OPEN_NS) begin
          $display("sram_model: %0t: read of word %0d: data later than the strobe; Q is X",
                   $realtime, addr);
          word = 'x;
        end
        // Q changes only where the captured value differs
        for (int b = 0; b < 8; b++)
          if (word[b] !== q[b])
            q[b] <= #(word[b] === 1'b1 ? T_QRISE_NS : T_QFALL_NS) word[b];
        // Sleep frees the periphery of an access it cuts off, and a later access may run by the
        // time this one would have ended
        #(T_READ_BUSY_NS - T_OPEN_NS);
        if (id == access_id) busy = 1'b0;
        spoiled[id % 32] = 1'b0;
        cut[id % 32] = 1'b0;
      end
    join_none
  endtask

  // A spoiled write leaves X in every word that the decoders could select between the last
  // address and its own.
  task automatic run_write(input int id, input logic [4:0] addr, input logic [7:0] data,
                           input logic [4:0] previous);
    fork
      begin
        logic [7:0] word;
        real level, need;
        #(T_WRITE_LEAD_NS + T_WRITE_PULSE_NS);
        // a write that SLEEP cut off has left X in its word already
        if (cut[id % 32]) begin
          $display("sram_model: %0t: write of word %0d cut off by SLEEP", $realtime, addr);
        end else if (spoiled[id % 32]) begin
          spoil_words(addr, previous);
        end else begin
          // the word line stands at VDDS in screen mode, at VDDB otherwise
          level = screen_mode === 1'b1 ? VDDS : VDDB;
          word = mem[addr];
          for (int b = 0; b < 8; b++) begin
            need = data[b] === 1'b1 ? write1_ns(level) : T_WRITE0_NS;
            if (data[b] === 1'bx) begin
              word[b] = 1'bx;
            end else if (data[b] !== word[b]) begin
              // the cell flips only if the pulse outlasts its write time, else it keeps its value
              if (T_WRITE_PULSE_NS >= need)
                word[b] = data[b];
              else
                $display("sram_model: %0t: write of %b to word %0d bit %0d: pulse %.3f ns under the cell's %.3f ns at %.3f V",
                         $realtime, data[b], addr, b, T_WRITE_PULSE_NS, need, level);
            end
          end
          mem[addr] = word;
          update_leakage();
        end
        #(T_WRITE_BUSY_NS - T_WRITE_LEAD_NS - T_WRITE_PULSE_NS);
        if (id == access_id) busy = 1'b0;
        spoiled[id % 32] = 1'b0;
        cut[id % 32] = 1'b0;
      end
    join_none
  endtask

endmodule
