# March C- on the transistor macro

`make screen-macro` runs the self-test controller (`rtl/march_cm.sv`) against the schematic
transistor macro at tt (1.0 V, 27 C, VDDB 1.3 V, VDDS 1.2 V) through ngspice's d_cosim with
Icarus. The controller's pins reach the macro through the same kit-transistor pin buffers
as the benches, and Q comes back through adc bridges, where a level between 30% and 70% of
VDD counts as a failing read.

The whole test (32 words, four backgrounds, normal and screen mode, 11,538 controller
cycles) takes about 13 hours of ngspice, so it has not been run. The recorded run below
narrows it with the make variables.

## Recorded run

Command, in a clone of commit 0d89232, 2026-12-25, when `MARCH_PERIOD_NS` in
`tb/march_clock.svh` was 10 ns (it is now 1000 ns, the controller's clock on VDD):

    make screen-macro WORDS=8 BACKGROUNDS=4 SCREEN_ONLY=1

| item | result |
|---|---|
| scope | words 0 to 7 (rows 0 to 3, both words of each), backgrounds 0x00, 0x55, 0x33, 0x0F, screen mode only |
| done | yes, after 1452 controller cycles at 14552 ns (a passing run takes 1452) |
| result | pass, no failing address |
| reads, writes | 160, 160 |
| Q at the compares | every bit at 0.000 V or 1.000 V |
| latest Q edge after CLK | 4.96 ns |
| run time | 97.9 minutes of wall time, 96.9 minutes of CPU |

The Icarus shim printed 158 "time reversal" lines. Each comes from ngspice rejecting a time
step after the controller had already run to its end, and moves a controller event by less
than that step. The script counts them and does not fail on them.

The schematic array carries none of the array lines' wiring (the extracted array has it),
so this run's timing is faster than that of the sign-off benches. No planted fault was run
on the transistor macro; the controller's fault cases run against the model in the `bist`
bench.
