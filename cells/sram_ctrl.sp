* sram_ctrl: clock gate, input latches, sequencer and SCREEN latch

.subckt sram_ctrl CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SCREEN
+ RDONE WDONE G1LOW RLOFF WLOFF WDOG
+ AL0 AL1 AL2 AL3 AL4 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ PCHB RDEN WREN GEN STROBE SCRL ACT RST RSTB VDD VSS
* ---- input buffers ----
* Every pin that reaches a transmission gate is buffered, so that a pin drives gates only: in
* sleep VDDP is grounded, and a pin held high drove the gate's pfet into the unpowered latch
* and on into VDDP (sleep deck at ff_hot, VDDP held at 0.15 V by the discharge device). lvt
* for A, WE and EN, whose set-up after an idle edge is short (W9); standard pfets for D and
* SCREEN (3 nA off at ff_hot in place of 61 nA), whose set-up is longer.
Xiba0 A0 A0I VDD VSS ctrl_ibuf
Xiba1 A1 A1I VDD VSS ctrl_ibuf
Xiba2 A2 A2I VDD VSS ctrl_ibuf
Xiba3 A3 A3I VDD VSS ctrl_ibuf
Xiba4 A4 A4I VDD VSS ctrl_ibuf
Xibwe WE WEI VDD VSS ctrl_ibuf
Xiben EN ENI VDD VSS ctrl_ibuf
Xibd0 D0 D0I VDD VSS ctrl_ibufs
Xibd1 D1 D1I VDD VSS ctrl_ibufs
Xibd2 D2 D2I VDD VSS ctrl_ibufs
Xibd3 D3 D3I VDD VSS ctrl_ibufs
Xibd4 D4 D4I VDD VSS ctrl_ibufs
Xibd5 D5 D5I VDD VSS ctrl_ibufs
Xibd6 D6 D6I VDD VSS ctrl_ibufs
Xibd7 D7 D7I VDD VSS ctrl_ibufs
Xibscreen SCREEN SCREENI VDD VSS ctrl_ibufs
* ---- clock gate ----
Xick  CLK  CLKB VDD VSS ctrl_inv
* ENL: open while CLK is low (LE of this latch is CLKB). Cleared at power-up: with CLK held
* high through a 1 ms ramp, ENL flipped once the reset had ended, and the idle clock's edge
* took SCREEN (doc/failures.md 46).
Xlen  ENI  CLKB RSTB ENL ENLB VDD VSS ctrl_latchr
* idle clock for the SCREEN flip-flop: CLK & ~ENL
Xick2 CLK  ENLB ICLKB VDD VSS ctrl_nand2
Xick3 ICLKB ICLK VDD VSS ctrl_inv
* ---- input latches ----
* A, D and WE latches are open while CLK = 0 and no access runs, so they hold until the
* sequencer ends the access whatever CLK does. LE is taken from ACT0, before ACT's buffer:
* with ACT, a clock high for less than CLK to ACT (1.47 ns at ss_cold) reopened them.
Xle   CLK  ACT0 LE VDD VSS ctrl_nor2
Xla0  A0I LE AL0 AL0B VDD VSS ctrl_latch
Xla1  A1I LE AL1 AL1B VDD VSS ctrl_latch
Xla2  A2I LE AL2 AL2B VDD VSS ctrl_latch
Xla3  A3I LE AL3 AL3B VDD VSS ctrl_latch
Xla4  A4I LE AL4 AL4B VDD VSS ctrl_latch
Xld0  D0I LE DL0 DL0B VDD VSS ctrl_latch
Xld1  D1I LE DL1 DL1B VDD VSS ctrl_latch
Xld2  D2I LE DL2 DL2B VDD VSS ctrl_latch
Xld3  D3I LE DL3 DL3B VDD VSS ctrl_latch
Xld4  D4I LE DL4 DL4B VDD VSS ctrl_latch
Xld5  D5I LE DL5 DL5B VDD VSS ctrl_latch
Xld6  D6I LE DL6 DL6B VDD VSS ctrl_latch
Xld7  D7I LE DL7 DL7B VDD VSS ctrl_latch
Xlwe  WEI LE WEL WELB VDD VSS ctrl_latch
* ---- access state ----
* master M: SR latch, armed (M = 1) while GCLK = 0, cleared by DONE; it keeps a clock that is
* still high after DONE from starting a second access. RST (sram_por) clears it at power-up,
* so a clock already high when the reset ends starts nothing.
Xgck  CLK  ENL  GCLKB VDD VSS ctrl_nand2
Xm1   RST  DONE MB  M  VDD VSS ctrl_nor3
Xm2   GCLKB M  MB VDD VSS ctrl_nor2
* the rising edge: SETB = ~(CLK & ENL & M), one gate from the clock pin
Xs1   CLK ENL M SETB VDD VSS ctrl_nand3
* ACT0: NAND SR latch, set by SETB = 0, reset by DONEB = 0; ACT is ACT0 buffered. A latch
* that drove ACT's whole fan-out never set at ss_cold. ACT0 drives its partner gate, ACT's
* buffer, LE and the read path (0.9 ns earlier than through the buffer at ss_cold), so its
* set gate is twice the size.
* RSTB holds ACTR high at power-up; with M clear, SETB is high and ACT0 low.
Xa1   SETB ACTR ACT0 VDD VSS ctrl_nand2x2
Xa2   ACT0 DONEB RSTB ACTR VDD VSS ctrl_nand3
Xa3   ACT0 ACTN VDD VSS ctrl_inv
Xa4   ACTN ACT VDD VSS ctrl_inv4
* ---- sequencer ----
* END = RDONE | WDONE | WDOG (ENDB used directly in the enables)
Xe1   RDONE WDONE WDOG ENDB VDD VSS ctrl_nor3
Xe2   ENDB END VDD VSS ctrl_inv
* read: PCHB = ACT0 & ~WE (high = precharge off); RDEN = ACT0 & ~WE & ~END. PCHB leads RWL
* by the row decoder's whole delay, so precharge is off before any RWL rises; taken from ACT
* it led by only 0.16 ns at ff_hot once RDEN came from ACT0.
Xpc1  ACT0 WELB PCHBB VDD VSS ctrl_nand2
Xpc2  PCHBB PCHB VDD VSS ctrl_inv4
Xrn1  ACT0 WELB ENDB RDENB VDD VSS ctrl_nand3
Xrn2  RDENB RDEN VDD VSS ctrl_inv4
* write: GEN = ACT & WE (G1 of the selected columns falls); WREN = GEN & G1LOW & ~END
Xgn1  ACT WEL GENB VDD VSS ctrl_nand2
Xgn2  GENB GEN VDD VSS ctrl_inv
Xwn1  GEN G1LOW ENDB WRENB VDD VSS ctrl_nand3
Xwn2  WRENB WREN VDD VSS ctrl_inv
* DONE = END & RLOFF & WLOFF: the access ends only once both replica word lines are low
Xd1   END RLOFF WLOFF DONEB VDD VSS ctrl_nand3
Xd2   DONEB DONE VDD VSS ctrl_inv
* STROBE = RDONE & ~RLOFF: opens when the replica column trips, closes as soon as the
* replica RWL is sensed low, two gates before DONE can end the access and restart precharge
Xst0  RLOFF RLON VDD VSS ctrl_inv
Xst1  RDONE RLON STB VDD VSS ctrl_nand2x2
Xst2  STB STROBE VDD VSS ctrl_inv8
* ---- SCREEN flip-flop on idle edges, cleared at power-up ----
Xsc   SCREENI ICLK RSTB SCRL VDD VSS ctrl_dffr
.ends sram_ctrl

