# MagazineSRAM

A 256-bit (32 words x 8 bits) low-leakage SRAM macro on SKY130 for a battery-powered
microcontroller, at transistor level on the open kit. It stores 32 words on a 5-bit address
as 16 rows of two interleaved words. The cell is an 8T cell with a decoupled single-ended
read buffer and a column-gated footer write: one lvt access device writes the cell while the
selected columns' footer (G1) cuts the written side's pull-down. Word lines are boosted
0.3 V above VDD from a VDDB pin, and a screen mode for production test lowers the boost to
VDDS = VDD + 0.2 V. Every edge of an access is ended by a replica (read column, write cell,
G1 line, word lines), not by a delay chain; a minimum-pulse timer only lengthens a write
whose replica is fast. A SLEEP pin powers the periphery down through a header switch while
the array, its footers, the word-line clamps and the output latches stay on VDD.

Supplies: VDD 0.9 to 1.1 V, VDDB = VDD + 0.3 V, VDDS = VDD + 0.2 V, 0 to 70 C.

## Block diagram

```
 CLK,EN --> clock gate --> input latches (A, D, WE, SCREEN) --> sequencer <-- replica timing
                                                                 |  (RDONE WDONE G1LOW RLOFF WLOFF)
 A[4:1] --> predecode --> row select --> level shifters on VWL --> RWL[15:0], WWL[15:0]
                                         VWL = VDDB, or VDDS in screen mode
 A[0] ---> column control --> G1[15:0], WEN[15:0] ---------------+
 D[7:0] --> WBL drivers --> WBL[15:0] --------------> 16 x 16 bitcell array (8T, own footer)
 Q[7:0] <-- strobed output latch <-- 2:1 mux <-- skewed-inverter sense <-- precharge + keeper <-- RBL[15:0]
 SLEEP --> sleep control --> header VDD -> VDDP (periphery); clamps and rail switches held until the reset releases
```

## Results

The last CI run (`.ci/run` on a clean clone of commit a9b1852, 2026-12-25, 8 cores, with the
machine otherwise idle, 66 minutes) ended **SIGNOFF FAIL** for `signoff/sram.toml` and
**SIGNOFF PASS** for `signoff/array.toml`. Of its 60 rows signoff passed 57. The screen
bench stopped before it measured anything: its script missed one of the eight word-line
pulses, whose rise came under a drooping rail (doc/failures.md 64), so the two screen rows
had no value. The script is fixed in the commit after a9b1852, and on that run's own pulse
data it finds every pulse; the screen rows below come from `signoff sim signoff/sram.toml
screen --corner tt` with the fix (2026-12-25, 99.8 mV and no error). The row it failed besides, the power-up reset
after a short power cycle, is on `signoff/pending` with its figures, as is the awake idle
current's stretch row, which gates nothing. The five planted faults (footer sharing, the
sense pull-up, the controller's down elements, the model's dropped reads and the sleep
header's unboosted gate) were caught, in 650 s. Its benches add up to 424.2 core-minutes by
the run folders' wall times (array 164.4, 31.6 to 34.9 minutes a corner; sleep 62.8, of it
25.8 at ss_cold and 18.2 at sf_cold; por 29.6; ramp 25.3; model 19.4; wm 19.9; read 17.6;
modes 17.3; cycles 16.8; retention 16.1; disturb 9.6; ctrl_clock 7.6; strobe 5.8; power
3.8; screen 3.3, stopped early; flow 2.1; leak 1.8; bist 1.0). A whole screen bench took
32.5 core-minutes in the run of 2eae1e4 (60 minutes), on one core beside the array bench.
That is inside the 90 minutes that CI may take on 8 cores, and over the specification's 30
minutes and 150 core-minutes, which the array bench alone exceeds (pending `ci_time`,
doc/failures.md 31). No clean-clone CI run of the commit with the fixed screen script has
been made yet.

