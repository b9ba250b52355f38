* sram_timing: replica timing and watchdog

.subckt sram_timing RWLR WWLR G1R PCHB GEN ACT RDONE WDONE G1LOW RLOFF WLOFF WDOG VDD VSS crbl=0
* Every internal edge of an access is ended by a replica that tracks the path it stands
* for (R4): RDONE (replica read column tripped), WDONE (replica write cell flipped), G1LOW
* (replica G1 sensed low), RLOFF and WLOFF (replica word lines sensed low).
* ---- dummy row: a row's load on both replica word lines ----
* Footers off (G1 = VSS), WBL at VDD: a dummy cell that powers up holding 0 is written to 1
* by the first write pulse and then draws nothing. With the footers on (G1 = VDD) such a
* cell held WBL and Q through MNA and MNL for every write pulse: about 25 uA a cell, 6.9 pJ
* a write at tt from the sixteen cells when they came up holding 0 (doc/failures.md 33).
Xdr0 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr1 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr2 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr3 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr4 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr5 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr6 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr7 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr8 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr9 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr10 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr11 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr12 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr13 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr14 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
Xdr15 WWLR RWLR VSS VDD RDUM VDD VSS sram_bitcell
* ---- replica read column ----
* the replica stack: MRA and MRB as in the cell, MRB's gate at VDD (a stored 0)
XRA RBLR RWLR RX VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XRB RX VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* 15 more cells on the replica bitline, word lines off; their footers load G1R
Xdc0 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc1 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc2 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc3 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc4 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc5 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc6 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc7 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc8 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc9 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc10 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc11 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc12 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc13 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
Xdc14 VSS VSS G1R VDD RBLR VDD VSS sram_bitcell
* slow-down: the replica bitline carries, by estimate, about 1.8 times a real bitline's capacitance
* (16 drains, 10 fF of wire and the sense): a MOS capacitor of about 25 fF, so RDONE comes
* after a -3 sigma cell's bitline has fallen as far (second review, case 2)
XCR VSS RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the replica bitline's own wire, as a real RBL's (crbl, from sram_macro)
CRW RBLR VSS {crbl}
Xsn RBLR PCHB SOR VDD VSS sram_rdcol
Xrb1 SOR RDONEB VDD VSS tim_inv
* RDONE drives the strobe gate and END (about 7 um of gate and the wire): a 2x inverter
Xrb2 RDONEB RDONE VDD VSS tim_inv2
* ---- replica write cell: the bitcell's devices with Q and QB brought out ----
XWPL WQ  WQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWNL WQ  WQB WF  VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XWNF WF  G1R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XWPR WQB WQ  VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XWNR WQB WQ  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58
XWNA VDD WWLR WQ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWRA RDUM VSS WX VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XWRB WX WQB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* reset to Q = 0 while no write runs (GEN = 0). It must overcome MPL (gate WQB = 0) at the
* fast-pfet, slow-nfet corner: a minimum standard nfet never reset the replica at fs_cold, so
* WDONE stayed high and the macro stopped; lvt 1.0 um. Its drain adds to WQ's load, which
* makes the replica slower than a real cell, the safe side.
Xgi GEN GENB VDD VSS tim_inv
XWR WQ GENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* WRD once WQB is low: a low-trip inverter (strong nfet, weak pfet), so the write pulse
* lasts until the replica's QB is well down; minimum devices, so it loads WQB about as much
* as a cell's own read buffer (a wide detector slowed the replica to 21 ns at fs_cold)
Xwd1 WQB WRD VDD VSS tim_lowtrip_s
* ---- minimum write pulse ----
* WDONE = WRD & TMD: the write ends once the replica cell has flipped and, at the earliest,
* a fixed time after the replica word line has risen. The replica alone gave WWL pulses of
* 15.5 ns at ss_cold, 12.5 at fs_cold and only 8.3 at sf_cold (array bench), where the
* cell's write of 0 through the slow pfet, which the replica does not follow, sets the
* margin; the wm bench's write margin holds with an 18 ns pulse at all three. TM charges
* through a minimum lvt pfet into a 22 x 2 um MOS capacitor once WLOFF falls (WWLR up) and
* is cleared at once when WLOFF rises. Block run from WLOFF to TMD: 23.0 ns ss_cold, 16.1
* sf_cold, 13.3 fs_cold, 9.6 tt; lvt devices, well above threshold, keep the spread to the
* on-current's (standard devices near threshold: 8 to over 55 ns). With 21 um the array's
* shortest pulse at sf_cold was 17.9 ns.
XTP TM WLOFF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN TM WLOFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTC VSS TM VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
Xtm1 TM TMB VDD VSS tim_inv
Xtm2 TMB TMD VDD VSS tim_inv
Xwd2 WRD TMD WDONEB VDD VSS tim_nand2
Xwd3 WDONEB WDONE VDD VSS tim_inv2
* ---- detectors of the replica lines (low trip: the line must be well down) ----
* (one inverter each: its output rises once the line is below about a third of VDD)
Xg1 G1R G1LOW VDD VSS tim_lowtrip
Xr1 RWLR RLOFF VDD VSS tim_lowtrip
Xw1 WWLR WLOFF VDD VSS tim_lowtrip
* ---- watchdog ----
* WDN charges through a long-channel pfet while ACT = 1 and is cleared at once when ACT = 0;
* WDOG = ACT & (WDN past the inverter's trip). ACT to WDOG, these devices alone with ACT
* stepped: 0.39 us at ff_hot, 1.6 us at tt, 6.0 us at fs_cold, 10.2 us at ss_cold and over
* 20 us at sf_cold, so it outlasts every replica-timed access but is far over the 18 ns cap
* that was planned for it.
Xai ACT ACTB VDD VSS tim_inv
XWDP WDN ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWDN WDN ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWDC VSS WDN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwg1 WDN WDB VDD VSS tim_inv
Xwg1b WDB WD1 VDD VSS tim_inv
Xwg2 WD1 ACT WDOGB VDD VSS tim_nand2
Xwg3 WDOGB WDOG VDD VSS tim_inv
.ends sram_timing

* Device choice for all gates below: nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35
* (its shortest modelled length). At 0.9 V, 0 C a standard pfet gives 3.9 uA/um (ss_cold)
* and 2.9 (sf_cold), the lvt pfet 16 and 14; the standard nfet 19, the lvt nfet 46. With
* standard devices a 2 ns clock pulse did not set ACT at ss_cold and a write took 70 ns
* (docs/failures.md). The cost is idle leakage: an off lvt pfet leaks about 170 nA/um at
* ff_hot (standby row, reported).
* minimum inverter: nfet 0.42 um, pfet 0.84 um
.subckt tim_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tim_inv
.subckt tim_inv2 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tim_inv2
* low-trip inverter: the nfet 3 times wider than the pfet, so the output rises only once the
* input is below about a third of VDD; pfet 0.84 um to drive a few gates
.subckt tim_lowtrip A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=6.62 ps=6.62
.ends tim_lowtrip
* NAND2: stacked nfets 0.84 um
.subckt tim_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tim_nand2
* small low-trip inverter for the replica cell's QB: nfet 3 times the pfet, minimum pfet
.subckt tim_lowtrip_s A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends tim_lowtrip_s
