* sram_rdcol: read column precharge, keeper and sense

* One column of sram_readpath, and the replica read column of sram_timing. PCHB = 0
* precharges RBL; SO = 1 once RBL has fallen below the sense trip. Junctions ad/as =
* W x 0.29 um, pd/ps = 2 W + 0.58 um.
.subckt sram_rdcol RBL PCHB SO VDD VSS
* MPC: precharge. lvt (L 0.35 is its shortest modelled length) for 16 uA/um at ss_cold:
* RBL (about 20 fF) from 0 back above 0.95 VDD well inside 3 ns. It is on in idle, so its
* leakage never flows in idle; off during a read, its leakage only helps the keeper.
XMPC RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* MPK: half-keeper, on while SO = 0. Long minimum-width hvt: at ff_hot it still sources
* about 0.7 uA at 0.3 V below VDD against about 2 nA of leakage from 16 cells, while at the
* cold corners it gives nA against a read stack of 20 to 70 uA, so a read always wins (R12).
XMPK RBL SO VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MPI/MNI: PCN = not PCHB, gate of the sense header. PCN falls through MNI when PCHB rises,
* a read's first edge, well before the word line. MNI is lvt: a standard nfet at minimum
* size is near its threshold at ss_cold, and in 2 of 50 mismatch samples PCN still stood at
* 0.34 V when RBL fell, the header off and SO stuck (strobe bench, ss_cold and fs_cold).
XMPI PCN PCHB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI PCN PCHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MPH: sense header, on only while PCHB = 1. In idle it stacks with the off lvt MPS, whose
* own leakage (about 170 nA at ff_hot) would otherwise flow in every column: a column idles
* at 0.3 nA (ff_hot). Standard pfet at L 0.16 (1.6 nA/um off against 5.2 at L 0.15, 2.7 uA/um
* on at ss_cold); 4 um so it does not starve MPS while SO rises (a 1 um header held VH at
* 0.64 V and delayed SO by about 1 ns at ss_cold).
XMPH VH PCN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPS/MNS: high-skewed sense inverter (R13). A strong lvt pull-up against a weak standard
* nfet (min W, L 0.5) puts the trip at 0.56 VDD (sf_cold) to 0.80 VDD (fs_cold), so RBL
* needs to fall only 0.2 to 0.4 V; a plain inverter trips near 0.4 VDD.
XMPS SO RBL VH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_rdcol

