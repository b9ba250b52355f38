* sram_por: power-up reset of the periphery

.subckt sram_por VW RST RSTB VSS

* VW is the watched supply, and the block's own. N and RSTB form a latch that comes up with
* RST high and, once released, turns its own hold device MP off, so that it draws only
* leakage.

* trip node: CC couples N up with a fast VW, MP holds it there while RSTB is low, and MD
* pulls it down once VW is well above MD's threshold, which sets the release for a slow VW.
* With CC 4 x 4 um, MD 0.42/1 and MP 0.42/4, RST reached only 0.24 V in a 100 ns ramp at
* sf_cold (fast nfet, slow pfet). MP lvt, L = 2: it must hold N while VW is near the
* thresholds. MD standard, L = 2, so that it wins only once VW is well above its threshold.
* MD 1 um: at 0.42 um, at fs_cold (slow nfet, fast pfet) MD lost to MP until VW passed
* 0.80 V (N still 0.55 V with VW at 0.79 V), and a 10 us ramp released at 0.84 V, 291 ns
* after VW was within 10%. At 1 um a 10 us ramp releases at 0.63 to 0.73 V and a 1 ms ramp at 0.39 V
* (sf_cold) to 0.70 V (fs_cold) (doc/failures.md 58).
XCC VW N sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMP N RSTB VW VW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD N VW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* N is 0 V in every DC state (MD on with VW up, all at 0 V with VW down). With MD 1/2 the
* whole macro's DC solution at tt, in the HSPICE-compatible mode that the decks run in,
* failed dynamic and true gmin and source stepping, and the array bench sat in ngspice's
* transient op for over 70 minutes (doc/failures.md 59); this initial guess gives the same
* solution (N 47 nV, RSTB at VDD) by the first gmin stepping.
.nodeset v(N)=0

* RSTB: P1 is a standard pfet. An lvt pfet at zero gate drive leaks more than the lvt nfet
* with N at VW draws while VW is under 0.3 V, so RSTB followed VW, MP stayed off and a
* ramp of 1 ms gave no reset at all (doc/failures.md 45). P1 at the shortest L and 2 um, so
* that it still lifts RSTB within 60 ns of the end of a 100 ns ramp at ss_cold. The 1 um
* nfet and CR keep RSTB low while VW ramps from zero.
XP1 RSTB N VW VW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 RSTB N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR RSTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* RST: the pull-up is off once released, so lvt at L = 2 (0.6 nA at ff_hot against 330 nA
* at L = 0.35); it still follows VW into the few gates it drives.
XP2 RST RSTB VW VW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 RST RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_por
