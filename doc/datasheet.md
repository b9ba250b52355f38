# MagazineSRAM datasheet

MagazineSRAM is a 256-bit (32 words x 8 bits) static RAM macro on SKY130 for a
battery-powered microcontroller. Its main figure is a hold leakage of under 1.5 uA at the
fast corner, 1.1 V and 70 C. A SLEEP pin powers the periphery down while the array keeps
its data, and the whole macro then draws 1.115 uA at that corner and 46 nA at typical. The words sit in 16 rows of two interleaved words. Each cell
is an 8T cell with a decoupled single-ended read port and a column-gated footer write: one
lvt access device writes the cell while the selected columns' footer line (G1) cuts the
pull-down of the written side. Word lines are boosted 0.3 V above VDD from the VDDB pin,
and a screen mode for production test lowers the boost to VDDS = VDD + 0.2 V. Every edge
of an access is ended by a replica (read column, write cell, G1 line, word lines).

## Supplies

| pin | value | note |
|---|---|---|
| VDD | 0.9 to 1.1 V | cells, output latches and sleep control; the periphery through an internal header (VDDP) |
| VDDB | VDD + 0.3 V | word-line boost in normal mode |
| VDDS | VDD + 0.2 V | word-line level in screen mode |
| VSS | 0 V | |

The macro is specified from 0 to 70 C. Every figure of this datasheet is measured with VDDB
and VDDS at exactly VDD + 0.3 V and VDD + 0.2 V, each fed through 4.7 ohm of metal, so
these offsets are the tolerance that has been verified: keep VDDB and VDDS tracking VDD
within the set-point error of the regulator below (20 mV). Wider offsets have not been
characterised.

### Current direction

VDD and VDDB only source current. VDDS sources the word lines in screen mode and draws
next to nothing in normal mode: in the awake idle macro it sources 0.83 nA at ff_hot and
takes in under 1 pA at the cold corners, so a VDDS
regulator that can only source current holds its level. The modes bench feeds VDDS from such a
regulator through normal-mode accesses and finds VDDS within 12.6 mV of its set point at
ss_cold and 10.7 mV at tt (row vdds_normal_mode, at most 20 mV; CI run of a9b1852).

| rail | awake idle, tt | awake idle, ff_hot | sleep, tt | sleep, ff_hot |
|---|---|---|---|---|
| VDD | 1.315 uA | 21.061 uA | 12.8 nA | 1.112 uA |
| VDDB | 0.23 nA | 5.60 nA | 18.2 nA | 2.10 nA |
| VDDS | 4.7 pA | 0.83 nA | -15.1 nA | 0.84 nA |
| sum by magnitude | 1.316 uA | 21.068 uA | 46.1 nA | 1.115 uA |

The table is from the sleep deck at tt and ff_hot in the CI run of a9b1852, averaged over two
idle clock periods awake and over 200 ns in sleep, 400 ns after SLEEP rose. A negative
figure is current that the rail takes in. Each rail's current is taken by magnitude, and
the awake idle figure (the standby row) and the sleep figure are their sums.

### Power-up

The supplies may rise in any order. A power-up reset (sram_por) watches the periphery's
supply VDDP, which follows VDD through the header while SLEEP is 0, and holds the access
state, the enable latch and the SCREEN latch clear while it rises, for VDD ramps from 100 ns
to 1 ms. Keep EN and SLEEP at 0 while the supplies rise; idle edges (EN = 0) may come at
any time. Start the first access no earlier than 200 ns after the last supply has reached
its level. SCREEN comes up 0, so normal mode needs no idle edges after power-up.

| check | figure | run |
|---|---|---|
| access errors after each of the six supply orders (two idle edges, a write and a read) | 0 at tt, ss_cold, ff_hot | ramp bench |
| word lines while the supplies ramp, highest | 0.056 V (ff_hot) | ramp bench |
| forward bias of a p+ diffusion against its well, largest | 0.266 V (ss_cold) | ramp bench |
| VDDB or VDDS current with two supplies up, largest | 3.02 uA (ff_hot, VDDB and VDDS up, VDD not) | ramp bench |
| reset release after VDD is within 10%, 100 ns ramp | 27.3 ns (ss_cold), 17.2 ns (sf_cold), 18.4 ns (fs_cold), 4.3 ns (tt), 11.0 ns before it (ff_hot) | por bench |
| VDD at the release, 10 us ramp | 0.66 V (ss_cold), 0.63 V (sf_cold), 0.73 V (fs_cold), 0.62 V (tt), 0.59 V (ff_hot) | por bench |
| VDD at the release, 1 ms ramp | 0.45 V (ss_cold), 0.39 V (sf_cold), 0.70 V (fs_cold), 0.56 V (tt), 0.56 V (ff_hot) | por bench |

