# Design failures met

Each entry: symptom, cause, fix, and the run that showed it. "Scratch deck" means a deck run
while designing a block, outside the benches of `benches/`; its name is given so it can be
written again.

## Bitcell

### 1. A write of 1 does not complete at the cold corners (R1)
- Symptom: with the cell of the architecture (standard-Vt nfets, hvt pull-ups, MNA lvt
  0.42/0.15, MNR nfet_01v8 0.84/0.25), Q rose only to 0.57 V at ss_cold and 0.55 V at
  fs_cold during a 20 ns write of 1 with the footer cut, and fell back when the footer
  returned.
- Cause: Q rises only through MNA as a source follower, to VWL minus MNA's threshold with
  body effect; at 0.9 V and 0 C the QB inverter (standard nfet, 0.78 V threshold at fs_cold)
  then works in weak inversion and does not trip in the pulse.
- Fix: MNA lvt at L = 1.0 (a longer lvt channel has a lower threshold in this kit: 0.71 V at
  L = 0.15, 0.53 V at L = 0.5, ss_cold), MNR lvt 2.0/0.5. Write-1 time (WWL 50% to QB below
  0.1 VDD) became 7.8 ns at fs_cold, 7.0 ns at ss_cold, 1.9 ns at tt, nominal cell.
- Run: scratch deck `bc_w.sp` (one cell, ideal sources: write 1 with G1 low, then write 0)
  at tt, ss_cold, sf_cold, fs_cold and ff_hot, with a sweep of MNA, MNR and MPR sizes.
- Still open: the architecture's budget is 8 ns for the -3 sigma cell; the nominal cell
  already takes 7.8 ns at fs_cold. See the write-margin row in `signoff/pending`.

### 2. A half-selected 0 is disturbed by 40% of VDD at fs_cold
- Symptom: half-selected cell storing 0 (G1 = VDD, WBL = VDD, WWL boosted for 20 ns): Q rose
  to 43% of VDD at fs_cold and 36% at ss_cold with standard nfets MNL and MNF of 1.0 um.
- Cause: the lvt MNA has 0.5 V of overdrive on its boosted gate while the standard-Vt stack
  has about 0.12 V on VDD at 0.9 V, 0 C.
- Fix: MNL and MNF lvt, 1.2 um each. Excursion 13.3% at fs_cold, 11.3% at ss_cold, 9.1% at
  sf_cold (nominal cell, one 20 ns half-select).
- Run: scratch deck `bc_d.sp` (one cell, ideal sources) at fs_cold, ss_cold, sf_cold, ff_hot.

### 3. A write of 0 fails at the slow-pfet cold corners
- Symptom: the wm bench found WM0 = -20 mV at ss_cold and -33 mV at sf_cold: the write of 0
  failed even with WBL at 0 V.
- Cause: QB must rise through MPR within the pulse; a minimum pfet_01v8_hvt is barely on at
  0.9 V, 0 C, and QB was also kicked to -0.25 V when Q fell. After WWL fell, MPL (gate QB
  still low) pulled Q back to 1.
- Fix: MPR a standard pfet_01v8, 0.7/0.15; MRA and MRB reduced to 0.55 um to lighten QB.
  QB reaches 0.8 VDD in 2.7 ns at ss_cold and 4.0 ns at sf_cold; write-1 time at fs_cold
  moved from 7.1 to 7.3 ns. MPR is now the cell's largest leak at ff_hot.
- Run: `signoff sim signoff/sram.toml wm --corner ss_cold` (and sf_cold) with the first cell;
  scratch deck `bc_w.sp` for the fix.

## Simulation

### 4. A 125 ns macro run took 11 minutes
- Symptom: the first whole-macro run took 11 minutes for 125 ns at tt; a checkerboard would
  have taken hours.
- Cause: two things. (a) Without ngspice's hsa compatibility mode, expanding the kit's
  device subcircuits grows faster than quadratically with their number (3 s for 500
  devices, 85 s for 2,000); signoff's own runs set that mode, a bare ngspice run did not.
  (b) `.tran 10p ...` caps every step at 10 ps.
- Fix: scratch runs use the same mode; benches use `.tran 1n T 0 0.5n`, so the step
  follows the waveform (about 3 points a ns at tt).
- Run: scratch deck `s500.sp`/`s1000.sp`/`s2000.sp` (chains of kit inverters) and the first
  macro smoke deck, tt.

### 5. Hard-switching stand-ins made the solver iterate 25 times a step
- Symptom: 24 Newton iterations per time point in the first macro run.
- Cause: behavioural stand-ins for the row decoder and read path (ternary B-sources and
  switches) while those blocks were being designed.
- Fix: the transistor blocks; 3.2 iterations a point since.
- Run: the macro smoke deck at tt, `rusage all`.

## Control and timing

### 6. The control logic took 1.65 ns from CLK to ACT and 1.5 ns from ACT to RDEN at tt
- Symptom: read access 7.3 ns at tt in the first smoke run; G1 fell 2.7 ns after ACT.
- Cause: six gates from CLK to ACT through a separate clock gate, an AND and an SR latch of
  NORs; a NAND/inverter pair per term of RDEN; a minimum inverter driving the 17 G1 drivers'
  select gate.
- Fix: SETB = NAND3(CLK, ENL, M) and a NAND SR latch for ACT; one NAND3 each for RDEN and
  WREN; the detectors of the replica lines a single low-trip inverter each; G1 through a
  select NAND, a predriver and a column driver sized by logical effort. CLK to ACT 0.7 ns,
  read access 5.7 ns at tt.
- Run: the macro smoke deck (write and read of word 5) at tt.

### 7. signoff could not find the column slice used by the replica column
- Symptom: `signoff sim ... array`: "the schematic of sram_timing has no .subckt sram_rdcol".
- Cause: the slice was a second subcircuit in `sram_readpath.sp`; a listed block's
  subcircuits must come from its own file or another listed block.
- Fix: `sram_rdcol` is a block of its own (`cells/sram_rdcol.sp`), listed in the configuration.
- Run: `signoff sim signoff/sram.toml array --corner tt`.

## Read path (block runs of the first cut)

### 8. The sense header starved the sense pull-up
- Symptom: at ss_cold SO crossed 50% about 1 ns late and the mux output was still moving at
  the strobe.
- Cause: a 1 um standard header pulled the sense inverter's supply node to 0.64 V while SO
  charged.
- Fix: header 4 um at L = 0.16.
- Run: scratch deck `lat.sp` at ss_cold.

### 9. The lvt sense pfet leaked 47 nA a column in idle
- Symptom: 760 nA for 16 columns at ff_hot with a 2 um lvt header.
- Fix: standard pfet header at L = 0.16, stacked with the off sense pfet: 0.32 nA a column.
- Run: scratch deck `static_col.sp` at ff_hot.

### 10. Standard pfets drive 10 fF too slowly at 0.9 V, 0 C
- Symptom: STROBE to Q 1.5 ns at ss_cold with a 3 um standard output pfet.
- Fix: lvt pull-ups in the output stage; its idle leakage (about 57 nA a bit at ff_hot) is
  open.
- Run: scratch decks `outst.sp`, `pullup.sp` at ss_cold and sf_cold.

