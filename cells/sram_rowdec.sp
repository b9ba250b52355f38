* sram_rowdec: row decoder and boosted word-line drivers

* Devices, per um at ss_cold (on, 0.9 V) and ff_hot (off, 1.1 V 70 C): pfet_01v8 L 0.15
* 3.9 uA on, 5.2 nA off; at L 0.18 1.4 uA and 0.19 nA, so VDD-domain pfets that are off in
* idle are L 0.18. pfet_01v8_hvt 12 uA at |Vgs| 1.2 V, 0.007 nA off: every VWL- and
* VDDB-domain pfet that is off in idle. nfet_01v8_lvt 47 uA on, 0.08 nA off: every nfet on
* a speed path. Junctions ad/as = W x 0.29 um, pd/ps = 2 W + 0.58 um.

* ---------------------------------------------------------------------------------------
* VDD-domain inverter. wp, lp: pull-up; wn: lvt pull-down.
.subckt rd_inv A Y VDD VSS wp=0.84 lp=0.18 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rd_inv

* VDD-domain inverter with an lvt pull-up (enable buffers).
.subckt rd_invl A Y VDD VSS wp=6 lp=0.35 wn=3
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rd_invl

* VDD-domain NAND2 (predecode and row select; static during an access, so L = 0.18 pull-ups
* of 0.84 um: 1.2 uA each at ss_cold, 0.16 nA each off at ff_hot).
.subckt rd_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A M   VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB M B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rd_nand2

* VDDB-domain inverter and NAND2 for the header control and the clamp (static; hvt pull-ups,
* off leakage a few pA).
.subckt rd_invb A Y VDDB VSS wp=0.42 lp=0.15 wn=0.42 lnd=0.15
XP Y A VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w={wn} l={lnd} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rd_invb
.subckt rd_nand2b A B Y VDDB VSS
* 2 um hvt pull-ups: each NAND drives a header gate (about 40 fF) in a few ns.
XPA Y A VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y A M   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB M B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rd_nand2b

* ---------------------------------------------------------------------------------------
* One word line: select, level shifter, driver. wpd, wnd: driver sizes.
* Rise: ENI up -> N up through MPS -> X down (MN1) -> WL up (MPD).
* Fall: ENB up -> Y down (MN2B) -> X up (MP1 + MP1S) -> WL down (MND); N down (MNS2).
.subckt rd_line SELB ENI ENB CLAMP WL VDD VWL VDDB VSS wpd=3 wnd=1
* MPS: passes ENI to N in the selected row; source on ENI (0 V in idle), so it carries no
* idle leakage whatever its threshold: lvt at L = 0.35 (16 uA/um at ss_cold against 3.9 for
* the standard pfet, which left N, and the word line, 1.4 ns late at ss_cold).
XMPS  N SELB ENI VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNS1 holds N low in unselected rows; MNS2 discharges N when the enable ends (the pfet
* cannot pass a low below its threshold).
XMNS1 N SELB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS2 N ENB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Level shifter, X side. MN1 pulls X low against MP1S (gate N) and MP1; at ss_cold X moves
* only once N is near 0.7 V, so ENI must rise fully. A wider MN1 loads N and was no faster
* (block runs: 2 um 0.02 ns faster, 3 um 0.1 ns slower). When the line ends, N = 0 turns
* MP1S fully on, and MP1 (gate Y) with it pulls X up hard (2 um each, standard pfet:
* 32 uA/um at |Vgs| = 1.2 V ss_cold; on in idle, so no idle leakage).
XMN1  X N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1S XS N VWL VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  X Y XS VDDB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Y side: minimum hvt MP2 (off in idle: pA), so MN2A/MN2B (lvt 0.84) pull Y down at once.
XMP2  Y X VWL VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2A Y SELB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2B Y ENB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Clamp (R7): CLAMP (0/VDDB) holds Y low, so X = VWL and WL = 0, whatever N is.
XMC   Y CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Driver on VWL: hvt pull-up (off in idle, 0.007 nA/um at ff_hot; standard pfet would leak
* 5 nA/um, 0.5 uA over 34 lines), lvt pull-down (on in idle).
XMPD  WL X VWL VDDB sky130_fd_pr__pfet_01v8_hvt w={wpd} l=0.15 ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
XMND  WL X VSS VSS  sky130_fd_pr__nfet_01v8_lvt w={wnd} l=0.15 ad={wnd*0.29} as={wnd*0.29} pd={2*wnd+0.58} ps={2*wnd+0.58}
.ends rd_line

* ---------------------------------------------------------------------------------------
.subckt sram_rowdec A1 A2 A3 A4 RDEN WREN SCREEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLR WWLR VDD VDDB VDDS VSS cdec=0

