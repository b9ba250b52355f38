* sram_sleep: sleep control, the periphery's header switch and the hold of the clamps

* Always on (VDD, with the header's gate on VDDB). SLEEP = 1 opens the header from VDD to
* the periphery's supply VDDP and grounds VDDP; the array, the G1 drivers, the word-line
* clamps and the output latches stay on VDD (architecture, "Supplies and the sleep mode").
*   SLP  = SLEEP, buffered on VDD: clamps the periphery's lines that enter VDD-domain gates
*          (PE, PO, PR, STROBE, SO, AL0) and RSTB to 0 while asleep.
*   HB   = not SLEEP and RSTB: 0 from the moment SLEEP rises until the power-up reset, which
*          watches VDDP, has released after wake-up. While HB = 0 every word line is clamped
*          and both VWL rail switches are open (sram_rowdec), so the clamps engage before
*          VDDP falls and let go only once the sequencer is reset (hazards 1 to 3).
*   HG   = header gate, VDDB level: VDDB in sleep, 0.3 V above the header's source, which
*          cuts its subthreshold leakage by three decades; 0 V awake.
* Device figures (per um, this kit, op runs): lvt pfet L 0.35 on, 20 mV across, 67 uS at
* ss_cold; off 73 nA at ff_hot with its gate at VDD, 0.10 nA with its gate at VDD + 0.3 V.
* Standard pfet L 0.15: 12.6 uS on at ss_cold, 3 nA off at ff_hot. Standard nfet: 0.6 pA
* off at ff_hot. Junctions ad/as = W x 0.29 um, pd/ps = 2 W + 0.58 um.
.subckt sram_sleep SLEEP RSTB SLP HB VDDP VDD VDDB VSS

* --- sleep input and the clamp hold, on VDD (standard devices: they switch only at entry
* and wake, so their speed does not matter and their leakage is pA) ---
XI1 SLEEP SLB VDD VSS slp_inv
XI2 SLB SLP VDD VSS slp_inv wp=1 wn=1
* H = NAND(SLB, RSTB), HB = not H. RSTB is the power-up reset's output on VDDP: it is low
* while VDDP is down (held by MRC below) and while the reset holds after VDDP rises.
XPH1 H SLB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPH2 H RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH1 H SLB  NH  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH2 NH RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* HB drives the VDD-absent detector's two gates and the CLAMPV gate's two devices in the
* row decoder (a few fF): 1 um devices.
XI3 H HB VDD VSS slp_inv wp=1 wn=1
* MRC: holds RSTB at 0 V while asleep, so that the reset's latch starts from its reset
* state when VDDP rises (a floating RSTB at 0.3 V kept the latch from re-arming after a
* power cycle, doc/failures.md 47). Released by SLP before the header closes.
XMRC RSTB SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- level shift to VDDB: HG0 = VDDB in sleep, 0 awake ---
* lvt nfets 0.84 win against minimum hvt loads at every corner. While VDD is absent (power-
* up with VDDB first) both nfets are off and HG0 holds; SLB rises with VDD and pulls HG0
* down once VDD passes the nfet's threshold, so the header turns on as VDD ramps.
XMLA HGB SLP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLB HG0 SLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA HGB HG0 VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB HG0 HGB VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HG: gate of the trickle header and of the discharge device, through two VDDB inverters;
* 4 um drive the trickle header's 21 um2 of gate in a few ns.
XB1 HG0 HGX VDDB VSS slp_invb wp=1 wn=0.84
XB2 HGX HG  VDDB VSS slp_invb wp=4 wn=4
* HGM: the main header's gate. MSP raises it with HG at entry; MSS, 1 um standard, lowers it
* over some 10 ns at ff_hot (waveforms of a copy of the sleep deck's first run), so the main
* header turns on after the trickle header has charged most of VDDP (wake-up inrush, hazard 4).
XB3 HG  HGY VDDB VSS slp_invb wp=1 wn=1
XMSP HGM HGY VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSS HGM HGY VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- header and the periphery's supply ---
* lvt pfets at L 0.35: 5 times the standard pfet's conductance at ss_cold, and with the gate
* at VDDB in sleep a 1060 um header leaks about 0.1 uA at ff_hot.
* MHT, trickle, 60 um: charges VDDP at wake-up within 3.1 (ff_hot) to 10.1 ns (ss_cold),
* so VDD fed through 4.7 ohm droops by 13.3 mV at ff_hot (sleep deck, CI run of a9b1852;
* budget 50 mV); it drew up to 2.9 mA in the waveforms of the deck's first run at ff_hot.
XMHT VDDP HG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* MHM, main, 1000 um: about 15 ohm at ss_cold. The read bench at ss_cold, which reads right
* after an idle edge, gave 10.69 ns of read access with it, 10.67 ns without (CI run of
* 2eae1e4); the budget is 0.3 ns.
XMHM VDDP HGM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58
* MDS: grounds VDDP in sleep, so the periphery's nodes and the reset's latch sit at 0 V
* rather than at a level set by leakage.
XMDS VDDP HG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Initial guesses of the awake state: the level shifter is bistable, and the whole macro's
* operating point, which also holds the reset's latch, sat in gmin stepping without them.
.nodeset v(HG0)=0 v(HGB)={vdd+vboost} v(HGX)={vdd+vboost} v(HG)=0 v(HGY)={vdd+vboost} v(HGM)=0
.nodeset v(VDDP)={vdd} v(SLB)={vdd} v(SLP)=0 v(H)=0 v(HB)={vdd}
* decoupling of VDDP for the access's current peaks: nfet_01v8 gate on VDDP, channel on VSS,
* 12 x (10 x 4 um), about 4 pF
XDC VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends sram_sleep

* standard-device inverter on VDD
.subckt slp_inv A Y VDD VSS wp=0.84 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends slp_inv
* inverter on VDDB: hvt pull-up and standard pull-down (pA off)
.subckt slp_invb A Y VDDB VSS wp=1 wn=0.84
XP Y A VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends slp_invb