Figures of that run, worst over the corners named. Every bench of `signoff/sram.toml` that
holds the array simulates it as drawn and extracted ("extracted"); the wm and strobe
benches and the model's block decks simulate the schematic cell or column ("schematic");
the periphery is schematic everywhere. The model's figures come from the real-number
model in Icarus ("model").

The specification's rows:

| row (limit) | figure | corners | source | state |
|---|---|---|---|---|
| checkerboard errors (0) | 0 | all five | extracted | met |
| checkerboard bits (512) | 512 | all five | extracted | met |
| read access, ns (12) | 10.70 worst | ss_cold | extracted | met |
| array bench worst clock-to-Q, ns | 10.79 | ss_cold | extracted | printed |
| write margin, mean - 3 sigma, mV (100) | 113.2 worst | ss_cold (114.6 fs_cold, 132.2 sf_cold) | schematic cell | met |
| excursion, % of VDD (25), 37 ns write | 18.2 | fs_cold | extracted | met |
| array hold leakage, uA (1.5) | 0.802 | ff_hot | extracted | met |
| hold leakage at tt, stretch (0.15 uA) | 0.0094 | tt | extracted | met |
| active power, uW (40) | 18.6 | tt | extracted | met |
| screen-mode margin drop, mV (80) | 99.8 | tt | schematic cell, macro pulses | met, after the fix (signoff sim) |
| screen checkerboard errors (0) | 0 | tt | extracted | met, after the fix (signoff sim) |
| model read access against the transistors, % (15) | 2.87 worst | tt (2.82 ff_hot, 2.35 ss_cold) | model, extracted | met |
| March C- bench failures (0) | 0 | tt | model, RTL | met |
| controller outputs unknown after reset (0) | 0 | tt | RTL | met |
| flow: violations (0) | 0 | tt | routed controller | met |
| flow: setup / hold slack, ns (0) | 0.535 / 0.093 | slow / fast Liberty | routed controller | met |
| flow: derate, % (5) | 5 | both Liberty corners | routed controller | met |
| retention at 0.7 V, stretch (0 errors) | 0 | tt | extracted | met |

The project's own rows, from the design reviews (`doc/design_review.rst`):