* --- address complements and predecode (static during an access) ---
XIA1 A1 A1B VDD VSS rd_inv
XIA2 A2 A2B VDD VSS rd_inv
XIA3 A3 A3B VDD VSS rd_inv
XIA4 A4 A4B VDD VSS rd_inv
* P0..P3 = A2A1 = 00, 01, 10, 11; Q0..Q3 = A4A3 likewise. Each drives 4 row NAND2 inputs
* and the decoder-long wire: a 4 um standard pull-up at L 0.15 (15 uA at ss_cold, 21 nA off
* at ff_hot). With 1.26 um at L 0.18 and the wire, a new row took over 10 ns at ss_cold, so
* back-to-back writes to new rows raised WWL 8 ns after the replica WWLR and the write
* pulse was cut short.
XPN0 A2B A1B PB0 VDD VSS rd_nand2
XPN1 A2B A1  PB1 VDD VSS rd_nand2
XPN2 A2  A1B PB2 VDD VSS rd_nand2
XPN3 A2  A1  PB3 VDD VSS rd_nand2
XQN0 A4B A3B QB0 VDD VSS rd_nand2
XQN1 A4B A3  QB1 VDD VSS rd_nand2
XQN2 A4  A3B QB2 VDD VSS rd_nand2
XQN3 A4  A3  QB3 VDD VSS rd_nand2
XPI0 PB0 P0 VDD VSS rd_inv wp=4 lp=0.15
XPI1 PB1 P1 VDD VSS rd_inv wp=4 lp=0.15
XPI2 PB2 P2 VDD VSS rd_inv wp=4 lp=0.15
XPI3 PB3 P3 VDD VSS rd_inv wp=4 lp=0.15
XQI0 QB0 Q0 VDD VSS rd_inv wp=4 lp=0.15
XQI1 QB1 Q1 VDD VSS rd_inv wp=4 lp=0.15
XQI2 QB2 Q2 VDD VSS rd_inv wp=4 lp=0.15
XQI3 QB3 Q3 VDD VSS rd_inv wp=4 lp=0.15
* row r = 4 A4A3 + A2A1: SELB[r] = NAND(P[r mod 4], Q[r div 4])
XSEL0 P0 Q0 SELB0 VDD VSS rd_nand2
XSEL1 P1 Q0 SELB1 VDD VSS rd_nand2
XSEL2 P2 Q0 SELB2 VDD VSS rd_nand2
XSEL3 P3 Q0 SELB3 VDD VSS rd_nand2
XSEL4 P0 Q1 SELB4 VDD VSS rd_nand2
XSEL5 P1 Q1 SELB5 VDD VSS rd_nand2
XSEL6 P2 Q1 SELB6 VDD VSS rd_nand2
XSEL7 P3 Q1 SELB7 VDD VSS rd_nand2
XSEL8 P0 Q2 SELB8 VDD VSS rd_nand2
XSEL9 P1 Q2 SELB9 VDD VSS rd_nand2
XSEL10 P2 Q2 SELB10 VDD VSS rd_nand2
XSEL11 P3 Q2 SELB11 VDD VSS rd_nand2
XSEL12 P0 Q3 SELB12 VDD VSS rd_nand2
XSEL13 P1 Q3 SELB13 VDD VSS rd_nand2
XSEL14 P2 Q3 SELB14 VDD VSS rd_nand2
XSEL15 P3 Q3 SELB15 VDD VSS rd_nand2

* --- enable buffers ---
* RENB, WENB: gates of 17 MNS2 and 17 MN2B and the decoder-long wire. RENB's rise ends the
* read lines; its pull-up is on in idle, so an lvt pfet (6 um, L 0.35) costs no leakage and
* brings the RWL fall at ss_cold from 5.4 to 1.8 ns (block run).
* RENI, WENI: sources of 17 MPS and the wire; their rise starts the lines, and the level
* shifter needs N, which follows ENI, near VDD before MN1 overcomes MP1S. RENI's pull-up
* is lvt at L 0.5, 12 um: about 100 uA at ss_cold against 47 uA for a standard pfet, whose
* 0.2 V of overdrive left RENI creeping over its last 0.2 V (RDEN to RWL 3.5 ns, now 2.2 ns
* in the block run); off in idle it adds about 25 nA at ff_hot.
* WENI likewise. WENB's fall of WWL is part of the write pulse, so it keeps a standard
* pfet, widened to 12 um for the wire: WWL falls as before within 0.4 ns at every corner
* (block runs; 6 um with the wire took 8.4 ns at ss_cold, the lvt buffer 2.2 ns, which
* would shorten the write pulse by 3.4 ns).
XRB RDEN RENB VDD VSS rd_invl wp=6 lp=0.35 wn=3
XRI RENB RENI VDD VSS rd_invl wp=12 lp=0.5 wn=2
XWB WREN WENB VDD VSS rd_inv wp=12 lp=0.15 wn=3
XWI WENB WENI VDD VSS rd_invl wp=12 lp=0.5 wn=2