The ramp bench ramps each supply in 100 ns, 400 ns apart, at tt, ss_cold and ff_hot; the
por bench runs at all five corners. The figures of both are from the CI run of a9b1852.

The reset does not re-arm when VDD falls to 0 V and rises again within milliseconds: in the
por bench's power cycle (10 us off, 10 us ramps) the second reset was missing or ended too
early, leaving the access state or the SCREEN latch set, at ss_cold, sf_cold, fs_cold and
ff_hot; it was met at tt (same run; pending row por_power_cycle). After such a power cycle, wait 20 us, the
watchdog's longest release at the cold corners (design review, finding W6), and give two
idle edges before the first access. A sleep of at least 650 ns fires the reset again when
VDDP rises at wake-up (the sleep deck at every corner, see Sleep mode), which clears that
state; a sleep right after such a power cycle has not been simulated.

### VDDS when screen mode is not used

Hold SCREEN at 0 and feed VDDS at VDD + 0.2 V as above, from any regulator that can source
current: in normal mode VDDS draws under 1 nA (the table above), and every figure of this
datasheet is taken so.

VDDS may instead be tied to VDDB; the VDDS header then stays off with the same rail on both
sides. That connection has been run idle only, before the sleep mode was added: the
standby bench, which the sleep deck has since replaced, with VDDS at VDDB's level
(`signoff sim signoff/sram.toml standby --corner ff_hot --at vscreen=0.3`, 2026-12-25)
found both supplies only sourcing current into the macro, 5.1 nA from VDDB and 9.3 nA from
VDDS, no word line above 15 nV and no watchdog pulse. Accesses and sleep with VDDS tied to
VDDB have not been simulated.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | a rising edge with EN = 1 starts an access |
| EN | in | access enable; an edge with EN = 0 is an idle edge |
| WE | in | 1 write, 0 read |
| A4..A0 | in | word address; A0 selects one of the two words of a row |
| D7..D0 | in | write data |
| SCREEN | in | screen mode; taken only at an idle edge |
| SLEEP | in | 1 = sleep: the periphery is powered down, the array keeps its data and Q holds; see Sleep mode |
| Q7..Q0 | out | read data, into 10 fF; changes only when a read's strobe captures new data |

## Timing

The figures below hold with every input driven through a kit-transistor buffer with 0.3 to
0.6 ns edges, and VDDB and VDDS fed through 4.7 ohm, as the benches drive them. Each column
holds at the slow and skewed processes (ss, sf, fs) at 0 C and the lowest supply of the
column, 0.9 V or 1.0 V, where the macro is slowest, in normal mode (see Screen mode).

| parameter | 0.9 V | 1.0 and 1.1 V |
|---|---|---|
| CLK high, minimum | 1.5 ns | 1.5 ns |
| A, D, WE, EN hold after CLK rises | until CLK falls | until CLK falls |
| A, D, WE, EN change after CLK falls, minimum | 1 ns | 1 ns |
| set-up from that change to the next CLK rise, minimum | 7.5 ns | 5.5 ns |
| read cycle, minimum | 25 ns | 16 ns |
| write cycle, minimum | 60 ns | 40 ns |
| idle cycle (EN = 0), minimum | 10 ns | 8 ns |
| read access, CLK to Q into 10 fF, maximum | 12 ns | 12 ns |

```
            read A          write B, D               idle (EN = 0)
CLK   __/~~\_____________/~~\____________________/~~\________
EN    ==X== 1 ===========X== 1 ==================X== 0 =======
WE    ==X== 0 ===========X== 1 ==================X== x =======
A, D  ==X== A ===========X== B, D ===============X== x =======
           |<- access ->|
Q     =========X== word A ======================================
```

A, D, WE and EN are taken while CLK is high, so they may change 1 ns after CLK falls. The
input latches open again only when an access has ended, so the next address reaches the
decoder at the end of the previous access; the cycle minimums leave it its set-up. After
power-up, start the first access as the section Supplies says.

