Design review of MagazineSRAM
=============================

The plan was reviewed three times: once before design work (findings R1 to R14), once more
by a second reading of the plan (cases S1 to S4), and once on the first landed macro
(findings V1 to V9). The whole landed design, with its model, controller, flow and drawn
array, was reviewed after that (findings W1 to W10). This table holds every finding with its failing case, its severity,
the fix (or the reason for none) and the test or run that covers it. Figures name the run
that made them; "CI" is the last whole ``.ci/run``, whose table is in the README.

Severity: *high* means a wrong read or write, a lost cell or a missed binding row;
*medium* means a weaker margin or a figure that cannot be trusted; *low* means cost or form.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R1
     - A write of 1 left unfinished at the cold corners: Q rises only to VWL minus MNA's threshold and the QB inverter trips in weak inversion.
     - high
     - Footed cell with lvt access and a low-trip QB inverter; cell sizes of failure 19; a minimum write pulse (failure 20).
     - Array bench: a read right after every write of ones, all five corners; wm bench at the cold corners, 50 samples, with ``write1_ns``. State: see V1.
   * - R2
     - End of write a race: WBL returns while WWL is still high and the footer still cut.
     - high
     - WLOFF (replica WWL sensed low) before G1 and WEN rise; G1LOW before WWL rises.
     - Modes bench: ``end_of_write_gap`` and ``g1_lead_both_modes`` over both modes (tt, ss_cold, ff_hot); read bench: ``g1_lead``, ``g1_lag`` at five corners. State: the README's table of the last CI run.
   * - R3
     - A runt clock after an idle edge fires a write of junk.
     - high
     - Latch-based clock gate, EN transparent while CLK is low.
     - Array bench: an idle edge with EN = 0, WE = 1 and junk on A and D after the first and the last read of ones of each pattern (rows 0 and 15; ``tests/test_checkerboard.py``); 0 errors is its row. State: the README's table of the last CI run.
   * - R4
     - A fixed delay chain cannot hold the pulse window at every corner.
     - high
     - Replica read column ends reads, replica write cell ends writes; the watchdog only catches a stuck access. The minimum-pulse timer of failure 20 only lengthens a write whose replica is fast; a slower replica still ends it.
     - Read bench prints ``rwl_pulse_ns``, ``strobe_ns`` and ``wwl_pulse_ns``; array bench counts watchdog pulses as errors and prints ``wwl_pulse_min_ns``. State: the README's table of the last CI run.
   * - R5
     - An output latch open for the whole access shows the precharge value first.
     - medium
     - Output latch closed until the replica's strobe.
     - Read bench: ``q_glitches`` on back-to-back reads of one value, row ``read_q_glitches`` at 0, five corners. State: the README's table of the last CI run.
   * - R6
     - A DC word-line sweep with the footer cut measures leakage.
     - high
     - Both wm sweeps pulsed, with the macro's G1 and word-line order.
     - wm bench; ``tests/test_margins.py`` on known curves. Met.
   * - R7
     - A brown-out of VDD under a live VDDB turns word lines on.
     - high
     - VDD-absent clamp on VSUP and a VWL-low clamp on VDD (sram_rowdec), failures 13, 24, 25; native clamps (gate at VSS) on the read word lines (failure 24, attempt 3).
     - Ramp bench, six orders, rows ``ramp_word_lines`` (0.1 V) and ``ramp_rail_current`` (10 uA) at tt, ss_cold, ff_hot. Since the ramp bench holds the whole macro, power-up reset included (W6), both are met: in the CI run of 2eae1e4, word lines 0.067 V at most (ff_hot; 0.046 V at ss_cold, where the bench of the row decoder and array alone gave 0.102 V, failure 24 and its later state) and rail current 1.95 uA (ff_hot). The write lines still have no native clamp.
   * - R8
     - Switching the word-line rail during an access leaves it floating.
     - high
     - SCREEN latched only at idle edges, two idle edges before the next access.
     - Modes bench: ``screen_rail_settled`` (20 mV) on the first access after entry and after exit, tt, ss_cold, ff_hot. State: the README's table of the last CI run.
   * - R9
     - VDDS above VDDB forward-biases the VDDS header's well.
     - high
     - The header's well on VWELL, the higher of VDDB and VDDS; its gate driver on VSUP (failure 25); both VWELL switches lvt 12/0.35, so the well follows the first rail to ramp (failure 32).
     - Ramp bench: ``ramp_well_bias`` (0.3 V), tt, ss_cold, ff_hot. State: the README's table of the last CI run.
   * - R10
     - A screen-only March misses weak half-selected cells.
     - high
     - The controller runs March C- with and without SCREEN.
     - ``bist`` bench (``tb/run_bist.py``): the controller against the model with eleven planted cell faults and a clean run in both modes, row ``bist_failures``; ``make screen``; ``make screen-macro`` on the schematic macro (doc/screen_macro.md: 8 words, four backgrounds, screen mode, pass). State: the README's table of the last CI run.
   * - R11
     - A replica on another rail strobes wrongly in screen mode.
     - high
     - Replica word lines on the switched VWL.
     - Screen bench: checkerboard in screen mode, 0 errors over 512 bits (tt); modes bench: watchdog and read errors in both modes. State: the README's table of the last CI run.
   * - R12
     - Keeper and latch sized at the wrong corner.
     - high
     - Keeper loses with margin at the skewed cold corner and holds at ff_hot.
     - Read bench at five corners: ``read_keeper_false_trips`` 0, ``strobe_margin`` at least 0.2 ns. State: the README's table of the last CI run.
   * - R13
     - Standard cells and a plain inverter sense too slow at 0.9 V.
     - high
     - Hand-drawn transistor front end, lvt where speed matters, high-skewed sense.
     - Read bench per-stage delays at five corners (README); read access 12 ns at ss_cold. State: the README's table of the last CI run.
   * - R14
     - CI's time budget counted short.
     - medium
     - Cycle per supply class, saved nodes cut (failure 17); the kit's ngspice settings for netlist expansion (failure 31); bench times printed.
     - CI log: each bench's time (``analysis/bench_times.py``); README. State: see V7.
   * - S1
     - Second review, case 1: the input latches reopen when CLK falls before the access ends.
     - high
     - Latches open only while CLK = 0 and no access runs; LE from ACT0 (V5).
     - Array bench with a 1.5 ns clock-high time and A, D, WE changing 1 ns after the fall; state: the README's table of the last CI run (0 errors at all five corners since the decks run without device bypass and with a 0.5 ns step cap; doc/failures.md 28).
   * - S2
     - Second review, case 2: no strobe margin for a cell slower than the replica.
     - high
     - Replica bitline heavier than a real one; sense header's gate driver made lvt (failure 22).
     - Strobe bench, 50 mismatch samples at ss_cold, sf_cold, fs_cold, row ``strobe_margin_mismatch`` (mean - 3 sigma at least 0). State: the README's table of the last CI run.
   * - S3
     - Second review, case 3: the write pulse stretches in screen mode and gives back the margin drop.
     - high
     - Minimum-pulse timer on VDD, longer than the replica at tt in both modes (failures 20, 23).
     - Screen bench: ``wm_drop_mv`` with each mode's own pulse from the macro, tt, row ``screen_margin_drop`` (80 mV). State: the README's table of the last CI run.
   * - S4
     - Second review, case 4: the watchdog can end a normal access.
     - high
     - Watchdog long against every replica-timed access (0.39 us at ff_hot, over 10 us at ss_cold, sf_cold).
     - Modes bench: ``watchdog_headroom`` (its node's peak, 35% of VDD) and ``modes_wdog`` 0 in both modes; watchdog pulses counted as errors in the array, read and screen benches. State: the README's table of the last CI run.
   * - V1
     - Write-1 limited by its pulse; the wm bench's pulse not the macro's.
     - high
     - Cell sizes and ``tpw`` = 18 ns (failure 19); the macro's pulse held to it by a minimum-pulse timer (failure 20).
     - wm bench at the cold corners, 50 samples (``write_margin``, 100 mV); array bench ``wwl_pulse_min_ns``, row ``array_write_pulse`` (18 ns) at the cold corners. State: the README's table of the last CI run.
   * - V2
     - The array bench's worst read over the limit.
     - high
     - Mux selects buffered (A0N, A0P) so a change of word settles in the read cycle; decoder deselect faster (failure 21).
     - Read bench and array bench at ss_cold, the same read (0x00 after 0xFF in the other word). State: the README's table of the last CI run.
   * - V3
     - Wire loads light; read bitlines may couple.
     - medium
     - Track plan VSS RBL G1 WBL, mirrored: no RBL beside an RBL; the drawn array is simulated as extracted; periphery lines from the macro's estimate.
     - Every bench of ``signoff/sram.toml`` simulates the extracted array (RBL 14.9 fF, 4.2 fF of it to its own G1, 0.12 fF to the next RBL).
   * - V4
     - Pins and supplies from ideal sources.
     - medium
     - ``benches/pins.sp``: a kit-transistor buffer on every pin (0.3 to 0.6 ns edges), VDDB and VDDS through 4.7 ohm.
     - Every bench. Built.
   * - V5
     - Input latches can reopen before ACT rises.
     - high
     - LE from ACT0, before ACT's buffer; minimum CLK high 1.5 ns stated in the README.
     - Array bench at a 1.5 ns clock-high time, five corners; state: the README's table of the last CI run (0 errors at all five corners since the decks run without device bypass and with a 0.5 ns step cap; doc/failures.md 28).
   * - V6
     - Protective figures judged by nothing.
     - medium
     - Project rows: read errors, Q glitches, keeper false trips, watchdog pulses, strobe margin, PCHB before RWL, G1 lead and lag, power read errors.
     - Those rows in ``signoff/sram.toml``. State: the README's table of the last CI run.
   * - V7
     - CI does not fit a small machine.
     - medium
     - Cycle per supply class, fewer saved nodes, the kit's ngspice settings (``ngbehavior=hsa``: netlist expansion 27 s in place of 303 s, figures within 0.3% at tt), idle edges after two reads of ones a pattern, the strobe deck's operating point by source stepping (20.8 s to 4.0 s a sample at fs_cold); device bypass, a longer step cap, looser tolerances and other operating-point methods were measured and not taken (over 1%, failure 31).
     - CI log's bench times and their sum (``analysis/bench_times.py``). State: pending (``ci_time``); the array bench alone took 171.1 core-minutes at five corners in the CI run of 2eae1e4 (60 minutes whole on 8 cores, 425.2 core-minutes), so the budget of 150 core-minutes and 30 minutes is out of reach with ngspice on this macro (failure 31, analysis).
   * - V8
     - The idle macro draws 17.9 uA at ff_hot.
     - low
     - Open: the lvt pull-ups of the logic that idle low, the input latches and the idle clock on their enable. A block-level study (failure 18, attempt 1): L = 0.5 pull-ups and the latch enable from the gated clock give about 4.5 uA at ff_hot; in the whole macro (attempt 2) 4.49 uA, but read access 12.13 ns at ss_cold and writes that no longer end in their cycle there; not taken. The column blocks' half alone (attempt 3): 14.68 uA with the ss_cold read and modes rows met; the control half with its read drivers kept (attempt 4): 10.20 uA, read access 10.76 ns at ss_cold; both together overrun the write cycle at ss_cold. Either half is to land after a whole CI run.
     - Standby bench (project stretch row). Missed, reported.
   * - V9
     - Two review tables; plan text in file headers.
     - low
     - One table (this file); ``docs/`` folded into ``doc/``; file headers cut to a title.
     - Done.
   * - W1
     - The controller was timed at the hd library's 1.60 and 1.95 V with a 10 ns period, but drives the macro's pins at VDD.
     - high
     - The controller sits on VDD; its clock is 1 us, set by a transistor run of its synthesised netlist's worst paths on the kit's hd cell netlists at 0.9 V (doc/failures.md 54). The flow keeps its Liberty corners for the layout.
     - Bench ``ctrl_clock``, row ``controller_period`` (1 us) at ss_cold, sf_cold, fs_cold; the ``bist`` bench runs the controller at that period. State: the README's table of the last CI run.
   * - W2
     - The 1.0 and 1.1 V timing column was checked at tt and ff_hot only; at ss, 1.0 V, 0 C an edge that came while DONE was high was lost.
     - high
     - The column comes from ss at 1.0 V and 0 C: read cycle 16 ns and write cycle 40 ns (were 12 and 30), idle 8 ns, set-up 5.5 ns (doc/failures.md 37). Each column holds at ss, sf and fs at 0 C and its lowest supply; the read, cycles, checkerboard and model decks and the model take it.
     - Bench ``cycles`` (reads and writes back to back at the minimum cycles, a write of ones right after a read, a read right after an idle edge with junk), rows ``cycles_errors``, ``cycles_wdog`` and ``cycles_access`` at ss_cold, sf_cold and fs_cold at 0.9 and 1.0 V. State: the README's table of the last CI run.
   * - W3
     - The model takes a read every 6.5 ns and a write every 20.2 ns, ignores VDDS and the set-up, and its periphery current comes from a window just after ``.ic``.
     - medium
     - The model is busy until the periphery is back at rest, gives X (and drops the edge, as the macro does) past the datasheet's cycles and set-up per supply column, takes the write-1 time from the wm bench's pulsed sweep against the word-line level, and the periphery current from a clocked idle run (doc/failures.md 48, 49, 52).
     - ``bist`` bench, row ``model_rules`` (26 checks, among them a 21 ns write cycle at tt that must give X); ``benches/model_cycle.sp`` recorded the macro dropping that write (doc/failures.md 52); model bench rows at every corner. State: the README's table of the last CI run.
   * - W4
     - The wm bench returned the footer 1 ns after the word line; the macro took 2.2 (ff_hot) to 7.2 ns (ss_cold), so a written 0 floated longer in the macro than in the bench.
     - medium
     - G1 returns on WLOFF through a small latch in the column control, not after DONE, ACT and GEN (doc/failures.md 38); the wm bench returns G1 3.3 ns after WWL.
     - Rows ``g1_return`` (read bench, the macro's gap at most 3.3 ns, five corners) and ``wm_footer_gap`` (wm bench, its gap at least 3.3 ns, cold corners, 50 samples) tie the two benches to one figure; ``write_margin`` at 50 samples. State: the README's table of the last CI run.
   * - W5
     - In normal mode MW2 of the row decoder's well switch carried current from VDDB into VDDS, so a VDDS regulator that can only source current rose; the standby deck summed the rails' currents with their signs, so that current cancelled in the standby figure.
     - medium
     - MW2 is a standard pfet, off in normal mode, with the well's coupling kept so that the ramp's well bias stays met (doc/failures.md 42, 43); the standby deck, whose awake window the sleep deck now holds, prints each rail's current and ``standby_ua`` is the sum of their magnitudes; the datasheet gains a section on the supplies (tolerance, direction, power-up order, VDDS when screen mode is unused).
     - Row ``vdds_normal_mode`` (modes bench, VDDS fed from a source-only regulator through normal-mode accesses, at most 20 mV off its set point); ``standby_current`` and ``ramp_well_bias`` at their corners. State: the README's table of the last CI run.
   * - W6
     - No power-up reset: the access state, the enable latch and the SCREEN latch came up either way, so the macro could run an access or sit in screen mode after power-up; the checkerboard decks' power-up edges ran with EN at 1 and started writes of word 0.
     - high
     - ``sram_por`` holds the access state, the enable latch and the SCREEN latch clear while VDD rises, for ramps of 100 ns to 1 ms (doc/failures.md 44 to 46), and releases within 30 ns of VDD's arrival at every corner (doc/failures.md 57, 58); the checkerboard decks give their power-up edges with EN at 0. The reset does not re-arm after a short power cycle (doc/failures.md 47), pending row ``por_power_cycle``.
     - Row ``ramp_access_errors`` (ramp bench: after each of the six supply orders two idle edges, a write and a read of one word; tt, ss_cold, ff_hot); rows ``por_state_errors``, ``por_release_delay`` and ``por_power_cycle`` (por bench). State: the README's table of the last CI run.
   * - W7
     - Within a March element every read expects the same word, so a dropped read (Q keeps the last word) passes.
     - high
     - Odd words hold the inverse of the background, so consecutive reads expect different words on every bit (doc/failures.md 50, 51).
     - Planted fault ``tests/faults/model_drops_reads.patch`` (the model drops every read of word 13) fails row ``bist_failures``; the down-element fault keeps a case that only a down element finds. State: the README's table of the last CI run.
   * - W8
     - The idle periphery draws 1.28 uA at tt and 19.4 uA at ff_hot, with no way to turn it off.
     - medium
     - A SLEEP pin (``sram_sleep``): a boosted-gate lvt header from VDD to the periphery's VDDP, a trickle header for the wake-up inrush, VDDP grounded in sleep, the VWL rail switches open and every word line clamped from entry until the power-up reset of W6, which VDDP's rise fires, has released; the G1 drivers, the output latches and the Q drivers on VDD; every pin that reaches a latch buffered, so the pins drive gates only (doc/failures.md 61).
     - Sleep deck (``benches/sleep.sp``), all five corners: rows ``sleep_current``, ``sleep_current_typical``, ``sleep_errors``, ``sleep_word_lines``, ``sleep_footers``, ``sleep_q_hold``, ``sleep_wdog``, ``wake_time`` and ``wake_droop``; planted fault ``tests/faults/sleep_header_unboosted.patch`` (fails ``sleep_current_typical``). The G1 drivers put on VDDP, run once on a patched copy, gave ``g1_min_pct`` 3.84 at tt (doc/failures.md 63); it is not a planted fault of CI, whose faults run one after another. State: the README's table of the last CI run.
   * - W9
     - A read right after an idle edge with junk on the pins raised its word line after the strobe at sf_cold: the new row's decode starts only in the idle cycle's set-up, through a weak address-complement pull-up.
     - high
     - Wider address-complement (1.68 um at L 0.15) and predecode (6 um) pull-ups, so the row's word line rises with the replica's (doc/failures.md 36). The read bench now reads in every order the datasheet allows, at the minimum cycles, and simulates as the checkerboard decks do (V2, doc/failures.md 39).
     - Read bench, a read of row 14 right after an idle edge with the address of row 1, under rows ``strobe_margin`` and ``read_errors`` at five corners; the cycles bench repeats the review's sequence. State: the README's table of the last CI run.
   * - W10
     - Screen mode at ss, 0.9 V, 0 C: reads at the table's 25 ns cycle fail, and access exceeds 12 ns.
     - high
     - Documents: the table holds in normal mode; at 0.9 V screen mode takes 60 ns cycles.
     - Modes bench, 60 ns cycles.
