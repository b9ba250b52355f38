* sram_colctrl: footer lines G1 and write enables

.subckt sram_colctrl A0 GEN WLOFF
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ G1R VDD VDDP SLP VSS cpre=0
* Supplies: the column drivers (col_drv), whose outputs are the footer lines G1, are on VDD,
* always on, so every G1 stays at VDD in sleep and the footers stay on (hazard 1); the rest
* is on the periphery's VDDP. A G1 driver on VDDP would not do: with VDDP at 0 V its pull-up,
* gate near 0 V, would conduct from G1 back into VDDP.
* G1[c] is low while writing and c mod 2 = A0, from GEN until the write pulse has ended
* (WLOFF back high): X = ~WLOFF | (GEN & ~PULSED). WEN[c] comes from G1[c] itself, so G1
* and WEN of a column rise and end together (R2). Chain sized by logical effort (about 5 a
* stage): NAND2, select NAND2, predriver (8 column drivers), column driver (16 footer gates
* and the wire).
* Return G1 on WLOFF itself, not after DONE, ACT and GEN: a written 0 floats with its footer
* cut until G1 is back, and through the sequencer that took 2.2 (ff_hot) to 7.2 ns (ss_cold)
* after WWL; on WLOFF it takes 2.2 (sf_cold) and 2.7 ns (ss_cold, read bench).
* PULSED is set once the replica word line has risen in this write (WLOFF low with GEN high)
* and cleared while GEN is low, so G1 cannot rise before the pulse.
Xw0 WLOFF WLOFFB VDDP VSS col_inv
Xw1 GEN WLOFFB PSETB VDDP VSS col_nand2s
Xw2 PSETB PULSEDB PULSED VDDP VSS col_nand2s
Xw3 GEN PULSED PULSEDB VDDP VSS col_nand2s
Xi0 GEN PULSEDB HOLD VDDP VSS col_nand2s
Xx0 HOLD WLOFF X VDDP VSS col_nand2
Xs0 A0 A0B VDDP VSS col_inv
Xs1 A0B A0T VDDP VSS col_inv
* even columns selected when A0 = 0, odd when A0 = 1; PE, PO high = G1 low
Xne X A0B SEBE VDDP VSS col_nand2
Xno X A0T SEBO VDDP VSS col_nand2
Xpe SEBE PE VDDP VSS col_pre
Xpo SEBO PO VDDP VSS col_pre
Xg0 PE G1_0 VDD VSS col_drv
Xe0 G1_0 WEN0 VDDP VSS col_inv
Xg1 PO G1_1 VDD VSS col_drv
Xe1 G1_1 WEN1 VDDP VSS col_inv
Xg2 PE G1_2 VDD VSS col_drv
Xe2 G1_2 WEN2 VDDP VSS col_inv
Xg3 PO G1_3 VDD VSS col_drv
Xe3 G1_3 WEN3 VDDP VSS col_inv
Xg4 PE G1_4 VDD VSS col_drv
Xe4 G1_4 WEN4 VDDP VSS col_inv
Xg5 PO G1_5 VDD VSS col_drv
Xe5 G1_5 WEN5 VDDP VSS col_inv
Xg6 PE G1_6 VDD VSS col_drv
Xe6 G1_6 WEN6 VDDP VSS col_inv
Xg7 PO G1_7 VDD VSS col_drv
Xe7 G1_7 WEN7 VDDP VSS col_inv
Xg8 PE G1_8 VDD VSS col_drv
Xe8 G1_8 WEN8 VDDP VSS col_inv
Xg9 PO G1_9 VDD VSS col_drv
Xe9 G1_9 WEN9 VDDP VSS col_inv
Xg10 PE G1_10 VDD VSS col_drv
Xe10 G1_10 WEN10 VDDP VSS col_inv
Xg11 PO G1_11 VDD VSS col_drv
Xe11 G1_11 WEN11 VDDP VSS col_inv
Xg12 PE G1_12 VDD VSS col_drv
Xe12 G1_12 WEN12 VDDP VSS col_inv
Xg13 PO G1_13 VDD VSS col_drv
Xe13 G1_13 WEN13 VDDP VSS col_inv
Xg14 PE G1_14 VDD VSS col_drv
Xe14 G1_14 WEN14 VDDP VSS col_inv
Xg15 PO G1_15 VDD VSS col_drv
Xe15 G1_15 WEN15 VDDP VSS col_inv
* replica G1R: the chain of a real column, always selected, so G1LOW tracks a real G1.
* NAND with its select input at VDD, a predriver loaded like a real one (its own
* column driver and seven dummy drivers whose outputs go nowhere), then a column driver
Xnr X VDDP SEBR VDDP VSS col_nand2
Xpr SEBR PR VDDP VSS col_pre
Xgr PR G1R VDD VSS col_drv
Xgd0 PR NC0 VDD VSS col_drv
Xgd1 PR NC1 VDD VSS col_drv
Xgd2 PR NC2 VDD VSS col_drv
Xgd3 PR NC3 VDD VSS col_drv
Xgd4 PR NC4 VDD VSS col_drv
Xgd5 PR NC5 VDD VSS col_drv
Xgd6 PR NC6 VDD VSS col_drv
Xer G1R NCE VDDP VSS col_inv
* G1 holders: the predriver lines enter the VDD-domain column drivers, so in sleep SLP
* grounds them (a line left at a leakage level of 0.2 V would raise the 24 drivers' lvt
* pull-downs' leakage some 300 times). Standard nfets: pA when off, 0.42 um of drain on
* lines of 50 um of gate.
XKE PE SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKO PO SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR PR SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads of the predriver lines along the column drivers (cpre, from sram_macro)
CPE PE VSS {cpre}
CPO PO VSS {cpre}
CPR PR VSS {cpre}
.ends sram_colctrl

* column driver: G1 falls in about 0.3 ns at tt under 45 fF
.subckt col_drv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends col_drv
* predriver: drives 8 column drivers (48 um of gate)
.subckt col_pre A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends col_pre
* Device choice for all gates below: nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35
* (its shortest modelled length). At 0.9 V, 0 C a standard pfet gives 3.9 uA/um (ss_cold)
* and 2.9 (sf_cold), the lvt pfet 16 and 14; the standard nfet 19, the lvt nfet 46. With
* standard devices a 2 ns clock pulse did not set ACT at ss_cold and a write took 70 ns
* (docs/failures.md). The cost is idle leakage: an off lvt pfet leaks about 170 nA/um at
* ff_hot (standby row, reported).
* small gates: nfet 0.42 um, pfet 0.84 um
.subckt col_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends col_inv
* small NAND2 of the footer's hold latch
.subckt col_nand2s A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends col_nand2s
* NAND2 driving a predriver (9 um of gate): 1.5 um devices, the stacked nfets equal to the pfets
.subckt col_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends col_nand2