### 11. A kit model bin stops ngspice
- Symptom: fatal BSIM4 parameter error at ss ("Dsub = -0.14 is negative", "Pclm not
  positive").
- Cause: pfet_01v8_hvt w = 0.42, l = 0.5 falls in a model bin with those values.
- Fix: the keeper is hvt at L = 1.
- Run: scratch deck `lat.sp` at ss_cold.

## Row decoder (block runs of the first cut)

### 12. VWL drooped 24.5 mV when a write word line rose
- Symptom: over the 20 mV target at tt (21.8 mV in screen mode).
- Cause: a rise takes about 0.1 pC, too much for 40 um hvt headers and 2.7 pF of decoupling.
- Fix: 60 um headers and about 4 pF of MOS decoupling; droop of the new sizing not yet
  measured.
- Run: scratch deck `tb_dly.sp` at tt.

### 13. Word lines rise to 0.12 V while VDDB ramps with VDD present (R7, open)
- Symptom: every RWL peaked at 0.120 V and every WWL at 0.094 V when VDDB passed 0.55 V.
- Cause, not yet confirmed: at low VWL the driver input lags VWL in weak inversion, so the
  driver's pull-up conducts; the VDD-absent clamp is off because VDD is present.
- Fix: open (pending, R7).
- Run: scratch deck `tb_rampb.sp` at tt.

## Cold corners of the first whole macro

### 14. No access started at ss_cold with a 2 ns clock pulse
- Symptom: ACT peaked at 0.26 V and fell back; no read or write at ss_cold.
- Cause: the NAND SR latch that is ACT drove ACT's whole fan-out; its 0.84 um standard pfet
  gives about 3 uA at ss_cold, so the 1.8 ns set pulse (SETB low while CLK is high) did
  not carry the latch past its trip.
- Fix: the latch (ACT0) drives only its partner gate and one inverter; ACT is ACT0 buffered.
- Run: the read bench at ss_cold (scratch copy, debug deck `rdbg2.sp`).

### 15. The replica write cell was never reset at fs_cold
- Symptom: after the first write at fs_cold, WDONE stayed high and the macro took no more
  accesses.
- Cause: the reset nfet (minimum, standard) could not overcome MPL (hvt, fast at fs) with
  the replica's Q at 1.
- Fix: reset nfet lvt, 1.0 um.
- Run: the macro smoke deck (write and read of word 5, 40 ns cycle) at fs_cold.

### 16. The control logic was 3 to 8 times too slow at the cold corners
- Symptom: a write took about 70 ns at ss_cold (G1 fell 12 ns after GEN, WWL rose 9 ns
  after WREN) and reads missed their cycle at ss_cold and fs_cold.
- Cause: at 0.9 V, 0 C a standard pfet gives 3.9 uA/um (ss_cold) and 2.9 (sf_cold), a
  standard nfet 19; rising edges of standard-Vt gates were very slow.
- Fix: every logic gate of sram_ctrl, sram_colctrl, sram_timing and sram_wbldrv uses
  nfet_01v8_lvt (46 uA/um) and pfet_01v8_lvt at L = 0.35 (16 uA/um); in sram_rowdec the
  line select pfet is lvt (its source is 0 V in idle) and the enable buffer's pfet is
  L = 0.15 (it was L = 0.18, 1.3 uA/um). Read access in the smoke deck: ss_cold 16.2 ns
  with lvt logic alone, 11.6 ns with the row decoder's change; sf_cold 9.3 ns; write cycle
  at ss_cold about 35 ns. The cost is idle leakage at ff_hot (standby row, reported).
- Run: the macro smoke deck at all five corners (device currents: scratch deck `ion.sp`).

### 17. The array bench at tt did not finish in 40 minutes
- Symptom: `signoff sim ... array --corner tt` stopped at the bench's 40-minute limit.
- Cause: about 2,500 time points a microsecond of the 8.3 us checkerboard, about 30 ms a
  Newton iteration with the default sparse solver on a loaded machine.
- Fix: KLU for every run (`[spice] options`), 1.75 times faster on the same time points
  (first 1000 ns of the array deck at tt: 199 s against 349 s); a looser reltol (3e-3)
  saved another 20% of time points and was not taken.
- Run: scratch decks `cb_*.sp` (the first 1000 ns of the array deck) at tt.

### 18. The idle macro draws 17.9 uA at ff_hot
- Symptom: standby bench (EN = 0, clock running) 17.9 uA at ff_hot, against the
  architecture's 1.5 uA target; the array alone draws 0.80 uA there (leak bench).
- Cause: the lvt pfets of the logic (failure 16): an off pfet_01v8_lvt at L = 0.35 leaks
  172 nA/um at ff_hot; the outputs that must rise fast (ACT, PCHB, RDEN, GEN, WREN, STROBE,
  WEN) are exactly those held low in idle.
- Fix: open. pfet_01v8_lvt at L = 0.5 leaks 26 nA/um (8.8 uA/um on at ss_cold), at L = 1.0
  2.4 nA/um; a standard pfet at L = 0.15 leaks 5.0 nA/um (3.9 uA/um on). Stacking or gating
  the periphery's idle-low outputs is the next issue's work; the read access at ss_cold
  (11.6 ns) leaves little room for slower pull-ups.
- Attempt 1, a block-level study (each periphery block alone at its idle pin levels, per-device
  currents at ff_hot; drivers into their real loads at ss_cold): the periphery's 18.6 uA is
  the input latches and SCREEN flip-flop (5.8 uA), the 16 WEN inverters (2.6 uA), the idle
  clock toggling the latch enable of 15 latches (about 1.4 uA), the large idle-low drivers
  ACT0, ACT, PCHB, RDEN, STROBE (2.25 uA) and the column predrivers. An off lvt pfet leaks
  194 nA/um at L = 0.35 and about 27 nA/um at L = 0.5 (another length bin of the kit).
  Every idle-low lvt pull-up at L = 0.5 (1.8 to 2 times wider on the read path) and the
  latch enable taken from the gated clock give about 3.7 uA of periphery (4.5 uA with the
  array) at ff_hot, and cost about 1.15 ns of read access at ss_cold by the block figures
  (CLK to RDEN +0.60 ns, RDONE to STROBE +0.38 ns): 10.49 to about 11.6 ns against 12. The
  latches would close about 1.75 ns after CLK rises at ss_cold, past the 1.5 ns minimum CLK
  high. Not taken: it needs the whole-macro benches at every corner and a faster latch
  close; below 1.5 uA needs more than pull-up sizing.
- Attempt 2, the same netlist changes in the whole macro (a copy of the project): the
  standby bench gives 4.49 uA at ff_hot, as the study predicted, but at ss_cold the read
  bench's second read of zeros came 12.13 ns after CLK (10.49 before; the limit is 12), and
  in both the read and the modes bench the footer G1 of a write never rose again inside its
  window (the measures of G1's return found nothing), so the write sequence no longer
  ends in its cycle at ss_cold. Not taken.
- Attempt 3, the changes split in two (copies of the project): the control and timing
  blocks alone (sram_ctrl, sram_timing) give 9.16 uA at ff_hot, and at ss_cold the read
  bench meets every row but with 11.93 ns of read access (10.49 before), too close to 12 ns
  for the extracted periphery and mismatch; the column blocks alone (sram_colctrl,
  sram_wbldrv) give 14.68 uA at ff_hot with the read access unchanged (10.49 ns) and every
  row of the read and modes benches met at ss_cold (G1 lag 9.22 ns, end-of-write gap 9.12
  ns, both later than before). The column half is the candidate to land after the whole
  CI; the control half needs its read path back (RDEN, STROBE and RDONE at L = 0.35).
- Attempt 4, the control half with the drivers of RDEN, STROBE and RDONE back at L = 0.35:
  10.20 uA at ff_hot, and at ss_cold the read bench meets every row with 10.76 ns of read
  access. With the column half added as well: 5.50 uA, but at ss_cold the footer G1 again
  does not return inside the write's window in the read and modes benches, as in attempt 2:
  the write path's later start (GEN, WREN) and the column half's slower predrivers
  together push the end of a write past its 60 ns cycle. Not taken. Either half lands
  alone (10.2 or 14.7 uA); both together need the write's end measured against the cycle
  first.
- Run: `signoff sim signoff/sram.toml standby --corner ff_hot`; device currents from scratch
  deck `ioffp.sp`; the study's block decks on a copy of the project, 2026-12-25;
  `signoff sim signoff/sram.toml standby --corner ff_hot`, `read --corner ss_cold` and
  `modes --corner ss_cold` on a copy with the changes, and `read --corner ss_cold`,
  `standby --corner ff_hot` on the two halves (`modes --corner ss_cold` on the column half),
  and the same on attempt 4's two copies, 2026-12-25.

## Corners and mismatch of the whole macro, and the drawn array

### 19. Write-1 margin under 100 mV at the cold corners (V1): three attempts
- Symptom: mean - 3 sigma of the write margin 32.9 mV at ss_cold with the first cell and
  the wm bench's 10 ns pulse (failure 1), against 100 mV.
- Cause: write-1 is limited by time: Q rises through MNA as a source follower and the QB
  inverter trips in weak inversion, so WM1 grows with the pulse (about 6 mV/ns near 16 ns
  at ss_cold).
- Attempt 1: the wm bench tied to the macro (word line through the real `rd_line` on the
  swept VWL, G1 through the real column driver, fixed pulse `tpw`). At a 15 ns pulse the
  nominal WM1 at ss_cold was 121 mV, under 100 mV once 3 sigma (about 11 mV) is taken off.
- Attempt 2: cell sizing, one lever at a time (wm, nominal cell, ss_cold): MPL a standard
  pfet, 4 to 10 mV more WM1 than hvt or L = 0.18, as it pulls Q up as soon as QB starts to
  fall; MNA at L = 0.5, 5 to 9 mV more than L = 0.35, 0.7 or 1.0 (less gate charge kicked
  into Q than at 1.0, a lower threshold than at 0.35); MNR 2.5/0.7, 3 to 5 mV more than
  L = 0.5 or 1.0; MNA 0.6 um wide took the half-select excursion to 32% of VDD and was not
  taken.
- Attempt 3: the pulse: `tpw` = 18 ns, with the cell of attempt 2. Mean - 3 sigma over 50
  samples: 109.8 mV at ss_cold, 127.2 mV at sf_cold (WM0 the low side there), 111.5 mV at
  fs_cold. Met; under the 130 mV aim. The macro must then give 18 ns (failure 20).
- Run: `signoff sim signoff/sram.toml wm --corner ss_cold` (and sf_cold, fs_cold).

### 20. The replica-timed write pulse was shorter than the wm bench's at the cold corners
- Symptom: the array bench's shortest WWL pulse was 15.5 ns at ss_cold, 12.5 ns at fs_cold
  and 8.3 ns at sf_cold, against the 18 ns of the write-margin row (array_write_pulse).
- Cause: the pulse ends when the replica cell has written a 1, which is fast at sf_cold
  (fast nfet); the write of 0 there, through the slow pfet MPR, is what sets the margin,
  and the replica does not follow it.
- Fix: a minimum-pulse timer in sram_timing: WDONE needs both the replica and a fixed time
  from WWLR's rise (a minimum lvt pfet charging a 21 x 2 um MOS capacitor). The read bench's
  write pulse became 33.5 ns at ss_cold, 23.1 at sf_cold, 20.4 at fs_cold and 12.5 at tt;
  the write cycle of the benches became 60 ns at 0.9 V and 25 ns at 1.0 V and above, and
  the disturb bench judges a 35 ns write (21.3% of VDD at fs_cold, 15.0% at ss_cold).
- Timers tried before it (block runs, WLOFF to the timer's output): a poly resistor
  charging a MIM capacitor, 16 to 36 ns over the cold corners, since the detector's trip
  (50% of VDD at one corner, 79% at another) dominates a slow ramp; standard devices near
  threshold, 8 ns to over 55 ns; two starved stages in series, 8.4 to 15 ns.
- Run: `signoff sim signoff/sram.toml array --corner sf_cold` (and ss_cold, fs_cold), read
  at the same corners; scratch decks `tmr*.sp`, `rc.sp`, `t3.sp`, `t4.sp`.

### 21. Two rows read at once at ss_cold
- Symptom: array bench at ss_cold, 64 errors: a read of word 3 right after word 1 (row 1
  after row 0, only A1 changing) returned row 0's 0x00 as well as row 1's 0xFF.
- Cause: the old row's SELB rose 11.7 ns after A1 (PB rise, P fall and SELB rise, each
  through one 0.84 um pull-up at L = 0.18, 1.2 uA at ss_cold), later than the next access's
  read enable at a 25 ns read cycle; both word lines rose and a stored 0 of either row
  pulled the bitline.
- Fix: the decoder's NAND2 pull-ups 1.26 um at L = 0.15 and the predecode inverters' pull-
  downs 1 um: deselect 5.0 ns after A1 (block run, ss_cold), ahead of the new row's select
  (5.6 ns). About 40 nA more idle current at ff_hot.
- Run: `signoff sim signoff/sram.toml array --corner ss_cold`; scratch deck `dec.sp`.

### 22. The sense header stayed off in 2 of 50 mismatch samples at the cold corners
- Symptom: strobe bench, 50 samples: at ss_cold and fs_cold two samples never tripped the
  replica (no strobe margin figure).
- Cause: PCN, the sense header's gate, falls through MNI, a minimum standard nfet that is
  near its threshold at 0.9 V, 0 C; with mismatch PCN still stood at 0.34 V when RBL fell,
  the header was off and SO stuck at 0.33 V.
- Fix: MNI lvt (same size).
- Run: `signoff sim signoff/sram.toml strobe --corner ss_cold --samples 50`; one sample
  rerun with its seed to read PCN.

### 23. The screen-mode margin drop was 76.7 mV at tt, under 80 mV
- Symptom: screen bench at tt: WM1 240.4 mV in normal mode at its 4.7 ns pulse, 163.6 mV in
  screen mode at its 6.1 ns pulse.
- Cause: the replica write cell is on the same rail VWL as the word lines (R11), so in
  screen mode it writes more slowly and stretches the pulse, and the longer pulse gives
  back a quarter of the 100 mV lower rail (second review, case 3).
- Fix: the minimum-pulse timer of failure 20 runs on VDD, not on VWL; at tt it is longer
  than the replica in both modes, so both modes write with the same pulse.
- Run: `signoff sim signoff/sram.toml screen --corner tt`.

### 24. Word lines reach 0.113 V while VDD ramps first (R7)
- Symptom: ramp bench at tt, orders with VDD first: RWL0 peaks at 0.113 V (WWL 0.069 V)
  when VDD passes 0.5 V during its 100 ns ramp; 0.04 V or less in the other orders.
- Cause: the bitlines follow VDD (precharged RBL, WBL, G1) and couple into the word lines
  through the 16 cells' access and read devices, 22% of VDD's ramp, before any clamp is on:
  the CLAMPV clamps (lvt, gate on VDD) conduct only once VDD is above about 0.45 V. With the
  bitlines held at 0 V the peak was 15 mV.
- Attempts: (1) CLAMPV clamp twice as wide: 0.1129 V, no change (its own gate overlap
  couples in as much as it removes); (2) a native nfet clamp (nfet_03v3_nvt, on at 0 V):
  0.7 mV, but it conducts 25 to 40 uA from the selected word line in every access, so it
  was not taken.
- Attempt 3: a native clamp at a longer channel. The native's current at Vgs = 0 falls
  steeply with length in the kit's bins: 2/0.5 conducts 47 uA at tt and 73 uA at ff_hot
  with 1.4 V across it, 2/0.7 3.2 and 8.6 uA (0.14 uA at 0.1 V, ss_cold), 0.42/0.9 0.15 uA
  (1.9 nA at 0.05 V, ss_cold). In the ramp deck at ss_cold: 0.42/0.9, 0.162 V (too weak
  at the cold corner); 2/0.5, 4.5 mV; 2/0.7, 19 mV. At 2/0.7 on every line the wm bench's
  write margin at ss_cold fell from 109.8 to 96.0 mV (mean - 3 sigma; sigma 12.2 mV against
  9.9): the native's mismatch spreads the write word line's level. Taken at 2/0.7, gate at
  VSS, on the read word lines only (XNR in sram_rowdec), where the ramp's peak was: the
  peak moves to the write lines, 0.102 V at ss_cold, 0.088 V at tt, 0.076 V at ff_hot
  (ramp bench). Still over 0.1 V at ss_cold after three attempts: pending with 0.102 V.
- Attempt 4: weaker natives on the write lines (XNW0..15 in sram_rowdec, gate at VSS) and
  the same device on the wm bench's word line. Ramp at ss_cold: 1/0.8, 0.049 V; 0.6/0.8,
  0.075 V (both met). Write margin at ss_cold, mean - 3 sigma of 50 samples: 98.57 mV
  (1/0.8) and 98.97 mV (0.6/0.8), sigma 12.6 mV; with an off standard nfet (0.42/1) in the
  same place, 107.18 mV, sigma 10.8 mV (the added device changes the mismatch draws, which
  alone moved the figure from 109.77 mV). Not taken.
- Analysis: below VDD of about 0.45 V only a native device conducts at zero gate drive, so
  only a native can hold a word line while VDD ramps first. On a read line it costs
  nothing that a row holds; on a write line its current at zero gate drive loads the
  boosted driver, and its threshold mismatch spreads the written level, so that every size
  that meets the ramp row (0.075 V or less at ss_cold) takes the write margin at ss_cold
  under its 100 mV, and the sizes that keep the margin (0.42/0.9) leave the word line at
  0.16 V. The two rows cannot both be met with a clamp on the write lines; the row stays
  printed as unmet at 0.102 V, with the write margin kept.
- State: see the README's table of the last CI run; the earlier rise of 0.12 V while VDDB
  ramps under a present VDD (failure 13) is gone with the CLAMPV detector.
- Later state: the ramp bench of the power-up reset (W6, commit 54a5774) holds the whole
  macro, its periphery and power-up reset included, where the bench above held the row
  decoder and the array with every bitline and footer line tied to VDD itself. Its highest
  word line is 0.046 V at ss_cold (`signoff sim signoff/sram.toml ramp --corner ss_cold`,
  2026-12-25) and 0.066 V at ff_hot, so the row is met on the macro as built. Which of the
  lines that the old bench tied to VDD lowered the peak (bitlines that now rise only through
  their precharge and driver devices, or footer lines through the column control) was not
  probed, nor what MW2's change in the same commit (42) did to it. No device was added for
  this row; the write lines still have no native clamp.
- Run: `signoff sim signoff/sram.toml ramp --corner tt`; scratch decks `ramp0.sp`,
  `ramp0b.sp` (bitlines at 0 V), `rampop.sp` (operating point at VDD = 0.5 V).
  Attempt 3: copies of the ramp deck at ss_cold with each clamp; one-device decks of the
  native at ff_hot, tt and ss_cold; `signoff sim signoff/sram.toml ramp` at tt, ss_cold and
  ff_hot and `signoff sim signoff/sram.toml wm --corner ss_cold` with each placement.
  Attempt 4: `signoff sim signoff/sram.toml ramp --corner ss_cold` and `wm --corner ss_cold
  --samples 50` on copies with each native and the off nfet, 2026-12-25.

### 25. 8 mA from VDDS into VDDB while VDDS is up before VDDB (R7, R9)
- Symptom: ramp bench, orders with VDDS before VDDB: 8 mA from VDDS into VDDB and a forward
  bias of 1.126 V on the VDDS header's well.
- Cause: the VDDS header's well was VDDB, and its gate came from VDDB, so with VDDB down
  the header was on and its source junction forward-biased.
- Fix: the header's well on VWELL (the higher of VDDB and VDDS, a cross-coupled pair), its
  gate driver on VSUP (VDDB, or VDDS until VDDB is up), and the VDD-absent clamp on VSUP
  with a coupling capacitor. Rail current now 6 nA, largest forward bias 0.254 V (tt).
- Run: `signoff sim signoff/sram.toml ramp --corner tt`.

### 26. Two benches broke when their parts changed
- The ramp bench still judged the VDDS header's source against VDDB, a well that the fix
  of failure 25 replaced, and printed 1.2 V; it now takes every p+ diffusion of the
  headers and well switches against its own well.
- The wm bench kept the old port list of `rd_line`, so after the clamps were added its word
  line never rose: all 50 runs failed with "the word line never reached 50% of VDDB".
- With the drawn array simulated as extracted (flat), the disturb bench's probes built in
  a loop (`xc{$r}_{$c}.q`) were not renamed and every let failed, and the screen bench's
  decks lost `sram_bitcell`, which the replica column uses. The probes are now literal and
  the bitcell's schematic is included.
- Run: `signoff sim signoff/sram.toml ramp|wm|disturb|screen` at tt, ss_cold or fs_cold.

### 27. Layout of the bitcell
- Poly of two gates with a notch between them (poly.2); licon to p+ diffusion at 0.19 um
  where 0.235 um is needed (licon.9, psdm.5a); a corner step in li (li.1); MPR and MNR
  drawn with their gates offset, so Magic extracted them as other devices than the
  schematic's (LVS); an lvt pfet at L = 0.15, under the kit's 0.35 um (poly.1b). Each was
  found by `signoff run signoff/array.toml` (Magic and KLayout DRC, Netgen LVS) and fixed
  in `layout/draw_array.py`.

### 28. The whole CI run of 31e047e: errors that the corner runs before it had not shown
- Symptom: `.ci/run` on a clean clone: checkerboard 16 errors at tt, 24 at ss_cold and 16
  at ff_hot (single words read 0x00 where 0xFF was written); a 0.26 ns WWL runt at ff_hot;
  screen checkerboard 8 errors. The CI run of 5141213 (same circuit) gave the same counts.
- Cause: the simulation, not the circuit. Runs of the CI decks outside CI (copies of the run
  folders, only the saved vectors and stop time changed) lost other words each time: with
  device bypass and the 4 ns step cap, word 9 at tt and word 0 at ss_cold, and word 13 at
  tt was written; with bypass off, 0 errors at tt, but at ss_cold the A0 latch flipped from 1
  to 0 inside one 3.5 ns step near the end of a write (2030.1 to 2033.6 ns), with CLK low
  and ACT0 high so that its latch enable was off, and the write went to the other word.
- Fix: the checkerboard decks (array, screen, retention) run with `.option bypass=0` and a
  0.5 ns step cap (analysis/checkerboard.py). Their result is the CI run of the commit that
  brought this fix (README table).
- Run: copies of the CI folders `spec/array/tt` and `spec/array/ss_cold`, run by ngspice with
  bypass 1 and 0, 2026-12-24.

### 29. Write power: unselected write bitlines fought the half-selected cells
- Symptom: active power 61.4 uW at tt against 40 (CI of 31e047e); a write took 10.6 pJ from
  VDD, a read 1.7 pJ.
- Cause: the WBL drivers held every unselected column's WBL at VDD during a write. In the
  selected row each half-selected cell that holds 0 pulled its WBL through MNA and its
  footer-on pull-down for the whole pulse: WBL sat at 0.5 V (tt) and 0.72 V (ss_cold) and a
  DC current flowed in up to eight columns.
- Fix: sram_wbldrv holds WBL at VDD only while no write runs (a pfet on GEN); during a write
  only the selected columns are driven (a pull-up stack gated by G1 and the data, the
  pull-down as before) and the others float at VDD, so a half-selected cell only shares its
  charge with the line. Active power 53.0 uW (write 8.9 pJ) and the disturb row 18.2% at
  fs_cold (21.3% before). The row is still missed (signoff/pending).
- Run: `signoff sim signoff/sram.toml power --corner tt`, `signoff sim signoff/sram.toml
  disturb --corner fs_cold`.

### 30. The standby bench measured nothing on the extracted array
- Symptom: the stretch row standby_current was not measured in the CI runs of 31e047e,
  5141213 and f041d90: ngspice stopped on an `.ic` syntax error at every corner.
- Cause: its `.ic` lines named the schematic array's nodes inside the macro
  (`x1.xarr.xc0_0.q`); the extracted array, flat, has `x1.xarr.xc0_0_q`.
- Fix: the lines (and their generator in the deck's comment) name the extracted nodes.
- Run: `signoff sim signoff/sram.toml standby --corner tt` and `--corner ff_hot` gave 1.28 and
  19.35 uA after the fix (the stretch row's 1.5 uA is missed at ff_hot).


### 31. CI over its time: 315 core-minutes against 150 (V7, R14)
- Symptom: the CI run of f041d90 took 47 minutes on 8 cores; its benches added up to 314.7
  core-minutes (array 184.3, screen 28.7, read 25.4, wm 18.0), against 30 minutes and 150.
- Cause, measured with ngspice's `rusage` on copies of the CI decks: every deck that holds
  the macro spent 5 to 6 minutes expanding its netlist before the first time point (the
  read deck at tt: 303 s of 480 s; the array deck: 359 s of its set-up), because the kit's
  continuous models define each transistor's binned models inside its subcircuit and
  ngspice copies them for every instance (2048 transistors of the array alone: 88 s). The
  rest is the transient itself: about 4.8 Newton iterations a time point over 21134
  equations.
- Attempts, each measured against the default at tt on the same deck and taken only where
  every figure stayed within 1%:
  1. device bypass (`.option bypass=1`) on the array deck: 14% faster; access time 4.662
     against 4.496 ns (3.7%): not taken.
  2. a 1 ns step cap in place of 0.5 ns on the array deck: 4% faster; shortest WWL pulse
     12.735 against 12.992 ns (2.0%): not taken. Both together: 18% faster, 12.581 ns
     (3.2%): not taken. A 0.5 ns step cap in place of 0.2 ns on the read deck: 20% faster;
     read access 4.595 against 4.471 ns (2.8%): not taken. Gear integration on the array
     deck: 58% slower: not taken.
  3. the kit's own ngspice settings (`set ngbehavior=hsa`, `set ng_nomodcheck`, as in its
     combined spinit), through `[spice] init`: expansion 27 s in place of 303 s on the read
     deck (220 s in all against 480 s). Figures: read bench at tt, every row within 0.1%
     (read access 4.4707 against 4.4708 ns); modes bench at tt, every row equal; array deck
     at tt, 0 errors over 512 bits, access 4.496 ns (equal), shortest WWL pulse 13.027
     against 12.992 ns (0.3%). Taken.
  4. `reltol=2e-3` in place of 1e-3 on the array deck: 29% faster (1925 s against 2694 s
     at tt); 0 errors over 512 bits at tt and at ss_cold, but access 4.931 against 4.496 ns
     at tt (9.7%): not taken. Absolute tolerances 100 times looser (abstol 1e-10, vntol
     1e-5): the same number of iterations: not taken.
  5. the checkerboard schedule: the idle edge with junk on the pins (R3) follows the first
     and the last read of ones of each pattern (rows 0 and 15) instead of every one; every
     word of ones is still read right after its write (R1). 28 idle cycles fewer.
  6. the strobe deck's operating point: at fs_cold every mismatch sample failed dynamic and
     true gmin stepping before source stepping converged (7,896 iterations, 944 of them in
     the transient, 20.8 s a sample). `.option gminsteps=0` in that deck goes straight to
     source stepping: 1,265 iterations, 4.0 s, the same margin to six digits; over 50
     samples the mean - 3 sigma moved by 0.04% at ss_cold (0.7525 against 0.7528 ns) and
     not at all at sf_cold and fs_cold. Taken. The same option on the array deck made its
     operating point slower (source stepping failed at sf_cold and ss_cold): not taken.
  7. the standby deck's operating point: at ss_cold it spent 830 of its 900 s there
     (1,539 iterations at 0.55 s, against 25 ms in the transient), because of the `.ic`
     lines on the array's storage nodes under KLU. `.ic` on Q only: 0.84403 uA (equal)
     and no faster. `.nodeset` in place of `.ic`: 178 s, 0.745 uA (12% off). `uic`: 145 s,
     0.713 uA at ss_cold, 21.31 against 19.38 uA at ff_hot (10% off). The sparse solver:
     883 s at tt. None taken.
- Analysis: the array bench alone is over the budget. Its deck at tt, run alone on one
  core (a copy of the CI folder with `rusage all`), took 2,513 s: 19,126 time points (3,424
  of them rejected) and 95,757 Newton iterations at 26 ms each (19 ms evaluating about 2,700
  BSIM4 instances, 4 ms factoring 21,134 equations). Its length is set by what it checks:
  all 256 bits of both patterns written and read at every corner, a read after every write
  of ones (R1), idle edges with junk (R3), at the stated minimum cycles (at ss_cold the
  write word line falls up to 46.7 ns after CLK in a 60 ns write cycle). Five corners take
  about 210 to 240 core-minutes before any other bench, so the 150 core-minutes and the 30
  minutes are out of reach with ngspice on this macro; every option that cut iterations
  moved a figure by more than 1%.
- State: the row stays in `signoff/pending` (ci_time) with the last CI run's times (README):
  the CI run of 0d89232, with the model, bist and flow benches added and one to two other
  processes on the machine, took 97 minutes and 638.6 core-minutes.
- Run: `signoff sim signoff/sram.toml array|read|modes --corner tt` on copies with each
  option, 2026-12-24; `rusage all` on copies of the run folders.

### 32. Forward bias of 0.307 V on the well switch while a boosted rail ramps (R9)
- Symptom: ramp bench, 0.3047 to 0.3067 V of forward bias at ss_cold in every order, over
  the 0.3 V row (CI of 31e047e and f041d90).
- Cause: per junction, with the bench's deck printing each diffusion against VWELL: while
  the first of VDDB and VDDS ramps, its VWELL switch (MW1, lvt 4/0.35, for VDDB; MW2,
  standard 1/0.15, for VDDS) is below threshold, so the wells on VWELL charge partly
  through that rail's p+ junction: VDDB - VWELL reached 0.305 V at VDDB = 0.4 V, VDDS -
  VWELL 0.307 V.
- Fix: both switches lvt at 12/0.35. Run at ss_cold with both at 4 um: 0.299 and 0.181 V;
  with both at 12 um: 0.256 and 0.167 V. Taken at 12 um: 0.256 V at ss_cold, 0.162 at
  tt, 0.085 at ff_hot; rail current 1.9 nA at ss_cold.
- Run: `signoff sim signoff/sram.toml ramp --corner ss_cold` (and tt, ff_hot); scratch
  copies of its deck that print each junction.

### 33. Active power 53 uW: the replica's dummy row drew current in every write
- Symptom: power bench at tt, 52.99 uW against 40 (writes 8.9 pJ, reads 1.7 pJ), in the CI
  runs of 31e047e and f041d90. A copy of the macro with a 0 V source in each block's VDD,
  to split the energy by block, gave 18.8 uW for the same deck.
- Cause: the power-up state, not the probes. The sixteen cells of the dummy row in
  sram_timing (the load of a row on WWLR and RWLR) had their footers on (G1 = VDD) and WBL
  at VDD. Cells that powered up holding 0 conducted from WBL through MNA and MNL for every
  write pulse (WWLR boosted), about 0.4 mA for 13 ns a write: with one 0 V source on
  sram_timing alone the deck still gave 53 uW and sram_timing took 6.9 pJ a write. Which
  way the dummy cells power up changed with the netlist's form (the split copy found them
  holding 1), and a user's macro may come up either way.
- Fix: the dummy row's footers off (G1 = VSS). A dummy cell that holds 0 is written to 1 by
  the first write pulse (footer cut, WBL at VDD) and then draws nothing; the load on the
  replica word lines is the same gates. Power bench at tt: 18.44 uW (writes 2.11 pJ, reads
  1.57 pJ).
- Run: `signoff sim signoff/sram.toml power --corner tt`; copies of its run folder with a
  0 V source on one block at a time, and with the array's cells set by `.ic`.

## Controller and flow

### 34. Q reached the address and data pins: setup slack -0.11 ns after the clock tree
- Symptom: the first flow run on the controller (the stock flow run directly in build/flow,
  before flow/run_flow.py), clock tree stage: worst setup slack -0.113 ns at the slow
  corner. The worst path ran from sram_q[2] (4.5 ns input delay) through the read compare
  and the next-state logic into the sram_d[3] register.
- Cause: the next state took the read compare as its first choice (a failed read went to
  LEAVE), and the pins were registered from that next state, so Q's compare stood ahead of
  the whole next-address and next-data logic.
- Fix: the next state is that of a passing run. A failed read loads LEAVE into the stage
  register and holds EN, WE and SCREEN low; A and D are not taken at an idle edge. After
  routing: setup slack 0.584 ns (slow), 1.698 ns (fast).
- Run: `signoff sim signoff/sram.toml flow`.

### 35. Four met3 spacing faults at pins on the die's right edge
- Symptom: the same first run stopped improving at 4 detailed-routing violations (met3
  spacing and one short) between the pins fail_address[3] and sram_a[1] and VSS, at
  x = 96.2 um on the right edge; the run was stopped there.
- Cause: with CORE_UTILIZATION alone the core began 1.38 um inside the die, so the pins on
  met3 lay beside the power grid's VSS at the core's edge. It was not traced further.
- Fix: CORE_MARGIN = 4 (flow/config.mk). Detailed routing ends with 0 violations.
- Run: `signoff sim signoff/sram.toml flow` (drc_errors = 0).

## Timing at the worst process of each supply

### 36. A read right after an idle edge raised its word line after the strobe (W9)
- Symptom: a scratch copy of the cycles deck at sf_cold (0.9 V) with the earlier decoder:
  the read of row 1 right after an idle edge with the address of row 2 on the pins raised
  RWL1 through half of VDDB 7.29 ns after CLK, after RDONE (6.41 ns) and STROBE (7.05 ns),
  while the replica RWLR passed it at 3.42 ns.
- Cause: the replica word line rises whether the row is decoded or not, and after an idle
  edge the next address reaches the decoder only in the idle cycle's set-up (7.4 ns from
  the pins at 0.9 V), not at the end of an access. The new row needed A2B to rise through
  its minimum pull-up (0.84 um at L 0.18): P1 rose 8.9 ns after the latch output and SELB1
  fell 5.7 ns after CLK, 3.8 ns after RENI.
- Fix: the four address inverters' pull-ups 1.68 um at L 0.15 (SELB1 falls 1.1 ns before
  RENI, same copy) and the predecode inverters' 6 um in place of 4 (2.1 ns before RENI);
  RWL1 then passes half of VDDB with the replica. The read bench reads right after an idle
  edge with junk whose row needs a complement to rise (row 1 to row 14), and the cycles
  bench repeats the sequence above.