* --- word lines (read drivers for 16 RWL gates + 15 fF, write drivers for 16 WWL gates + 15 fF) ---
XR0 SELB0 RENI RENB CLAMP RWL0 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR1 SELB1 RENI RENB CLAMP RWL1 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR2 SELB2 RENI RENB CLAMP RWL2 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR3 SELB3 RENI RENB CLAMP RWL3 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR4 SELB4 RENI RENB CLAMP RWL4 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR5 SELB5 RENI RENB CLAMP RWL5 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR6 SELB6 RENI RENB CLAMP RWL6 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR7 SELB7 RENI RENB CLAMP RWL7 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR8 SELB8 RENI RENB CLAMP RWL8 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR9 SELB9 RENI RENB CLAMP RWL9 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR10 SELB10 RENI RENB CLAMP RWL10 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR11 SELB11 RENI RENB CLAMP RWL11 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR12 SELB12 RENI RENB CLAMP RWL12 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR13 SELB13 RENI RENB CLAMP RWL13 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR14 SELB14 RENI RENB CLAMP RWL14 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XR15 SELB15 RENI RENB CLAMP RWL15 VDD VWL VDDB VSS rd_line wpd=3 wnd=1
* replica read line: SELB tied low (always selected), otherwise identical to XR0..XR15
XRR VSS RENI RENB CLAMP RWLR VDD VWL VDDB VSS rd_line wpd=3 wnd=1
XW0 SELB0 WENI WENB CLAMP WWL0 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW1 SELB1 WENI WENB CLAMP WWL1 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW2 SELB2 WENI WENB CLAMP WWL2 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW3 SELB3 WENI WENB CLAMP WWL3 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW4 SELB4 WENI WENB CLAMP WWL4 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW5 SELB5 WENI WENB CLAMP WWL5 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW6 SELB6 WENI WENB CLAMP WWL6 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW7 SELB7 WENI WENB CLAMP WWL7 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW8 SELB8 WENI WENB CLAMP WWL8 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW9 SELB9 WENI WENB CLAMP WWL9 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW10 SELB10 WENI WENB CLAMP WWL10 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW11 SELB11 WENI WENB CLAMP WWL11 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW12 SELB12 WENI WENB CLAMP WWL12 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW13 SELB13 WENI WENB CLAMP WWL13 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW14 SELB14 WENI WENB CLAMP WWL14 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
XW15 SELB15 WENI WENB CLAMP WWL15 VDD VWL VDDB VSS rd_line wpd=6 wnd=2
* replica write line
XWR VSS WENI WENB CLAMP WWLR VDD VWL VDDB VSS rd_line wpd=6 wnd=2

* wire loads of the lines that run along the decoder (cdec, from sram_macro)
CRENI RENI VSS {cdec}
CRENB RENB VSS {cdec}
CWENI WENI VSS {cdec}
CWENB WENB VSS {cdec}
CP0 P0 VSS {cdec}
CP1 P1 VSS {cdec}
CP2 P2 VSS {cdec}
CP3 P3 VSS {cdec}
CQ0 Q0 VSS {cdec}
CQ1 Q1 VSS {cdec}
CQ2 Q2 VSS {cdec}
CQ3 Q3 VSS {cdec}

* --- VDD-absent detector (R7), on VDDB ---
* MDP: hvt, L = 1: with VDD present its |Vgs| is only 0.3 V (a few pA at ff_hot); with VDD
* absent it outweighs MDN (off) by orders even in weak inversion, so DET follows VDDB from
* the start of a VDDB ramp. MDN: standard nfet (threshold about 0.6 to 0.8 V cold), which
* sets the trip: DET falls once VDD is above about 0.6 V.
XMDP DET VDD VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN DET VDD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters square the slow DET edge; CLAMP drives 35 clamp gates (about 25 fF).
XDI1 DET  DETB  VDDB VSS rd_invb
XDI2 DETB CLAMP VDDB VSS rd_invb wp=1 wn=0.42

* --- SCREEN level shift and break-before-make header control, on VDDB ---
XSCI SCREEN SCRB VDD VSS rd_inv
* shifter: SCREEN = 1 -> XSH = 0, YSH = VDDB. Loads hvt minimum, pulls lvt 0.84.
XMSA XSH SCREEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSB YSH SCRB   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSC XSH YSH VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD YSH XSH VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp: YSH low -> normal mode, VDDB header on (R7).
XMSK YSH CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GB = NAND(XSH, GSD), GS = NAND(YSH, GBD); GBD, GSD are GB, GS through two inverters, so a
* header turns on only after the other one's gate has passed the inverter's trip and the
* delay (break-before-make). Inverters L = 0.5 for delay.
XNGB XSH GSD GB VDDB VSS rd_nand2b
XNGS YSH GBD GS VDDB VSS rd_nand2b
XDB1 GB  GB1 VDDB VSS rd_invb lnd=0.5
XDB2 GB1 GBD VDDB VSS rd_invb lnd=0.5
XDS1 GS  GS1 VDDB VSS rd_invb lnd=0.5
XDS2 GS1 GSD VDDB VSS rd_invb lnd=0.5

* --- VWL headers and decoupling ---
* hvt headers (off one leaks pA); 60 um each. With 40 um and 2.7 pF the WWL rise drooped
* VWL by 24.5 mV at tt (tb_dly, first cut), over the 20 mV target.
XHB VWL GB VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XHS VWL GS VDDS VDDB sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* decoupling: nfet_01v8 gate on VWL, channel on VSS, 12 x (10 x 4 um) = 480 um2, about 4 pF:
* a WWL rise takes about 0.1 pC, 25 mV of 4 pF before the header refills it.
XDC VSS VWL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends sram_rowdec