| row (limit) | figure | corners | source | state |
|---|---|---|---|---|
| shortest WWL pulse, ns (18, cold corners) | 20.9 | fs_cold (23.6 sf_cold, 34.2 ss_cold) | extracted | met |
| model read access, ns (12) | 10.29 | ss_cold | model | met |
| model timing rules, failed checks (0) | 0 | tt | model, RTL | met |
| controller clock period its worst paths need, ns (1000) | 668.3 | sf_cold (569.0 ss_cold, 63.8 fs_cold) | synthesised controller on the hd cells' transistors | met |
| ramp: word lines, V (0.1) | 0.056 | ff_hot (0.042 tt, 0.030 ss_cold) | extracted | met |
| ramp: rail current, uA (10) | 3.02 | ff_hot | extracted | met |
| ramp: forward bias, V (0.3) | 0.266 | ss_cold | extracted | met |
| ramp: a write and a read after each supply order, errors (0) | 0 | tt, ss_cold, ff_hot | extracted | met |
| power-up reset: releases missed, or state set after release (0) | 0 | all five | schematic | met |
| power-up reset: release after VDD is within 10%, 100 ns ramp, ns (150) | 27.3 | ss_cold (-11.0 ff_hot) | schematic | met |
| power-up reset after a 10 us power cycle, errors (0) | 4 | fs_cold (3 ff_hot, 2 ss_cold, 2 sf_cold, 0 tt) | schematic | missed, pending `por_power_cycle` (failure 47) |
| modes: read errors, watchdog pulses (0) | 0, 0 | all five | extracted | met |
| VDDS in normal mode, off its set point, mV (20) | 12.9 | ff_hot (12.6 ss_cold) | extracted | met |
| end-of-write gap, ns (0.2) | 0.80 | ff_hot | extracted | met |
| G1 lead, both modes, ns (0.2) | 1.17 | ff_hot | extracted | met |
| rail settled after screen entry/exit, mV (20) | 4.6 | ss_cold | extracted | met |
| watchdog node peak, % of VDD (35) | 2.7 | ff_hot | extracted | met |
| strobe margin, mismatch, mean - 3 sigma, ns (0) | 0.370 | fs_cold | schematic | met |
| read bench: errors, glitches, keeper trips, watchdog (0) | 0 | all five | extracted | met |
| strobe margin, ns (0.2) | 0.48 | ff_hot | extracted | met |
| PCHB before RWL, ns (0.05) | 0.45 | ff_hot | extracted | met |
| G1 lead / lag, ns (0.05) | 1.16 / 0.71 | ff_hot | extracted | met |
| macro's footer return, WWL off to G1 on, ns (at most 3.3) | 2.65 | ss_cold | extracted | met |
| wm bench's footer return, ns (at least 3.3) | 3.70 | fs_cold, 50 samples | schematic cell | met |
| power bench read errors (0) | 0 | tt | extracted | met |
| cycles bench: errors, watchdog pulses (0) | 0, 0 | ss_cold, sf_cold, fs_cold at 0.9 and 1.0 V | extracted | met |
| cycles bench: CLK to Q, ns (12) | 10.70 | ss_cold at 0.9 V (6.57 at 1.0 V) | extracted | met |
| sleep current, uA (1.5) | 1.115 | ff_hot (0.082 fs_cold) | extracted | met |
| sleep current at tt, uA (0.15) | 0.046 | tt | extracted | met |
| sleep: read errors plus cells changed (0) | 0 | all five | extracted | met |
| sleep: highest word line, entry to first access, V (0.1) | 0.020 | fs_cold | extracted | met |
| sleep: lowest G1, % of VDD (90) | 99.6 | sf_cold | extracted | met |
| sleep: Q bits that left their value, watchdog pulses (0) | 0, 0 | all five | extracted | met |
| wake-up, SLEEP low to VDDP at 95%, ns (100) | 10.1 | ss_cold | extracted | met |
| VDD droop at wake-up through 4.7 ohm, mV (50) | 13.3 | ff_hot | extracted | met |
| idle macro awake, stretch (1.5 uA) | 21.07 | ff_hot (1.32 tt) | extracted | missed, reported |

The datasheet (`doc/datasheet.md`) gives these figures by corner, with plots.

## Pins and timing