- Run: scratch decks, the cycles deck at sf_cold and 0.9 V once for each set of sizes, with
  measures of AL1, A2B, PB1, P1, SELB1, RENI, RWL1, RWLR and STROBE around that read.

### 37. The 1.0 V column lost reads at ss, 1.0 V, 0 C (W2)
- Symptom: the cycles bench at `--corner ss_cold --at vdd=1.0` with 14 ns reads and 36 ns
  writes: 4 bits wrong, the read after a read kept the previous word. Its CLK came while
  DONE was still high, so the access state never set and the edge was lost.
- Cause: an access ends when DONE falls, and for a read DONE waits for RDONE to clear, that
  is for the replica column to precharge after ACT falls (3.2 ns at ss, 1.0 V, 0 C). A copy
  of the deck with 50 ns writes and 22 ns reads gave CLK to DONE's fall of 35.3 ns (write)
  and 14.1 ns (read) at ss, 25.7 and 11.2 at sf, 25.1 and 11.5 at fs, all at 1.0 V, 0 C.
  The column's 12 and 30 ns had been set at tt.
- Fix: the 1.0 and 1.1 V column from ss at 1.0 V and 0 C: read cycle 16 ns, write cycle
  40 ns, idle cycle 8 ns and set-up 5.5 ns as before. The read, cycles and checkerboard
  decks take it.
