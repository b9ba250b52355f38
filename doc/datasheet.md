# MagazineSRAM datasheet

MagazineSRAM is a 256-bit (32 words x 8 bits) static RAM macro on SKY130 for a
battery-powered microcontroller. Its main figure is a hold leakage of under 1.5 uA at the
fast corner, 1.1 V and 70 C. The words sit in 16 rows of two interleaved words. Each cell
is an 8T cell with a decoupled single-ended read port and a column-gated footer write: one
lvt access device writes the cell while the selected columns' footer line (G1) cuts the
pull-down of the written side. Word lines are boosted 0.3 V above VDD from the VDDB pin,
and a screen mode for production test lowers the boost to VDDS = VDD + 0.2 V. Every edge
of an access is ended by a replica (read column, write cell, G1 line, word lines).

## Supplies

| pin | value | note |
|---|---|---|
| VDD | 0.9 to 1.1 V | logic, cells, read path |
| VDDB | VDD + 0.3 V | word-line boost in normal mode |
| VDDS | VDD + 0.2 V | word-line level in screen mode |
| VSS | 0 V | |

The macro is specified from 0 to 70 C. Every figure of this datasheet is measured with VDDB
and VDDS at exactly VDD + 0.3 V and VDD + 0.2 V, each fed through 4.7 ohm of metal, so
these offsets are the tolerance that has been verified: keep VDDB and VDDS tracking VDD
within the set-point error of the regulator below (20 mV). Wider offsets have not been
characterised.

### Current direction

VDD and VDDB only source current. VDDS sources the word lines in screen mode and draws no
current in normal mode: in the idle macro it sources 0.83 nA at ff_hot, so a VDDS
regulator that can only source current holds its level. The modes bench feeds VDDS from such a
regulator through normal-mode accesses and finds VDDS within 13.4 mV of its set point at
ss_cold and 10.7 mV at tt (row vdds_normal_mode, at most 20 mV; CI run of 2eae1e4).

| rail | idle macro, tt | idle macro, ff_hot |
|---|---|---|
| VDD, sourced | 1.283 uA | 19.956 uA |
| VDDB, sourced | 0.22 nA | 5.46 nA |
| VDDS, sourced | 0.23 pA | 0.83 nA |
| sum (standby figure) | 1.283 uA | 19.962 uA |

The table is from the standby bench at tt and ff_hot in the CI run of 2eae1e4. Each rail's
current is taken by magnitude, and the standby figure is their sum.

### Power-up

The supplies may rise in any order. A power-up reset (sram_por) watches VDD and holds the
access state, the enable latch and the SCREEN latch clear while VDD rises, for VDD ramps
from 100 ns to 1 ms. Keep EN at 0 while the supplies rise; idle edges (EN = 0) may come at
any time. Start the first access no earlier than 200 ns after the last supply has reached
its level. SCREEN comes up 0, so normal mode needs no idle edges after power-up.

| check | figure | run |
|---|---|---|
| access errors after each of the six supply orders (two idle edges, a write and a read) | 0 at tt, ss_cold, ff_hot | ramp bench |
| word lines while the supplies ramp, highest | 0.067 V (ff_hot) | ramp bench |
| forward bias of a p+ diffusion against its well, largest | 0.266 V (ss_cold) | ramp bench |
| VDDB or VDDS current with two supplies up, largest | 1.95 uA (ff_hot, VDDS up, VDDB not) | ramp bench |
| reset release after VDD is within 10%, 100 ns ramp | 27.3 ns (ss_cold), 17.2 ns (sf_cold), 18.4 ns (fs_cold), 4.3 ns (tt), 11.0 ns before it (ff_hot) | por bench |
| VDD at the release, 10 us ramp | 0.66 V (ss_cold), 0.63 V (sf_cold), 0.73 V (fs_cold), 0.62 V (tt), 0.59 V (ff_hot) | por bench |
| VDD at the release, 1 ms ramp | 0.45 V (ss_cold), 0.39 V (sf_cold), 0.70 V (fs_cold), 0.56 V (tt), 0.56 V (ff_hot) | por bench |

The ramp bench ramps each supply in 100 ns, 400 ns apart, at tt, ss_cold and ff_hot; the
por bench runs at all five corners. The figures of both are from the CI run of 2eae1e4.

The reset does not re-arm when VDD falls to 0 V and rises again within milliseconds: in the
por bench's power cycle (10 us off, 10 us ramps) the second reset was missing or ended too
early, leaving the access state or the SCREEN latch set, at ss_cold, sf_cold, fs_cold and
ff_hot; it was met at tt (same run; pending row por_power_cycle). After such a power cycle, wait 20 us, the
watchdog's longest release at the cold corners (design review, finding W6), and give two
idle edges before the first access.

### VDDS when screen mode is not used