The write pulse is the longer of a replica write cell's and a minimum-pulse timer's. Its
shortest over the array bench's writes in the CI run of a9b1852 was 34.2 ns at ss_cold,
23.6 ns at sf_cold, 20.9 ns at fs_cold, 13.0 ns at tt and 7.5 ns at ff_hot.

## Screen mode

A production tester asserts SCREEN to lower the word-line level from VDDB to VDDS, which
takes about 100 mV of write margin away (the screen-margin row below), so that weak cells
fail the test. SCREEN is taken only at an edge with EN = 0, and two idle edges must follow a
change of SCREEN before the next access. Reads and writes otherwise work as in normal mode
but more slowly, and the timing table does not hold in screen mode at 0.9 V: at ss, 0 C,
reads at its 25 ns read cycle fail, and the read access is longer than 12 ns. At 0.9 V, run
screen mode with cycles of 60 ns, as the modes bench does at its three 0.9 V corners, or
through the self-test controller at its 1 MHz clock.

## Sleep mode

SLEEP = 1 powers the periphery down while the array keeps its data. The macro opens a
header switch between VDD and the periphery's supply VDDP and grounds VDDP, and it opens
both word-line rail switches. The array, its footer lines (G1), the word-line clamps, the
sleep control and the output latches with the Q drivers stay on VDD. The array therefore
holds its data, every word line is held low, and Q keeps the value of the last read. Clock
edges and any pin levels are allowed while the macro sleeps, and an access is ignored.

Raise SLEEP only when no access runs, that is after the last access's read or write cycle.
SLEEP first clamps every word line and opens the rail switches, and then it opens the header.
To wake the macro, lower SLEEP. VDDP charges through a small trickle header first, and the
main header follows, so the inrush stays small. The rise of VDDP fires the power-up reset,
which clears the access state, the enable latch and the SCREEN latch (SCREEN comes up 0).
The word-line clamps let go once the reset has released. Start the next access no earlier
than 200 ns after SLEEP falls, and give two idle edges before it, as after power-up.

```
            last access       sleep                     wake-up       access
CLK   __/~~\_______________/~~\______/~~\______ ... _/~~\____/~~\____/~~\______
EN    ==X== 1 ==X==== 0 ========================================== 0 ===X== 1 ==
SLEEP ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________________
                    |<- after the cycle          |<-- 200 ns, and two idle edges ->|
VDDP  ~~~~~~~~~~~~~~~~~\_____________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Q     ==== last read ===========================================================X==
```

| parameter | value |
|---|---|
| SLEEP rise after the last access's CLK, minimum | that access's read or write cycle |
| SLEEP high, minimum simulated | 650 ns |
| SLEEP fall to the next access's CLK, minimum | 200 ns, with two idle edges |
| wake-up, SLEEP low to VDDP at 95% of VDD, maximum | 100 ns |
| VDD droop at wake-up, VDD fed through 4.7 ohm, maximum | 50 mV |

The sleep deck (`benches/sleep.sp`) runs this sequence on the whole macro with the drawn
and extracted array, starting from a checkerboard in every cell. It writes the words at the
array's four corners, reads one, measures the current of the awake macro idling with its
clock running, raises SLEEP, measures the sleep current 400 ns later, lowers SLEEP with VDD
fed through 4.7 ohm, and after 200 ns and two idle edges reads the four words back. Every
storage node is then compared with its value before sleep. In the CI run of a9b1852 no read
was wrong and no cell changed at any corner, no word line rose above 0.020 V, and no G1
line fell below 99.6% of VDD.

| figure | unit | tt | ss_cold | sf_cold | fs_cold | ff_hot |
|---|---|---|---|---|---|---|
| awake idle current, clock running | uA | 1.316 | 0.564 | 0.795 | 4.149 | 21.07 |
| sleep current | uA | 0.0461 | 0.0030 | 0.0077 | 0.0815 | 1.115 |
| wake-up, SLEEP low to VDDP at 95% | ns | 4.8 | 10.1 | 9.9 | 5.5 | 3.1 |
| SLEEP low to the reset's release | ns | 8.6 | 22.2 | 19.8 | 12.3 | 4.8 |
| SLEEP low to the clamps' release (HB) | ns | 10.3 | 30.4 | 27.2 | 16.8 | 5.6 |
| VDD droop at wake-up, 4.7 ohm feed | mV | 8.4 | 4.2 | 3.4 | 6.8 | 13.3 |