- Run: `signoff sim signoff/sram.toml cycles --corner ss_cold --at vdd=1.0`, before and
  after (0 errors, 1.23 ns from DONE's fall to the next CLK). The same bench at ss and 70 C, with
  `--at temp=70`, gives 1.80 ns at 1.0 V and 5.39 ns at 0.9 V: 0 C is the slower end.

### 38. The footer returned up to 7.2 ns after the word line (W4)
- Symptom: the read bench's WWL-off to G1-on gap was 7.16 ns at ss_cold and 4.99 ns at
  sf_cold, while the wm bench returned G1 1 ns after WWL, so the write margin was measured
  with the written 0 floating for a shorter time than in the macro.
- Cause: G1 came back only after DONE, ACT and GEN fell, three gates of the sequencer after
  WLOFF.
- Fix: G1 returns on WLOFF through a small latch (PULSED, set once the replica write line
  has risen in this write, cleared while GEN is low, so G1 cannot rise before the pulse).
  The gap is 2.75 ns at ss_cold and 2.23 ns at sf_cold (read bench). The wm bench returns
  G1 3.3 ns after WWL (3.70 to 4.11 ns measured), and the rows `g1_return` and
  `wm_footer_gap` hold both to 3.3 ns.
- Run: `signoff sim signoff/sram.toml read --corner ss_cold` and `sf_cold`; `wm` at the
  three cold corners (write margin at 3 sigma: 113.2 mV ss_cold, 132.2 mV sf_cold,
  114.6 mV fs_cold).

### 39. The read bench's worst read 0.16 ns under the array bench's (V2)
- Symptom: at ss_cold the read bench's worst read was 10.49 ns and the array bench's
  10.65 ns (CI run of 0d89232); at sf_cold 8.10 and 8.28 ns.
- Cause: the simulation, not a missing order of accesses. The read bench ran with a 0.2 ns
  step cap and the checkerboard decks with 0.5 ns (failure 28). The same read deck at
  ss_cold with the 0.5 ns cap gave 10.64 ns in place of 10.51 ns.
- Fix: the read and cycles decks simulate as the checkerboard decks do (no device bypass,
  0.5 ns step cap).
- Run: a copy of the read bench's run folder at ss_cold with only its `.tran` line changed.

## Supplies and power-up

### 42. VDDS sank the well switch's leakage in normal mode (W5)
- Symptom: the standby deck at ff_hot gave 0.150 uA from VDDB and -0.144 uA from VDDS (the
  design review's finding W5, CI of e7fe9c6). The deck added the rails' currents with their
  signs, so the standby figure hid the current, and a VDDS regulator that can only source
  would drift up.
- Cause: MW2 of sram_rowdec (lvt, 12/0.35) sits between VWELL, at VDDB, and VDDS with its
  gate at VDDB: no gate drive, 0.1 V across. The device alone at ff_hot (1.4 V gate,
  source and well, 1.3 V drain) leaks 179 nA as lvt at L = 0.35, 3.3 nA as lvt at L = 1
  and 0.02 pA as a standard pfet at L = 0.35.
- Fix: MW2 a standard pfet, with a coupling cap to VDDS for the ramps (43). The standby
  deck prints each rail's current by magnitude and its signed current, and sums the
  magnitudes; the modes bench feeds VDDS from a regulator that can only source.
- Run: `signoff sim signoff/sram.toml standby --corner ff_hot`; a scratch DC deck of the
  device alone.

### 43. Well bias 0.331 V at ss_cold once the well was coupled to VDDS (R9)
- Symptom: ramp bench at ss_cold with MW2 standard and a 10 x 10 um cap from VDDS to VWELL:
  0.331 V of forward bias in the orders where VDDB ramps before VDDS, over the 0.3 V row
  (0.129 to 0.137 V where VDDS ramps first).
- Cause: the cap ties VWELL to VDDS, still at 0 V while VDDB ramps, so MW1, below threshold,
  has more well capacitance to lift and VDDB's p+ junction carries the rest.
- Attempts, on a scratch copy of the rowdec-only ramp deck at ss_cold (worst order):
  a second 10 x 10 um cap from VDDB, 0.405 V (VDDS first); MW2 lvt 12/1 without a cap,
  0.261 V but 3.3 nA of leakage into VDDS at ff_hot; MW1 36 um with the 10 x 10 um cap,
  0.283 V; MW1 24 um with a 6 x 6 um cap, 0.265 V, which is taken.
- Run: `signoff sim signoff/sram.toml ramp --corner ss_cold` and the scratch deck.

### 44. The checkerboard decks wrote word 0 at their power-up edges (W6)
- Symptom: the array, screen and retention decks held EN at 1 from time zero, so their two
  power-up edges at 5 and 15 ns started writes of word 0 (the design review's finding W6).
- Cause: the generator's first pin levels were those of the first cycle.
- Fix: the pins idle (EN = 0) through the power-up edges and take the first cycle's levels
  1 ns after the second edge's clock falls (analysis/checkerboard.py, decks regenerated).
- Run: none here; the array, screen and retention benches are run by CI.

### 45. No power-up reset for a slow VDD ramp
- Symptom: por bench at tt, the first sram_por (lvt pfet on RSTB): with a 1 ms ramp RST
  never rose, and ACT and the SCREEN latch came up set. A 100 ns and a 10 us ramp were reset.
- Cause: with N at VW and VW under 0.3 V, the lvt pfet driving RSTB, at zero gate drive,
  leaks more than the lvt nfet draws: at tt and VW = 0.2 V the inverter gave 0.193 V with
  its input at VW. RSTB followed VW, the hold device MP stayed off, and MD pulled N down
  before the latch could set. A fast ramp hides it because the cap CC lifts N.
- Fix: the pfet on RSTB a standard device, 2/0.15. Block runs (sram_por with 15 and 25 fF
  loads) then reset at every ramp from 100 ns to 1 ms at all five corners; a 1 ms ramp
  released at 0.39 V (sf_cold) to 0.80 V (fs_cold), a 100 ns ramp after VDD was up.
- Run: `signoff sim signoff/sram.toml por --corner tt`; scratch block decks.

### 46. SCREEN taken after the reset with CLK held high
- Symptom: por bench at tt, 1 ms ramp, CLK and SCREEN high with EN at 0: the SCREEN latch
  went high after the reset had ended.
- Cause, read from the netlist and not probed: ENL, the enable latch, is closed while CLK
  is high and was not reset, so its power-up state held; once it settled low after the
  release, the idle clock rose and the SCREEN flip-flop took the pin.
- Fix: ENL cleared by RSTB (ctrl_latchr), so the idle clock is already high while the
  reset lasts.
- Run: `signoff sim signoff/sram.toml por --corner tt`.

### 47. The reset does not re-arm after a short power cycle
- Symptom: por bench, VDD ramped in 10 us, down to 0 V, off for 10 us and up again in
  10 us: no second reset at ss_cold; at ff_hot the second reset ended at 0.25 V and ACT and
  the SCREEN latch came up set; met at tt. Block decks gave no second reset at sf_cold, nor
  at ss_cold after 0.1, 1 or 10 ms off.
- Cause, at ss_cold (block deck, probed): when VDD falls, RSTB is left at 0.3 V by its drain
  junction and N at -0.2 V by the gate coupling of MD; at 0 C nothing discharges them. With
  RSTB at 0.3 V the hold device MP does not turn on until MD already holds N low. The
  ff_hot case was not probed.
- Attempts, block decks at ss_cold: an lvt nfet from RSTB to VW as a diode; an lvt pfet
  from RSTB to VSS gated by VW; a leakage detector that pulls RSTB low while VW is low;
  the block without CC. None re-armed. The row `por_power_cycle` is on the pending list.
- Run: `signoff sim signoff/sram.toml por --corner ss_cold` (and tt, ff_hot); scratch
  block decks.
- Later state: with MD 1/2 (58) and the por deck's 20 ns step (57), `por_power_cycle`
  counts 0 at tt, 2 at ss_cold, 2 at sf_cold, 4 at fs_cold and 3 at ff_hot (por bench at
  each corner); the row stays on the pending list.

## Model and controller rules

### 48. The model took a read every 6.5 ns and a write every 20.2 ns (W3)
- Symptom: at its tt figures the model ended an access when the access state fell, 6.5 ns
  after CLK for a read and 20.2 ns for a write, and took the next edge from then on; the
  datasheet's cycles at 1.0 V are 12 and 30 ns. Nothing in the model checked the cycle or
  the set-up, so a testbench faster than the macro passed.
- Cause: the access state's fall is not the end of the access. The path deck at tt shows
  RDONE back low 2.53 ns after it (the replica bitline recharging), and G1 back above 90%
  of VDD 2.82 ns after the end of a write.
- Fix: the model stays busy until the periphery is back at rest (9.01 ns after CLK for a
  read, 22.98 ns for a write at tt, from the path deck), and checks the datasheet's cycles
  and set-up per supply column. An edge while an access runs is dropped with X on Q; an
  access inside the datasheet's cycle or under its set-up gives X, and a write leaves X in
  every word between the two addresses.
- Run: `signoff sim signoff/sram.toml model --corner tt`; `python3 tb/run_bist.py --bench
  rules` (model_rule_failures = 0, 26 checks).

### 49. The model's periphery current was read just after .ic: 3.19 uA against 1.28 uA
- Symptom: the model bench gave 3.19 uA for the periphery at tt, the standby bench 1.28 uA
  for the whole idle macro.
- Cause: the figure was the mean over 0.5 to 1.5 ns of the path deck, from its .ic values
  with EN at 1 and no clock edge yet. Run idle with the standby bench's clock (EN at 0, 10
  MHz, WE at 1), the periphery alone draws 0.20 uA until the second idle edge (110 ns) and
  1.28 uA after it.
- Fix: a second transient of the path deck runs the idle periphery to 310 ns and averages
  200 to 300 ns, each rail by magnitude: 1.2753 uA at tt. A 600 ns trial of the same deck
  gave 1.2831 uA over 200 to 300 ns and 1.2757 uA over the standby bench's 300 to 600 ns
  (rails summed with their signs); the standby bench's whole macro gives 1.28 uA.
- Run: `signoff sim signoff/sram.toml model --corner tt` (periphery_idle_ua).

### 50. March C- passed a macro that drops the reads of one word (W7)
- Symptom: with tests/faults/model_drops_reads.patch applied to a copy (reads of word 13
  never reach Q), the controller of e7fe9c6 passed the clean run: `python3 tb/run_bist.py
  --bench march` gave failures = 0.
- Cause: within an element every read expects the same background, so Q, still holding
  word 12's or word 14's value, matched what word 13 was expected to hold.
- Fix: odd words hold the inverse of the background, so consecutive reads of an element
  expect words that differ in every bit. With the patch the clean run now fails at word 13
  (failures = 10 over the 13 cases); without it the bench passes (failures = 0).
- Run: `python3 tb/run_bist.py` on a copy with the patch, with the old and the new
  controller.

### 51. The down-walks-up fault went unseen after the data change
- Symptom: after the fix of 50, tests/faults/march_down_walks_up.patch on a copy gave
  failures = 0: the case "word 20 bit 1 falling sets word 21", which only a down element
  found, was found by an up element too.
- Cause: words 20 and 21 now hold opposite data, so the physical fault maps to another
  coupling fault of the element's logical values, one that up(r1,w0) shows.
- Fix: a new case in which the falling aggressor clears the victim (CLEAR_ON_FALL, word 20
  to word 21), which in every background only a down element followed by the closing read
  finds; the old case stays. With the patch on a copy the new case reports a pass where a
  fail at 21 is expected (failures = 1).
- Run: `python3 tb/run_bist.py --bench march` on a copy with the patch.

### 52. A 21 ns write cycle at tt drops the next write
- Symptom: `benches/model_cycle.sp` at tt (writes of word 5 = 0xC3 and word 10 = 0x5A 21 ns
  apart, reads 21 ns later): word 10 kept its old 0xA5, all eight bits; word 5, the read
  of word 5 21 ns after the dropped edge and the reads at 12 ns after it were right.
- Cause: the first write's access state fell 21.07 ns after the clock source's edge, after
  the second edge had come. The input latches were still closed, so the edge was merged
  into the running write (W2).
- Fix: none in the macro (the datasheet's 30 ns cycle holds it); the model drops such an
  edge with X on Q, and spoils the words of an access that comes after the access but
  inside the cycle.
- Run: the deck with the tt header and netlist of a model bench run (2 min 27 s of
  ngspice), waveforms read at the end of each cycle.

### 53. The path deck ran a third write into its new recovery window
- Symptom: the first model bench run with the return-to-rest figures stopped with "a node
  at 1.300 V is not back past 0.130 V" on the write word line.
- Cause: the deck's clock keeps its 12 ns period with EN at 1, so an edge after the write
  started another write, which the longer run now reached.
- Fix: EN falls after the write's edge, so the later edges are idle.
- Run: `signoff sim signoff/sram.toml model --corner tt`.

## Controller clock on VDD

### 54. The controller's paths take 30 times their Liberty delay at 0.9 V (W1)
- Symptom: the worst register-to-register path of `march_cm` (13 cells, from `element[2]`
  to a data flop) is 20.3 ns on the kit's slowest hd Liberty (ss, -40 C, 1.28 V), and
  596.9 ns on the kit's hd cell netlists at sf_cold (0.9 V, 0 C); the flop's set-up for a
  falling D is 71.3 ns there, its clock to Q 49.3 ns rising. The flow had timed the
  controller at 1.60 and 1.95 V with a 10 ns period, and the testbenches ran it at 10 ns.
- Cause: the hd cells' standard devices are near threshold at 0.9 V and 0 C; the skewed
  corner with slow pfets is the worst.
- Fix: the controller's period is set from transistor runs of its worst paths at 0.9 V
  (bench `ctrl_clock`) to 1 us, and the testbenches take it. The paths needed 668 ns at
  sf_cold, 569 ns at ss_cold and 64 ns at fs_cold.
- Run: `signoff sim signoff/sram.toml ctrl_clock --corner sf_cold` (and ss_cold, fs_cold),
  2026-12-25.

### 55. The paths deck was killed for memory
- Symptom: the first `ctrl_clock` run at sf_cold stopped with "ngspice exited -9"; the
  kernel had killed ngspice at 5.7 GB while three whole-macro decks ran beside it.
- Cause: the deck kept every node of its 24 paths over a 1.5 us window at 0.05 ns steps.
- Fix: the deck saves only VDD, the clock and launch nodes that it measures and each
  path's end. The rerun at sf_cold took 272 s.
- Run: `signoff sim signoff/sram.toml ctrl_clock --corner sf_cold`, 2026-12-25.

### 56. The paths deck was killed for memory again in CI
- Symptom: the clean-clone CI run of 5dbe7c4 (2026-12-25) could not judge
  `controller_period` at fs_cold: the kernel killed the `ctrl_clock` paths deck at 4.9 GB
  while the array decks ran beside it.
- Cause: not the saved vectors (the fix of 55 was in place) but the circuit: with the kit's
  continuous models ngspice holds about 0.7 MB for each transistor (a deck of 400 hd
  inverters peaked at 565 MB), and the 24 paths with their real fan-out loads are about
  1,100 cells. The single deck peaked at 5.06 GB before its first time step.
- Fix: the paths run in decks of four, one after another: the largest peaked at 1.37 GB,
  and the worst paths needed 63.79 ns at fs_cold (63.60 in the single deck) and 668.31 ns
  at sf_cold (668 before). A trial with six to a deck peaked at 2.05 GB.
- Run: `signoff sim signoff/sram.toml ctrl_clock --corner fs_cold` (and sf_cold), ngspice's
  resident size read with `ps` every 5 to 10 s; the inverter decks in a scratch folder.

## Power-up reset at the skewed corners

### 57. The por bench set ACT after the reset at fs_cold, in one long time step
- Symptom: the clean-clone CI run of 5dbe7c4: `por_state_errors` 1 at fs_cold, the 1 ms
  ramp with EN at 0: the enable latch, M and ACT came up set once the reset ended, and
  the SCREEN latch sat at 0.41 V.
- Cause: the deck's time step. With 0.5 us allowed in the 1 ms ramp, ngspice crossed the
  release in one 0.12 us step, and every node of the latch loop switched inside it; the
  steps after it rang by 10 mV from one to the next. The same ramp with the step held to
  10 ns released cleanly: ENL, ACT and SCRL stayed at 0 (run 2 alone, probed, in a
  scratch deck with signoff's ngspice settings).
- Fix: the por deck holds its step to 20 ns at most and ends 2 us after the last ramp
  (not a further ramp's time later). `por_state_errors` was then 0 at fs_cold on the
  circuit of 5dbe7c4.
- Run: `signoff sim signoff/sram.toml por --corner fs_cold`; the scratch decks of run 2.

### 58. The reset released 291 ns after VDD was up at fs_cold
- Symptom: the clean-clone CI run of 5dbe7c4: `por_release_delay` 291 ns at fs_cold (at
  most 150): the 10 us ramp released at 0.84 V of 0.90 V, the 100 ns ramp 89 ns after VDD
  was within 10%. The 1 ms ramp released at 0.80 V.
- Cause, probed in the 1 ms ramp: at fs_cold (slow nfet, fast pfet) the pull-down MD, a
  standard nfet of 0.42/2, lost to the hold device MP until VDD passed 0.8 V; N was still
  0.55 V with VDD at 0.79 V, and P1 lifts RSTB only once N is well below VDD.
- Fix: MD 1/2. Por bench at every corner: releases 4.3 (tt), 27.3 (ss_cold), 17.2
  (sf_cold), 18.4 (fs_cold) and -11.0 ns (ff_hot) after VDD is within 10% for the 100 ns
  ramp; a 10 us ramp releases at 0.59 to 0.73 V and a 1 ms ramp at 0.39 (sf_cold) to
  0.70 V (fs_cold); `por_state_errors` 0 at all five.
- Run: `signoff sim signoff/sram.toml por --corner C` for the five corners, on a copy of
  the project with the new MD.

### 59. The array and retention benches at tt found no DC solution with MD 1/2
- Symptom: the clean-clone CI run of a2e4dab (2026-12-25): at tt the array and retention
  decks failed dynamic gmin, true gmin and source stepping and went on into ngspice's
  transient op; the array deck was still in it after 71 minutes, where the other corners'
  whole runs took 31 to 34. The run was stopped there.
- Cause: the DC solution's path, not the circuit's solution. The same retention deck at
  tt, as an operating point alone in ngspice's HSPICE-compatible mode (the decks' own
  setting), failed the same way with MD 1/2 and converged by dynamic gmin stepping with
  MD 0.42/2 as before failure 58, or with MD 1/2 and a node set of N at 0 V; without the
  compatibility mode it converged either way. Both converged solutions hold N at 47 nV,
  RSTB at VDD and RST at 22 nV.
- Fix: `sram_por` sets N to 0 V as its initial guess (`.nodeset`), a value N takes in every
  DC state. Operating points alone of every deck of the CI run that holds the reset (array,
  cycles, modes, power, read, standby, retention, ramp, por, and the screen and model path
  decks, each at its corners, 43 decks) then converged, all by dynamic gmin stepping but
  standby at fs_cold (true gmin stepping), in 2 to 38 s each.
- Run: scratch operating-point decks made from that CI run's decks, with the project's
  ngspice settings.

### 60. The sense pull-up fault went uncaught: the model bench gave no figures
- Symptom: the clean-clone CI run of 926254e (2026-12-25): signoff's fault check failed
  on `tests/faults/model_sense_pullup.patch`: at ss_cold the model bench exited with 1
  ("no rising crossing of 0.45 between 240.5 and 265 ns"), so `model_access_slow` had no
  value to go from pass to fail.
- Cause: since the model bench's macro deck reads at the timing table's cycles (commit
  9214a05), the faulted macro's Q no longer rises within its read cycle at ss_cold. The
  bench treated that wrong read of the macro as a failed simulation and printed nothing,
  the model's own figures among them.
- Fix: a wrong or late read of the macro deck leaves out only the two figures that compare
  the model with the macro (`read_error_pct`, `transistor_access_ns`), whose rows then
  fail for want of a value; a deck that does not run still ends the bench with 1. With the
  patch on a copy, the model bench at ss_cold printed `model_access_ns` 12.89 (at most 12:
  caught) and no `read_error_pct`; without it, 10.28 ns and 2.18%.
- Run: `signoff sim signoff/sram.toml model --corner ss_cold`, on the project and on a
  patched copy.

## Sleep mode

### 61. In sleep the input pins fed the unpowered periphery through the input latches
- Symptom: sleep deck at ff_hot, first cut of the sleep mode (the header of sram_sleep open,
  VDDP grounded by its discharge device): VDDP stood at 0.153 V through the sleep window,
  where the 2 um discharge nfet, fully on, holds it at 0 V unless some 100 uA flow in. The
  macro's rails drew only 1.10 uA, so the current came from the pin drivers' supply.
- Cause: every pin but CLK entered sram_ctrl at a transmission gate (the A, D, WE and EN
  latches, the enable latch and the SCREEN flip-flop). With VDDP at 0 V the gate's lvt
  pfet (gate LEB near 0 V) and the latch's clocked feedback pfets are on, and a pin held
  high drove through them, and through the pfets' drain junctions in wells on VDDP, into
  VDDP.
- Fix: each of these pins passes through a two-inverter buffer on VDDP before its latch, so
  a pin drives gates only (lvt for A, WE and EN, whose set-up after an idle edge is short,
  W9; standard pfets for D and SCREEN). VDDP then sits at 18 uV (tt) to 58 uV (ff_hot) in
  sleep. The read bench at ss_cold and sf_cold, which reads right after an idle edge with
  junk on the pins, gave 10.69 ns of read access at ss_cold (10.67 ns in the CI run of
  2eae1e4) and a strobe margin of 1.43 ns at sf_cold (1.49 ns).
- Run: `signoff sim signoff/sram.toml sleep --corner ff_hot` before and after (the sleep
  deck's `vddp_sleep_v`); `signoff sim signoff/sram.toml read --corner ss_cold,sf_cold`.

### 62. The modes bench found no operating point at ss_cold
- Symptom: clean-clone CI run of dc8da1f (2026-12-25): the modes deck at ss_cold failed
  dynamic and true gmin stepping and source stepping ("Transient op failed, timestep too
  small"), so its seven rows had no value there. A `signoff sim` of the same deck before
  the sleep cell's sizes were written out as numbers had converged.
- Cause: the deck feeds VDDS from a regulator that can only source current, and the idle
  macro draws next to nothing from VDDS, so the regulator's output is a high-impedance node.
  The solver's last iterate had VDDS at 2.8 V and the regulator's output at 2.98 V, far
  above VDDB. Whether a stepping method found its way back depended on small changes
  elsewhere in the netlist.
- Fix: `.nodeset` of the regulator's gate, output and VDDS at the set point. A copy of the CI
  run's deck with that line converged by true gmin stepping, with VDDS at 1.088 V. The
  guess does not change the solution, so the row vdds_normal_mode still judges a regulator
  that can only source current.
- Run: the CI run's `modes/ss_cold/run.sp`, and copies of it with the line.

### 63. Two planted faults on the sleep deck took CI past its 90 minutes
- Symptom: in the CI run of dc8da1f the planted faults ran one after another after the
  benches, and the fault that puts the G1 drivers on VDDP ran the sleep deck at its five
  corners. It was still in the operating point at ss_cold 23 minutes into the fault check,
  83 minutes into the run (the run was stopped there, since the modes bench had already
  failed, 62).
- Cause: the sleep deck starts its array from `.ic`, and its operating point takes 2 to 18
  minutes a corner, the longest at the cold corners (the standby deck had the same cost,
  doc/failures.md 31).
- Fix: CI plants only the fault aimed at a one-corner row, the unboosted header gate
  (`tests/faults/sleep_header_unboosted.patch`, row sleep_current_typical at tt; 0.713 uA
  on a patched copy, against 0.046 uA). The G1 case was run once on a patched copy: the
  sleep deck at tt gave g1_min_pct 3.84 (at least 90), with no read wrong and no cell
  changed over its 650 ns of sleep.
- Run: `signoff sim signoff/sram.toml sleep --corner tt` on the two patched copies.

### 64. The screen bench missed a word-line pulse under a drooping rail
- Symptom: clean-clone CI run of a9b1852 (2026-12-25): the screen bench stopped with "3
  word-line pulses between 220 and 380 ns, not 4", so screen_margin_drop and
  screen_checkerboard had no value. The pulse run's data show all four screen-mode writes:
  the last one, on WWL15, is high from 346.4 to 359.7 ns.
- Cause: the script's rise test compared both samples with half of the rail at the later
  sample. VWL drooped from 1.1864 to 1.1825 V as the line rose, and the sample at 0.593 V
  lay above half of the later rail and below half of the earlier one, so neither step saw
  a crossing. The circuit's word line was right; the measurement was not.
- Fix: the rise is taken where the line minus half of the rail changes sign, each sample
  against its own rail. On the CI run's own pulse data it finds all eight pulses, 12.994 ns
  in normal mode and 13.136 ns in screen mode. A pytest case holds the drooping rail.
- Run: `analysis/screen_bench.py`'s measurement on the CI run's `screen/tt/pulses`;
  `signoff sim signoff/sram.toml screen --corner tt`.

### 65. The sleep deck's operating point took 45 minutes at ss_cold, and CI 117 minutes
- Symptom: clean-clone CI run of b93aaaa (2026-12-26, 8 cores, the machine otherwise idle):
  SIGNOFF OPEN for `signoff/sram.toml` (por_power_cycle, pending) and PASS for
  `signoff/array.toml`, but in 117 minutes. The sleep deck took 59.2 minutes at ss_cold,
  against the bench's 60-minute limit, and 48.9 at sf_cold (25.8 and 18.2 in the run of
  a9b1852). At ss_cold ngspice's dynamic gmin stepping ran for about 45 minutes before it
  failed, and true gmin stepping then converged. The other benches took 1.1 to 1.7 times
  their minutes of the run of a9b1852 (the array 215.1 core-minutes against 164.4), so the
  machine was slower too.
- Cause: the deck held both storage nodes of all 256 cells with `.ic` and began with EN and
  WE at 1 (the first write's levels). The operating point of the whole macro under those
  512 constraints takes a long path through gmin stepping, and which path depends on small
  numerical differences. Copies of the CI run's deck with the transient cut to 3 ns, one
  core each (2026-12-26), timed the operating point: as it was, no solution after 19
  minutes at ss_cold, 400 s at tt; EN and WE at 0 at the start: 268 s at ss_cold, no
  solution after 11 minutes at sf_cold; Q alone held: 95 s at tt, 170 s at fs_cold, 172 s at
  ff_hot, no solution after 11 minutes at ss_cold and sf_cold; both together: 151 s at
  ss_cold, 581 s at sf_cold, 248 s at fs_cold. Not taken: `.nodeset` in place of `.ic`
  (about 4.5 minutes, but 128 cells came up flipped at four corners of five),
  `gminsteps=10` or `20` (no solution at three corners of five), ngspice's transient
  operating point (failed with "timestep too small"), device bypass off (no faster).
- Fix: the deck holds only Q of each cell, the cell's own inverter setting QB, and EN and WE
  start at 0 and take the first write's levels 10 ns before its edge (more than the 0.9 V
  set-up of 7.5 ns). The deck compares every cell's Q against QB at t = 0 with the
  checkerboard and prints `start_cells_off`; a cell off the checkerboard prints an error
  line, which voids the run.
- Run: the CI run of b93aaaa; the copies of its sleep decks above; `signoff sim
  signoff/sram.toml sleep --corner tt,ss_cold,sf_cold,fs_cold,ff_hot` after the fix
  (2026-12-26, five corners side by side: 8.4 minutes at ff_hot, 9.7 at ss_cold, 11.1 at
  fs_cold, 12.3 at tt, 21.1 at sf_cold; start_cells_off 0 at each). Each sleep row's worst
  figure is the CI run's: sleep current 1.1149 uA at ff_hot, 0.0461 uA at tt, wake-up
  10.145 ns at ss_cold, droop 13.319 mV at ff_hot, highest word line 0.0200 V at fs_cold,
  lowest G1 99.637% at sf_cold, no error. Figures off the worst corner moved by up to 5.4%
  (sleep current at ss_cold, 0.00285 uA against 0.00301).