Pins of `sram_macro` (`macro/sram_macro.sp`): VDD VSS VDDB VDDS CLK EN WE A0..A4 D0..D7 SCREEN
SLEEP Q0..Q7. A rising CLK with EN = 1 starts an access (WE = 1 write, 0 read). SCREEN is
taken only at an edge with EN = 0, and needs two such idle edges before the next access. Q
changes only when a read's strobe captures new data. SLEEP = 1 powers the periphery down:
raise it only when no access runs, and after it falls wait 200 ns and give two idle edges
before the next access (the datasheet's section Sleep mode).

Timing, as the benches drive the pins (every pin through a kit-transistor buffer with 0.3 to
0.6 ns edges, `benches/pins.sp`; VDDB and VDDS through 4.7 ohm). Each column holds at ss,
sf and fs at 0 C and its lowest supply, 0.9 V or 1.0 V, in normal mode (see the datasheet's
section Screen mode; `benches/cycles.sp` runs them back to back at both):

| parameter | 0.9 V | 1.0 and 1.1 V |
|---|---|---|
| CLK high, minimum (the array bench runs at it) | 1.5 ns | 1.5 ns |
| A, D, WE, EN hold after CLK rises | until CLK falls | until CLK falls |
| A, D, WE set-up: from CLK's fall (+ 1 ns) to the next rise, the array bench's idle cycle | 7.5 ns | 5.5 ns |
| read cycle | 25 ns | 16 ns |
| write cycle | 60 ns | 40 ns |
| idle cycle (EN = 0) | 10 ns | 8 ns |

The input latches are open only while CLK is low and no access runs, so the next address
reaches the decoder when the previous access ends; the cycles above leave it its set-up.
A power-up reset (`sram_por`) clears the access state, the enable latch and the SCREEN
latch while VDD rises; the first access comes 200 ns after the last supply is up (ramp
bench). The checkerboard decks start from an operating point, which skips the reset, so the
array bench still waits 70 ns (two idle edges) before its first access. The write pulse is the longer of the
replica write cell's and a minimum-pulse timer's (sram_timing). Its shortest over the
array bench's writes in the CI run of a9b1852 was 34.2 ns at ss_cold, 23.6 ns at sf_cold,
20.9 ns at fs_cold, 13.0 ns at tt and 7.5 ns at ff_hot.

Blocks, one a file under `cells/`: `sram_bitcell`, `sram_array` (16 x 16, generated by
`cells/gen_array.py`, drawn by `layout/draw_array.py`), `sram_rowdec`, `sram_colctrl`,
`sram_rdcol` (one column's precharge, keeper and sense), `sram_readpath`, `sram_wbldrv`,
`sram_timing`, `sram_ctrl`, `sram_por` (power-up reset), `sram_sleep` (sleep control and the
periphery's header).

![drawn bitcell](doc/bitcell_layout.png)

The drawn cell is 4.96 x 4.825 um; the 16 x 16 array (`doc/array_layout.png`) is 6288 um2.
Metal2 tracks run VSS, RBL, G1, WBL and mirror about each VSS rail, so no read bitline lies
beside another; word lines are metal1.

## Set-up and use

The project needs the sign-off command `signoff` (installed on the project's machines), with
ngspice and the SKY130 kit under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog -g2012`), Yosys
and OpenROAD-flow-scripts under `$FLOW_HOME`. `signoff run signoff/sram.toml` judges the
whole design; its last line is the verdict, and only `SIGNOFF PASS` is signed off
(`SIGNOFF OPEN` means everything that failed is on the pending list, `signoff/pending`).
The tests need pytest, and the datasheet's plots (`analysis/datasheet_plots.py`) need
matplotlib, which a fresh machine lacks: install both with
`python3 -m pip install pytest matplotlib`. `.ci/run` installs pytest itself; it makes no
plots.

    make array CORNER=tt VDD=1.0     # checkerboard and inverse through the transistor macro:
                                     # prints errors, bits checked and access time
    make test                        # pytest, then both sign-off runs (signoff/sram.toml, the
                                     # macro; signoff/array.toml, the drawn array)

Also: `make margins CORNER=ss VDD=0.9 TEMP=0` (write margin and hold SNM from a fixed-seed
mismatch run: mean, sigma, mean - 3 sigma), `make generate` (rewrites the generated array
netlist, the checkerboard decks and the sleep deck), `make layout` (draws the array with KLayout's Python and
extracts it: `signoff extract signoff/array.toml sram_array`), `make screen` (March C- in
screen mode through the self-test controller on the model, in Icarus; prints pass or fail).
`make screen-macro` runs the controller against the schematic transistor macro at tt
through ngspice's d_cosim with Icarus (`benches/screen_macro.sp`, `analysis/screen_macro.py`).
The recorded run used a 10 ns controller period, the testbenches' period before the
controller's clock was set to 1 us; at that rate the whole test would take about 13 hours
of ngspice, and at 1 us its simulated time is 100 times longer (11.5 ms). `WORDS=8
BACKGROUNDS=4 SCREEN_ONLY=1` (say) narrows it to fewer words, backgrounds or screen mode alone; the schematic array
carries none of the array lines' wiring, which only the extracted array has. The recorded
run and its result are in `doc/screen_macro.md`.
CORNER is a process (tt, ss, ff, sf, fs), run at that process's corner of the configuration
(its temperature); VDD must lie in 0.9 to 1.1 V.

## Model

`model/sram_model.sv` is a real-number SystemVerilog model of `sram_macro` for logic
simulation (Icarus 13, `-g2012`). It has the macro's pins as scalar ports; the supplies
are `input real` ports, which Icarus 13 handles, and every access checks them against the
corner that the model's parameters belong to. The storage is `mem[0:31]` (word address
A4..A0), which a testbench can reach hierarchically.

The model behaves as the macro does: the input latches are open only while CLK is low and
no access runs, SCREEN is taken at idle edges and two idle edges must come before the next
access, and Q changes only when a read's strobe captures new data. Its timing is the sum
of the read's stages: CLK to the access state, to the read enable and to the word line at
90% of VDDB; the replica bitline's fall to the sense trip as C x dV / I, then its sense,
RDONE and STROBE; and STROBE to Q as an intercept plus a slope times the load. The real
column's data must reach the latch before the strobe, or the read gives X.

An access holds the model busy until the periphery is back at rest, not only until the
access state falls. After a read, RDONE, STROBE and the read word line are low and the
real and replica bitlines are precharged above 90% of VDD; after a write, WDONE and the
write word line are low and G1 is back above 90% of VDD. At tt this is 9.01 ns after CLK
for a read and 22.98 ns for a write, where the access state falls at 6.5 and 20.2 ns.

A write of 1 takes when the macro's pulse outlasts the pulse that the word-line level V
needs, `T_WRITE_PULSE_NS x (V_WL_WRITE1_V - V_WL_KNEE_V) / (V - V_WL_KNEE_V)`. V is the
VDDB port in normal mode and the VDDS port in screen mode. Otherwise the bit keeps its old
value and the model prints a message. `V_WL_WRITE1_V` is the lowest level at which the
macro's pulse writes 1 and the knee comes from the same sweep at half the pulse. The model
prints its write margin in each mode (`write_margin_mv`, `write_margin_screen_mv`): 326.2
and 226.2 mV at tt, so screen mode takes 100 mV off, as it takes 99 mV off the cell in the
screen bench. A write of 0 uses the cell's write time at full boost. `hold_leakage_ua` is
the cells' current for the stored data plus the idle periphery's, and in sleep the sleep
deck's figure for the whole macro at tt (`I_SLEEP_UA`, 0.0461 uA).

SLEEP is a port of the model. In sleep Q holds and the data are kept. An access edge in
sleep gives X on Q, and a write's word X; a rise of SLEEP inside an access's cycle gives the
same. Sleep clears the access state, and waking resets the SCREEN latch to normal mode. An
access then needs `T_WAKE_NS` (200 ns) after SLEEP's fall and two idle edges after it, or it
gives X.

The model checks the datasheet's timing, with one parameter per limit and supply column,
so that a new table is set in one place:

| parameter | 0.9 V | parameter | 1.0 and 1.1 V |
|---|---|---|---|
| `T_READ_CYCLE_0V9_NS` | 25 | `T_READ_CYCLE_1V0_NS` | 16 |
| `T_WRITE_CYCLE_0V9_NS` | 60 | `T_WRITE_CYCLE_1V0_NS` | 40 |
| `T_IDLE_CYCLE_0V9_NS` | 10 | `T_IDLE_CYCLE_1V0_NS` | 8 |
| `T_SETUP_0V9_NS` | 7.5 | `T_SETUP_1V0_NS` | 5.5 |
| `T_CLK_HIGH_MIN_NS` | 1.5 | | 1.5 |

The column follows `VDD_V`. A cycle runs from a clock edge to the next one and takes the
first edge's kind; the set-up runs from the last change of EN, WE, A or D to CLK. What the
model does with an access that breaks a rule, with a message each time:

| case | model |
|---|---|
| an access edge while the last access still runs | the edge is dropped, as in the macro: Q is X and a write does not happen; a read that was running gives X |
| an access edge after the last access has ended but inside its cycle, or under the set-up | a read gives X; a write leaves X in every word that the decoder can select between the last address and its own |
| CLK high under `T_CLK_HIGH_MIN_NS`, or EN, WE, A or D changed while CLK is high | as above, for that access |
| EN, the address or WE unknown; the supplies off the corner; fewer than two idle edges after power-up or a change of SCREEN | Q is X (an unknown EN that may have started a write also leaves its words X) |
| an idle edge inside a cycle | it does not count as one of the two idle edges |
| an access edge in sleep, SLEEP rising inside an access's cycle, or an access under `T_WAKE_NS` or two idle edges after SLEEP fell | Q is X; a write in sleep or cut off by SLEEP leaves its word X |

The dropped edge is what the transistor macro does. `benches/model_cycle.sp` (run once, not
a sign-off bench) writes words 5 and 10 at tt with a 21 ns write cycle. The second write's
edge came before the access state of the first fell (21.07 ns after the clock source's
edge), and the macro dropped it: word 10 kept 0xA5 in place of 0x5A (all eight bits), while the write before it
and a read 21 ns later were right. The deck ran on the model bench's tt netlist with
ngspice in 2 min 27 s.

Every other parameter is a real in ns, fF, V, uA or pA, with the tt figures as defaults. The
`model` bench (`analysis/model_bench.py`) takes them at each corner from block decks on
transistors (`benches/model_sense.sp`, `model_column.sp`, `model_cell.sp`, `model_path.sp`),
and from the write-1 sweep of `benches/wm.sp` at the macro's pulse and at half of it. The
path deck's second transient keeps EN at 0 with a 10 MHz clock and takes the periphery's
idle current over 200 to 300 ns, after the second idle edge: 1.275 uA at tt, against 1.28 uA
for the whole idle macro in the standby bench before the sleep mode (CI run of 2eae1e4). The bench runs the model
with these parameters (`model/tb_model_read.sv`) at the corner's cycles and compares its
read access with the macro's on the extracted array (`benches/model_read.sp`); where the
macro reads a word wrongly or not within its cycle, the bench prints the model's figures
without the two that compare it with the macro, whose rows then fail. The model's
rules at its default figures are checked by `model/tb_model_rules.sv` in the `bist` bench
(`model_rule_failures`, 42 checks, 16 of them on sleep, among them a 21 ns write cycle at tt that must give X and
reads and writes at the datasheet's cycles that must give none).

## Self-test controller

`rtl/march_cm.sv` (module `march_cm`) runs March C- ({w0} up(r0,w1) up(r1,w0) down(r0,w1)
down(r1,w0) {r0}) over the 32 words with four data backgrounds, 0x00, 0x55, 0x33 and 0x0F,
so that faults between the bits of a word are found too. In each element "0" is the
background and "1" its inverse, and odd words hold the inverse of both. Consecutive reads
of an element then expect different words on every bit, so a read that never happens (Q
keeps the last word read) is seen. The whole test runs first in normal mode and then with
SCREEN asserted. The controller stops at the first read that differs from what was written
(an unknown Q counts as different), and then returns the macro to normal mode.

The controller's sequence is counted in periods of its own clock, and it keeps the 0.9 V
column of the timing table. The macro's CLK is high for one period. A, D, WE, EN and SCREEN
change at least one period after CLK falls and one period before the next rise. A read or
idle cycle is three periods and a write cycle six, and Q is compared two periods after CLK
rose. The macro gets two idle edges before the first access, two with SCREEN high before
the screen-mode test and two with SCREEN low at the end. A passing run takes 11,538
periods.

The controller sits on the macro's VDD (0.9 to 1.1 V), so its pins drive the macro at the
macro's own levels and need no level shifter. Its clock period is 1 us (1 MHz). The hd
cells are characterised for 1.28 V and above, so the period comes from a transistor run
of the synthesised netlist on the kit's hd cell netlists at 0.9 V: the bench `ctrl_clock`
(`flow/ctrl_clock.py`) synthesises the controller, ranks its register-to-register,
register-to-pin and Q-to-register paths with OpenSTA on the kit's slowest hd Liberty
(ss, -40 C, 1.28 V), simulates the 24 worst with their real fan-out loads, four paths to
a deck to keep ngspice's memory near 1.5 GB, and prints the period that they need. Each path starts at a flop's clock pin and ends at the next flop's
D, whose set-up is found by bisection on a lone flop (clock to Q pushed out by 10%), or at
a macro pin, to which it adds the macro's 7.5 ns set-up. A Q-to-register path has two
periods, from the controller's CLK edge through the macro's access to the compare. The row
`controller_period` holds the period at 1 us at ss_cold, sf_cold and fs_cold. In the runs
of this bench while the clock was chosen (`signoff sim`, 2026-12-25) the worst path needed
668 ns at sf_cold, 569 ns at ss_cold and 64 ns at fs_cold, all register-to-register paths
ending at a data flop with D falling. The ranking Liberty is only a guide at 0.9 V, so the
stated period keeps a third of itself in hand.

The testbenches take the period from one line, `MARCH_PERIOD_NS` in `tb/march_clock.svh`
(1000 ns, so a read cycle is 3 us, a write 6 us and a passing run 11.5 ms); the fault
bench, the reset test and `make screen-macro` all read it. Any period of at least 10 ns, a
sixth of the 0.9 V write cycle, keeps the macro's normal-mode timing; the controller's logic
needs the 1 us.

| port | direction | function |
|---|---|---|
| clk | in | controller clock, 1 MHz |
| rst_n | in | synchronous reset, active low |
| start | in | a one-cycle pulse starts a run while none is running |
| done | out | the run has ended; held until the next start |
| pass | out | with done: every read matched |
| fail_address[4:0] | out | with done and not pass: the word of the first read that differed |
| fail_screen | out | with done and not pass: 1 if that read was in screen mode |
| sram_clk, sram_en, sram_we, sram_a[4:0], sram_d[7:0], sram_screen | out | the macro's CLK, EN, WE, A4..A0, D7..D0 and SCREEN |
| sram_q[7:0] | in | the macro's Q7..Q0 |

The bench `bist` (`tb/run_bist.py`) runs the controller against the model
(`model/sram_model.sv`) with no fault and with twelve cell faults that the testbench plants
in the model's storage: stuck-at 0 and 1, a cell that cannot go from 0 to 1, coupling
between bits of a word and between neighbouring words (one of them found only by a down
element), and a cell that fails to rise only in screen mode. For each fault the controller
must report the first failing address and mode that the bench expects. A testbench monitor
checks every pin against the 0.9 V column of the timing table, in ns, whatever the period;
it takes the limits from the model's parameters. The bench then runs the Icarus reset test
(`tb/reset_tb.sv`) and the model's rules (`model/tb_model_rules.sv`). The bench `flow`
(`flow/run_flow.py`) takes the controller through the stock OpenROAD flow on sky130hd, with
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate, in
build/flow or the sign-off run's folder. Those corners serve its layout (placement, clock
tree, routing and their checks); the clock that the controller runs at on VDD is the
`ctrl_clock` bench's.

## Files

`cells/` blocks; `macro/` the macro and its wire-load estimate; `layout/` the array's
drawing script and its picture renderer; `benches/` ngspice decks (array, screen and
retention generated by `analysis/checkerboard.py`, sleep by `analysis/sleep_deck.py`); `analysis/` Python (margins, SNM,
checkerboard stimulus and read-back check, the screen and model benches, bench times,
datasheet plots, make targets); `model/` the real-number model and its Icarus testbenches;
`rtl/` the self-test controller; `tb/` its testbenches and their script; `flow/` the
OpenROAD flow's configuration, constraints and script; `tests/` pytest, `tests/cases/`
inputs the project wrote, `tests/faults/` planted faults; `signoff/` the configurations,
the locked limits and the pending list; `doc/` the datasheet (`datasheet.md`, its plots
made by `analysis/datasheet_plots.py` from a sign-off run's `spec/values.csv`), design
failures (`failures.md`), the review table (`design_review.rst`) and the layout pictures.