Each current is the sum of the currents of VDD, VDDB and VDDS, each by magnitude. In sleep
the write and read bitlines are no longer driven, and the current of a cell that stores 1
on its write side through its access device into its write bitline is part of the sleep
figure. At tt, VDDB sources 18.2 nA and VDDS takes in 15.1 nA in the sleep window, 400 ns
after entry; the two nearly cancel, which points to charge still moving between the
rails' wells after the word-line rail was grounded at entry. A longer sleep has not been
simulated, so the sum by magnitude (46.1 nA) is the figure given.

![macro current, awake idle and in sleep](sleep_current.png)

## Self-test

The March C- controller (`rtl/march_cm.sv`) tests the macro through its pins, in normal mode
and then in screen mode, with the backgrounds 0x00, 0x55, 0x33 and 0x0F. It runs on VDD
from its own 1 MHz clock, within the 0.9 V timing above, and reports done, pass, the first failing
address and the mode of that failure. The README's "Self-test controller" section lists its
ports. `make screen` runs it against the real-number model (`model/sram_model.sv`).

## Electrical characteristics

From the CI run of commit a9b1852 (2026-12-25), `signoff run
signoff/sram.toml`, worst over the bits and accesses of each bench. That run's screen bench
stopped on a fault of its script (doc/failures.md 64), so the screen-mode row is from
`signoff sim signoff/sram.toml screen --corner tt` with the script fixed (commit 50c4ae0). Benches that hold the
array simulate it as drawn and extracted; the periphery is schematic. The table is printed
by `python3 analysis/datasheet_plots.py` from that run's `spec/values.csv` with the screen rows of that `signoff sim` added.

| figure | unit | tt (1.0 V, 27 C) | ss_cold (0.9 V, 0 C) | sf_cold (0.9 V, 0 C) | fs_cold (0.9 V, 0 C) | ff_hot (1.1 V, 70 C) |
|---|---|---|---|---|---|---|
| Read access, CLK to Q into 10 fF | ns | 4.62 | 10.70 | 8.32 | 8.01 | 2.90 |
| Strobe after the slowest sense output | ns | 0.77 | 2.24 | 1.44 | 1.63 | 0.48 |
| Shortest write word-line pulse | ns | - | 34.2 | 23.6 | 20.9 | - |
| Word line off to footer back on | ns | 1.31 | 2.66 | 2.24 | 1.93 | 0.80 |
| Unselected-cell excursion, 37 ns write | % of VDD | 10.8 | 13.5 | 8.4 | 18.2 | 9.6 |
| Array hold leakage, worst pattern | uA | 0.0094 | 0.0012 | 0.0017 | 0.0128 | 0.8021 |
| Idle macro awake, clock running | uA | 1.32 | 0.56 | 0.79 | 4.15 | 21.07 |
| Macro in sleep | uA | 0.046 | 0.003 | 0.008 | 0.082 | 1.115 |
| Wake-up, SLEEP low to VDDP at 95% | ns | 4.8 | 10.1 | 9.9 | 5.5 | 3.1 |
| VDD droop at wake-up, 4.7 ohm feed | mV | 8.4 | 4.2 | 3.4 | 6.8 | 13.3 |
| Active power, read and write at 10 MHz | uW | 18.6 | - | - | - | - |
| Write margin lost in screen mode | mV | 99.8 | - | - | - | - |
| Write margin, mean - 3 sigma of 50 samples | mV | - | 113.2 | 132.2 | 114.6 | - |

The active power is taken at 1.0 V, typical, 27 C only, with reads and writes alternating at
10 MHz. The awake idle current is a stretch target of 1.5 uA at ff_hot that the macro
misses: the lvt pull-ups of the control logic that idle low leak. Use SLEEP while the
macro is not accessed.

![read access by corner](read_access.png)

![hold leakage against temperature](hold_leakage.png)

![write margin over mismatch](write_margin.png)

![the drawn 16 x 16 array](array_layout.png)

The drawn cell is 4.96 x 4.825 um, and the 16 x 16 array is 6288 um2.
