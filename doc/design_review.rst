Design review: cases of the second review that held for the plan
================================================================

The second review of the plan (read, not simulated) gave four cases. Each that held for the
plan is entered here in short, with what the design does about it now and where it is
tested. The project's review table is ``docs/review.md``.

1. Input latches reopened when CLK fell during a self-timed access
-----------------------------------------------------------------
Held: the plan opened the A, D and WE latches whenever CLK was low, while replicas, not the
clock, end an access; a short clock pulse let a new address reach the decoder during a
write. Now the latches are open only while CLK is low *and* no access runs (``LE = ~CLK &
~ACT`` in ``sram_ctrl``), so they stay closed until the sequencer ends the access. The
array bench clocks with a 2 ns high time and changes A, D and WE 1 ns after CLK falls.

2. The read strobe had no margin for a cell slower than the replica
-------------------------------------------------------------------
Held: one nominal replica cell strobed every column. The replica bitline now carries about
1.8 times a real bitline's capacitance, and the read bench prints the margin between the
slowest real column's sense output and RDONE. The mismatch run that checks this margin at
the cold corners is not built yet (pending).

3. The write pulse stretches in screen mode and cancels part of the margin drop
-------------------------------------------------------------------------------
Held as a rule for the screen bench, whose margin part is not built yet: the margin drop
must be taken with each mode's own write pulse, measured from the macro, not with one
pulse for both modes (pending).

4. The watchdog could end normal writes before the replica
----------------------------------------------------------
Held: an 18 ns cap started at the access would cut permitted writes at ss_cold and would
shrink at ff_hot. The watchdog is now a fallback only, and every watchdog pulse counts as an
error in the array and screen benches. Starting it at WWL's rise and showing that it
outlasts every replica-timed pulse at every corner and in screen mode is not built yet
(pending).