Hold SCREEN at 0 and feed VDDS at VDD + 0.2 V as above, from any regulator that can source
current: in normal mode VDDS draws under 1 nA (the table above), and every figure of this
datasheet is taken so.

VDDS may instead be tied to VDDB; the VDDS header then stays off with the same rail on both
sides. That connection has been run idle only: the standby bench with VDDS at VDDB's level
(`signoff sim signoff/sram.toml standby --corner ff_hot --at vscreen=0.3`, 2026-12-25)
found both supplies only sourcing current into the macro, 5.1 nA from VDDB and 9.3 nA from
VDDS, no word line above 15 nV and no watchdog pulse. Accesses with VDDS tied to VDDB have
not been simulated.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | a rising edge with EN = 1 starts an access |
| EN | in | access enable; an edge with EN = 0 is an idle edge |
| WE | in | 1 write, 0 read |
| A4..A0 | in | word address; A0 selects one of the two words of a row |
| D7..D0 | in | write data |
| SCREEN | in | screen mode; taken only at an idle edge |
| Q7..Q0 | out | read data, into 10 fF; changes only when a read's strobe captures new data |

## Timing

The figures below hold with every input driven through a kit-transistor buffer with 0.3 to
0.6 ns edges, and VDDB and VDDS fed through 4.7 ohm, as the benches drive them. Each column
holds at the slow and skewed processes (ss, sf, fs) at 0 C and the lowest supply of the
column, 0.9 V or 1.0 V, where the macro is slowest.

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
shortest over the array bench's writes in the CI run of 2eae1e4 was 34.3 ns at ss_cold,
23.5 ns at sf_cold, 21.0 ns at fs_cold, 13.0 ns at tt and 7.6 ns at ff_hot.

## Screen mode

A production tester asserts SCREEN to lower the word-line level from VDDB to VDDS, which
takes about 100 mV of write margin away (the screen-margin row below), so that weak cells
fail the test. SCREEN is taken only at an edge with EN = 0, and two idle edges must follow a
change of SCREEN before the next access. Reads and writes otherwise work as in normal mode.

## Self-test

The March C- controller (`rtl/march_cm.sv`) tests the macro through its pins, in normal mode
and then in screen mode, with the backgrounds 0x00, 0x55, 0x33 and 0x0F. It runs on VDD
from its own 1 MHz clock, within the 0.9 V timing above, and reports done, pass, the first failing
address and the mode of that failure. The README's "Self-test controller" section lists its
ports. `make screen` runs it against the real-number model (`model/sram_model.sv`).

## Electrical characteristics

From the CI run of commit 2eae1e4 (2026-12-25), `signoff run
signoff/sram.toml`, worst over the bits and accesses of each bench. Benches that hold the
array simulate it as drawn and extracted; the periphery is schematic. The table is printed
by `python3 analysis/datasheet_plots.py build/signoff/sram/spec/values.csv`.

| figure | unit | tt (1.0 V, 27 C) | ss_cold (0.9 V, 0 C) | sf_cold (0.9 V, 0 C) | fs_cold (0.9 V, 0 C) | ff_hot (1.1 V, 70 C) |
|---|---|---|---|---|---|---|
| Read access, CLK to Q into 10 fF | ns | 4.61 | 10.67 | 8.36 | 8.05 | 2.89 |
| Strobe after the slowest sense output | ns | 0.77 | 2.29 | 1.49 | 1.71 | 0.50 |
| Shortest write word-line pulse | ns | - | 34.3 | 23.5 | 21.0 | - |
| Word line off to footer back on | ns | 1.30 | 2.74 | 2.31 | 1.90 | 0.74 |
| Unselected-cell excursion, 37 ns write | % of VDD | 10.8 | 13.5 | 8.4 | 18.2 | 9.6 |
| Array hold leakage, worst pattern | uA | 0.0094 | 0.0012 | 0.0017 | 0.0128 | 0.8021 |
| Idle macro, clock running | uA | 1.28 | 0.71 | 0.87 | 4.20 | 19.96 |
| Active power, read and write at 10 MHz | uW | 18.3 | - | - | - | - |
| Write margin lost in screen mode | mV | 97.8 | - | - | - | - |
| Write margin, mean - 3 sigma of 50 samples | mV | - | 113.2 | 132.2 | 114.6 | - |

The active power is taken at 1.0 V, typical, 27 C only, with reads and writes alternating at
10 MHz. The idle current is a stretch target of 1.5 uA at ff_hot that the macro misses: the
lvt pull-ups of the control logic that idle low leak.

![read access by corner](read_access.png)

![hold leakage against temperature](hold_leakage.png)

![write margin over mismatch](write_margin.png)

![the drawn 16 x 16 array](array_layout.png)

The drawn cell is 4.96 x 4.825 um, and the 16 x 16 array is 6288 um2.
