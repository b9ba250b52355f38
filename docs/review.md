# MagazineSRAM review table

Each finding of the plan's design review (R1 to R14) and of the second review of the plan
(cases 1 to 4), the test or run that answers it, and its state. "Met" and "missed" name the
run that showed it; "not built yet" means the part or its test is a later issue's, and the
item stands in `signoff/pending`. Figures are from the runs named; see the README's table.

| finding | test or run that answers it | state |
|---|---|---|
| R1 write of 1 left unfinished at the cold corners | array bench: every write is followed at once by a read of the same word; wm bench: pulsed write-1 sweep and `write1_ns` at ss, sf, fs cold | array bench 0 errors at all five corners (`signoff sim ... array`). wm bench: write1_ns of the 50 samples 6.1 to 8.7 ns at fs_cold against the 8 ns budget for the -3 sigma cell, and write margin mean - 3 sigma 32.9 mV at ss_cold: missed, pending (write_margin) |
| R2 end-of-write order a race | macro: G1 and WEN rise only after the replica WWL is sensed low (WLOFF) and the access ends; the gap from WWL below 10% to G1 above 10%, taken from the macro's own write | order built; the gap is not yet printed from the macro's write (the disturb bench prints g1_lag_ns, but of its own ideal sequence): pending, end_of_write_gap |
| R3 runt clock after an idle edge | array bench: an idle edge with EN = 0, WE = 1 and other A and D after every read-after-write; the read-back counts any change | built; array bench 0 errors at all five corners |
| R4 a delay chain cannot hold the pulse window | replica timing (sram_timing); read bench prints the word-line pulse width and strobe time; array bench counts watchdog pulses as errors | built; read bench: RWL pulse 3.4 ns (tt) to 11.5 ns (ss_cold), strobe 3.9 to 10.4 ns after CLK; array bench: no watchdog pulse at any corner |
| R5 output latch open for the whole access | read bench: final crossing of Q for both values and `q_glitches` in back-to-back reads of one value | read bench at all five corners: q_glitches 0, read errors 0 |
| R6 DC word-line sweep measures leakage | wm bench: both sweeps pulsed with the macro's G1 and word-line order; pytest on known curves | built; margins missed at the cold corners (pending) |
| R7 VDD brown-out under a live VDDB | the VDD-absent clamp in sram_rowdec; a ramp bench over the six orders | clamp built; block run showed word lines at 0.12 V during a VDDB ramp (docs/failures.md 13); ramp bench not built yet (pending) |
| R8 rail switched during an access | SCREEN latched only at idle edges (sram_ctrl); screen entry and exit bench | latch built; bench not built yet (pending) |
| R9 VDDS above VDDB forward-biases a well | headers' wells on VDDB; the ramp bench prints the largest forward bias | not built yet (pending) |
| R10 screen-only March misses weak half-selected cells | March C- run twice, with and without SCREEN, in the controller | not built yet (controller, pending) |
| R11 replica on another rail strobes wrongly in screen mode | replica word lines on the switched VWL (sram_rowdec); screen bench's checkerboard in screen mode | built; screen bench's checkerboard at tt: 0 errors, 512 bits |
| R12 keeper and latch sized at the wrong corner | read bench at all five corners with the strobe margin; block runs of the keeper at all five corners | read bench at all five corners: keeper_false_trips 0, strobe margin 0.42 ns (ff_hot) to 2.18 ns (ss_cold); read access met at all five (worst 11.6 ns, ss_cold) |
| R13 standard cells and a plain inverter too slow at 0.9 V | all logic as kit transistors; high-skewed sense; read bench prints per-stage delays | read bench per-stage delays at all five corners in the README (ss_cold: CLK to ACT 1.47, RDEN to RWL 3.52, RWL to RDONE 3.82 ns; total 11.6 ns against the 9 ns target, 12 ns limit) |
| R14 CI time counted short | README's wall time of each bench and the CI run's time | README's wall times (array 27 to 33 min a corner on a shared machine, over the 25 min aim; the whole clean-clone CI run 45 min on 8 cores) |
| Second review 1: input latches reopen when CLK falls | input latches open only while CLK = 0 and no access runs (sram_ctrl); the array bench's clock is high for 2 ns and A, D, WE change 1 ns after it falls | built; array bench 0 errors at all five corners with 2 ns clock pulses and inputs changing after the fall |
| Second review 2: no strobe margin for a cell slower than the replica | replica bitline carries about 1.8 times a real bitline's capacitance; the read bench prints the strobe margin; a mismatch run at the cold corners | slowed replica built; mismatch run not built yet (pending) |
| Second review 3: write pulse stretches in screen mode | screen bench's margin drop with each mode's own pulse | not built yet (pending: the screen bench does not yet print wm_drop_mv) |
| Second review 4: the watchdog can end normal writes | watchdog is a fallback only; every watchdog pulse counts as an error in the array and screen benches | counted in the benches; its start at WWL's rise and its length at every corner and in screen mode are not built yet (pending) |