* ---------------- local gates ----------------
* Device choice for all gates below: nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35
* (its shortest modelled length). At 0.9 V, 0 C a standard pfet gives 3.9 uA/um (ss_cold)
* and 2.9 (sf_cold), the lvt pfet 16 and 14; the standard nfet 19, the lvt nfet 46. With
* standard devices a 2 ns clock pulse did not set ACT at ss_cold and a write took 70 ns
* (docs/failures.md). The cost is idle leakage: an off lvt pfet leaks about 170 nA/um at
* ff_hot (standby row, reported).
* Sizes: nfet 0.42 um, pfet 0.84 um; ctrl_inv4 is four times that for the wide fan-outs.
.subckt ctrl_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctrl_inv
.subckt ctrl_inv4 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctrl_inv4
* STROBE driver: the periphery-long line and the output latches' clock gates (about 50 fF)
.subckt ctrl_inv8 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends ctrl_inv8
* input buffers: a small first stage for the pin's load
.subckt ctrl_ibuf A Y VDD VSS
Xi1 A M VDD VSS ctrl_inv
Xi2 M Y VDD VSS ctrl_inv
.ends ctrl_ibuf
.subckt ctrl_ibufs A Y VDD VSS
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctrl_ibufs
* NAND2/NAND3: series nfets widened by the stack height
.subckt ctrl_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctrl_nand2
.subckt ctrl_nand2x2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctrl_nand2x2
.subckt ctrl_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC N2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends ctrl_nand3
* NOR2/NOR3: series pfets widened by the stack height
.subckt ctrl_nor2 A B Y VDD VSS
XPA P1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB Y  B P1  VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctrl_nor2
.subckt ctrl_nor3 A B C Y VDD VSS
XPA P1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPB P2 B P1  VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPC Y  C P2  VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctrl_nor3
* Transmission-gate latch, open while LE = 1: Q follows D; QB its complement. The feedback
* inverter is clocked (off while open) so D never fights it; minimum devices (low load on the
* pins of the macro). Output Q is buffered to drive the decoders and bit drivers.
.subckt ctrl_latch D LE Q QB VDD VSS
Xi0 LE LEB VDD VSS ctrl_inv
XTN D LE  S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP D LEB S VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1 S QB VDD VSS ctrl_inv
* clocked feedback QB -> S while LE = 0
XFP1 F1 QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP2 S  LE F1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 S  LEB F2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN1 F2 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2 QB Q VDD VSS ctrl_inv
.ends ctrl_latch
* Latch as ctrl_latch with Q cleared while RB = 0: S's inverter is a NAND with RB, and the
* clocked feedback then holds S at 0.
.subckt ctrl_latchr D LE RB Q QB VDD VSS
Xi0 LE LEB VDD VSS ctrl_inv
XTN D LE  S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP D LEB S VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1 S RB QB VDD VSS ctrl_nand2
XFP1 F1 QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP2 S  LE F1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 S  LEB F2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN1 F2 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2 QB Q VDD VSS ctrl_inv
.ends ctrl_latchr
* Rising-edge flip-flop: master open while CK = 0, slave open while CK = 1. Both latches are
* cleared while RB = 0, so Q stays 0 whichever phase the clock is in when the reset ends.
.subckt ctrl_dffr D CK RB Q VDD VSS
Xc CK CKB VDD VSS ctrl_inv
Xm D  CKB RB M  MB VDD VSS ctrl_latchr
Xs M  CK  RB Q  QB VDD VSS ctrl_latchr
.ends ctrl_dffr
