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
- Run: `signoff sim signoff/sram.toml standby --corner ff_hot`; device currents from scratch
  deck `ioffp.sp`.
