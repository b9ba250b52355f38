* sram_rowdec: row decoder and boosted word-line drivers

* Devices, per um at ss_cold (on, 0.9 V) and ff_hot (off, 1.1 V 70 C): pfet_01v8 L 0.15
* 3.9 uA on, 5.2 nA off; at L 0.18 1.4 uA and 0.19 nA, so VDD-domain pfets that are off in
* idle are L 0.18 unless a speed path needs L 0.15 (said at the device). pfet_01v8_hvt 12
* uA at |Vgs| 1.2 V, 0.007 nA off: every VWL- and VDDB-domain pfet that is off in idle.
* nfet_01v8_lvt 47 uA on, 0.08 nA off: every nfet on a speed path. Junctions ad/as = W x
* 0.29 um, pd/ps = 2 W + 0.58 um.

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

* VDD-domain NAND2 (predecode and row select). The old row's SELB must rise before the next
* access's enable: after the address latches open, that is PB rise, P fall, SELB rise, each
* through one pull-up when a single address bit changes. With 0.84 um at L 0.18 (1.2 uA at
* ss_cold) it took 11.7 ns from A1 and two rows read at once at ss_cold (array bench); at
* 1.26 um, L 0.15 it takes 5.0 ns (block run). Idle cost: the 3 gates whose output is low
* leak through 2 pull-ups each, about 40 nA at ff_hot.
.subckt rd_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA Y A M   VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB M B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rd_nand2

* VDDB-domain inverter for the header control and the clamp (static; hvt pull-ups,
* off leakage a few pA).
.subckt rd_invb A Y VDDB VSS wp=0.42 lp=0.15 wn=0.42 lnd=0.15
XP Y A VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w={wn} l={lnd} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rd_invb
* Header gate driver, NAND3 on VSUP with its pfets in WELL. 2 um hvt pull-ups: each NAND
* drives a header gate (about 40 fF) in a few ns. C is the clamp's enable, which switches
* only at power-up, so its pull-up is minimum; the three-high stack is 3 um.
.subckt rd_nand3b A B C Y VSUP WELL VSS
XPA Y A VSUP WELL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B VSUP WELL sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC Y C VSUP WELL sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Y A M1  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rd_nand3b

* ---------------------------------------------------------------------------------------
* One word line: select, level shifter, driver. wpd, wnd: driver sizes.
* Rise: ENI up -> N up through MPS -> X down (MN1) -> WL up (MPD).
* Fall: ENB up -> Y down (MN2B) -> X up (MP1 + MP1S) -> WL down (MND); N down (MNS2).
.subckt rd_line SELB ENI ENB CLAMP CLAMPV WL VDD VWL VSS wpd=3 wnd=1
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
XMP1S XS N VWL VWL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  X Y XS VWL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Y side: minimum hvt MP2 (off in idle: pA), so MN2A/MN2B (lvt 0.84) pull Y down at once.
XMP2  Y X VWL VWL sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2A Y SELB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2B Y ENB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Clamps (R7): CLAMP (0/VSUP) holds WL low while VDD is absent, CLAMPV (0/VDD) while VWL is.
* On WL itself, since VWL is grounded then and the driver cannot hold the line.
XMC   WL CLAMP  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCV  WL CLAMPV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Driver on VWL: hvt pull-up (off in idle, 0.007 nA/um at ff_hot; standard pfet would leak
* 5 nA/um, 0.5 uA over 34 lines), lvt pull-down (on in idle).
XMPD  WL X VWL VWL sky130_fd_pr__pfet_01v8_hvt w={wpd} l=0.15 ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
XMND  WL X VSS VSS  sky130_fd_pr__nfet_01v8_lvt w={wnd} l=0.15 ad={wnd*0.29} as={wnd*0.29} pd={2*wnd+0.58} ps={2*wnd+0.58}
.ends rd_line

* ---------------------------------------------------------------------------------------
.subckt sram_rowdec A1 A2 A3 A4 RDEN WREN SCREEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLR WWLR VDD VDDP HB VDDB VDDS VSS cdec=0
* Supplies: VDDP, the periphery's (switched off in sleep), feeds the predecode, the enable
* buffers and the select side of each line; VDD, always on, feeds the VWL-low detector and
* the clamps' control; VDDB and VDDS the word lines through the rail switches. HB (from
* sram_sleep) is 0 from sleep entry until the power-up reset has released after wake-up:
* it clamps every word line and opens both rail switches, as while VDD is absent (R7).

* --- address complements and predecode (static during an access) ---
* After an idle edge the next address has only the set-up time to reach SELB, and the
* replica word line rises whether the row is decoded or not. With 0.84 um pull-ups at L 0.18
* here and 4 um on P, a read right after an idle edge at sf_cold raised its word line 7.3 ns
* after CLK, after the strobe: A2B rose late and P1 followed 8.9 ns after the latches. At
* 1.68 um, L 0.15 SELB falls 1.1 ns before RENI rises, and with 6 um on P 2.1 ns.
XIA1 A1 A1B VDDP VSS rd_inv wp=1.68 lp=0.15
XIA2 A2 A2B VDDP VSS rd_inv wp=1.68 lp=0.15
XIA3 A3 A3B VDDP VSS rd_inv wp=1.68 lp=0.15
XIA4 A4 A4B VDDP VSS rd_inv wp=1.68 lp=0.15
* P0..P3 = A2A1 = 00, 01, 10, 11; Q0..Q3 = A4A3 likewise. Each drives 4 row NAND2 inputs
* and the decoder-long wire: a 6 um standard pull-up at L 0.15 (23 uA at ss_cold, 31 nA off
* at ff_hot). With 1.26 um at L 0.18 and the wire, a new row took over 10 ns at ss_cold, so
* back-to-back writes to new rows raised WWL 8 ns after the replica WWLR and the write
* pulse was cut short.
* The inverters pull P down through a 1 um lvt nfet: the old row's P falls in 1.5 ns
* (block run, ss_cold; 3.7 ns with 0.42 um).
XPN0 A2B A1B PB0 VDDP VSS rd_nand2
XPN1 A2B A1  PB1 VDDP VSS rd_nand2
XPN2 A2  A1B PB2 VDDP VSS rd_nand2
XPN3 A2  A1  PB3 VDDP VSS rd_nand2
XQN0 A4B A3B QB0 VDDP VSS rd_nand2
XQN1 A4B A3  QB1 VDDP VSS rd_nand2
XQN2 A4  A3B QB2 VDDP VSS rd_nand2
XQN3 A4  A3  QB3 VDDP VSS rd_nand2
XPI0 PB0 P0 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XPI1 PB1 P1 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XPI2 PB2 P2 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XPI3 PB3 P3 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XQI0 QB0 Q0 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XQI1 QB1 Q1 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XQI2 QB2 Q2 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
XQI3 QB3 Q3 VDDP VSS rd_inv wp=6 lp=0.15 wn=1
* row r = 4 A4A3 + A2A1: SELB[r] = NAND(P[r mod 4], Q[r div 4])
XSEL0 P0 Q0 SELB0 VDDP VSS rd_nand2
XSEL1 P1 Q0 SELB1 VDDP VSS rd_nand2
XSEL2 P2 Q0 SELB2 VDDP VSS rd_nand2
XSEL3 P3 Q0 SELB3 VDDP VSS rd_nand2
XSEL4 P0 Q1 SELB4 VDDP VSS rd_nand2
XSEL5 P1 Q1 SELB5 VDDP VSS rd_nand2
XSEL6 P2 Q1 SELB6 VDDP VSS rd_nand2
XSEL7 P3 Q1 SELB7 VDDP VSS rd_nand2
XSEL8 P0 Q2 SELB8 VDDP VSS rd_nand2
XSEL9 P1 Q2 SELB9 VDDP VSS rd_nand2
XSEL10 P2 Q2 SELB10 VDDP VSS rd_nand2
XSEL11 P3 Q2 SELB11 VDDP VSS rd_nand2
XSEL12 P0 Q3 SELB12 VDDP VSS rd_nand2
XSEL13 P1 Q3 SELB13 VDDP VSS rd_nand2
XSEL14 P2 Q3 SELB14 VDDP VSS rd_nand2
XSEL15 P3 Q3 SELB15 VDDP VSS rd_nand2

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
XRB RDEN RENB VDDP VSS rd_invl wp=6 lp=0.35 wn=3
XRI RENB RENI VDDP VSS rd_invl wp=12 lp=0.5 wn=2
XWB WREN WENB VDDP VSS rd_inv wp=12 lp=0.15 wn=3
XWI WENB WENI VDDP VSS rd_invl wp=12 lp=0.5 wn=2

* --- word lines (read drivers for 16 RWL gates + 15 fF, write drivers for 16 WWL gates + 15 fF) ---
XR0 SELB0 RENI RENB CLAMP CLAMPV RWL0 VDDP VWL VSS rd_line wpd=3 wnd=1
XR1 SELB1 RENI RENB CLAMP CLAMPV RWL1 VDDP VWL VSS rd_line wpd=3 wnd=1
XR2 SELB2 RENI RENB CLAMP CLAMPV RWL2 VDDP VWL VSS rd_line wpd=3 wnd=1
XR3 SELB3 RENI RENB CLAMP CLAMPV RWL3 VDDP VWL VSS rd_line wpd=3 wnd=1
XR4 SELB4 RENI RENB CLAMP CLAMPV RWL4 VDDP VWL VSS rd_line wpd=3 wnd=1
XR5 SELB5 RENI RENB CLAMP CLAMPV RWL5 VDDP VWL VSS rd_line wpd=3 wnd=1
XR6 SELB6 RENI RENB CLAMP CLAMPV RWL6 VDDP VWL VSS rd_line wpd=3 wnd=1
XR7 SELB7 RENI RENB CLAMP CLAMPV RWL7 VDDP VWL VSS rd_line wpd=3 wnd=1
XR8 SELB8 RENI RENB CLAMP CLAMPV RWL8 VDDP VWL VSS rd_line wpd=3 wnd=1
XR9 SELB9 RENI RENB CLAMP CLAMPV RWL9 VDDP VWL VSS rd_line wpd=3 wnd=1
XR10 SELB10 RENI RENB CLAMP CLAMPV RWL10 VDDP VWL VSS rd_line wpd=3 wnd=1
XR11 SELB11 RENI RENB CLAMP CLAMPV RWL11 VDDP VWL VSS rd_line wpd=3 wnd=1
XR12 SELB12 RENI RENB CLAMP CLAMPV RWL12 VDDP VWL VSS rd_line wpd=3 wnd=1
XR13 SELB13 RENI RENB CLAMP CLAMPV RWL13 VDDP VWL VSS rd_line wpd=3 wnd=1
XR14 SELB14 RENI RENB CLAMP CLAMPV RWL14 VDDP VWL VSS rd_line wpd=3 wnd=1
XR15 SELB15 RENI RENB CLAMP CLAMPV RWL15 VDDP VWL VSS rd_line wpd=3 wnd=1
* replica read line: SELB tied low (always selected), otherwise identical to XR0..XR15
XRR VSS RENI RENB CLAMP CLAMPV RWLR VDDP VWL VSS rd_line wpd=3 wnd=1
* Native clamps on the read word lines (R7), gate at VSS, on before any supply is: while VDD
* ramps first, the bitlines follow it and couple the floating read lines up through their 16
* read stacks (0.170 V at ss_cold with the lvt clamps of rd_line alone). 2/0.7: the lines stay
* near 0.02 V at ss_cold, and a selected line loses 0.9 (ss_cold) to 8.6 uA (ff_hot) to it,
* against 25 to 40 uA for a 0.5 um native. Not on the write lines: their level sets WM1, and
* the native's spread under mismatch took 14 mV off its mean - 3 sigma at ss_cold
* (doc/failures.md 24, attempt 3).
XNR0 RWL0 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1 RWL1 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2 RWL2 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR3 RWL3 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR4 RWL4 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR5 RWL5 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR6 RWL6 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR7 RWL7 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR8 RWL8 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR9 RWL9 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR10 RWL10 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR11 RWL11 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR12 RWL12 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR13 RWL13 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR14 RWL14 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR15 RWL15 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRR RWLR VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW0 SELB0 WENI WENB CLAMP CLAMPV WWL0 VDDP VWL VSS rd_line wpd=6 wnd=2
XW1 SELB1 WENI WENB CLAMP CLAMPV WWL1 VDDP VWL VSS rd_line wpd=6 wnd=2
XW2 SELB2 WENI WENB CLAMP CLAMPV WWL2 VDDP VWL VSS rd_line wpd=6 wnd=2
XW3 SELB3 WENI WENB CLAMP CLAMPV WWL3 VDDP VWL VSS rd_line wpd=6 wnd=2
XW4 SELB4 WENI WENB CLAMP CLAMPV WWL4 VDDP VWL VSS rd_line wpd=6 wnd=2
XW5 SELB5 WENI WENB CLAMP CLAMPV WWL5 VDDP VWL VSS rd_line wpd=6 wnd=2
XW6 SELB6 WENI WENB CLAMP CLAMPV WWL6 VDDP VWL VSS rd_line wpd=6 wnd=2
XW7 SELB7 WENI WENB CLAMP CLAMPV WWL7 VDDP VWL VSS rd_line wpd=6 wnd=2
XW8 SELB8 WENI WENB CLAMP CLAMPV WWL8 VDDP VWL VSS rd_line wpd=6 wnd=2
XW9 SELB9 WENI WENB CLAMP CLAMPV WWL9 VDDP VWL VSS rd_line wpd=6 wnd=2
XW10 SELB10 WENI WENB CLAMP CLAMPV WWL10 VDDP VWL VSS rd_line wpd=6 wnd=2
XW11 SELB11 WENI WENB CLAMP CLAMPV WWL11 VDDP VWL VSS rd_line wpd=6 wnd=2
XW12 SELB12 WENI WENB CLAMP CLAMPV WWL12 VDDP VWL VSS rd_line wpd=6 wnd=2
XW13 SELB13 WENI WENB CLAMP CLAMPV WWL13 VDDP VWL VSS rd_line wpd=6 wnd=2
XW14 SELB14 WENI WENB CLAMP CLAMPV WWL14 VDDP VWL VSS rd_line wpd=6 wnd=2
XW15 SELB15 WENI WENB CLAMP CLAMPV WWL15 VDDP VWL VSS rd_line wpd=6 wnd=2
* replica write line
XWR VSS WENI WENB CLAMP CLAMPV WWLR VDDP VWL VSS rd_line wpd=6 wnd=2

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

* --- well and supply of the VDDS header's control (R9) ---
* VWELL, the higher of VDDB and VDDS, carries only wells, so the cross-coupled pair sets it.
* MW1: lvt, 24 um: while VDDB ramps first it is below threshold and the well charges partly
* through VDDB's p+ junction; at 4 um that junction reached 0.305 V of forward bias at
* ss_cold (ramp bench, R9), at 12 um 0.256 V, and 0.331 V at 12 um once CW loaded the well.
XMW1 VWELL VDDS VDDB VWELL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* MW2: standard pfet, so that it is off in normal mode, where its gate and VWELL are both
* VDDB: as lvt it leaked 0.144 uA from VWELL into VDDS at ff_hot, which VDDS had to sink
* (doc/failures.md 42). Its threshold (0.77 V at ss_cold) leaves the well behind a VDDS
* that ramps first, so CW couples the well up with VDDS. CW at 6 x 6 um rather than 10 x 10: the larger cap loads the well while VDDB ramps
* first (doc/failures.md 43).
XMW2 VWELL VDDB VDDS VWELL sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCW  VDDS VWELL sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* VSUP feeds the clamp and the GS driver: VDDB through MW3 once VDDB is up (GW low), else VDDS
* through MW4, so the VDDS header stays off and the clamp works before VDDB arrives. VSUP can
* sit up to a threshold below VDDS while VDDB passes it; that only leaves the header's gate a
* little low for a moment, and no VDDS diffusion sits in a well on VSUP.
XMQ1 GW   VDDB VDDS VWELL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2 GW   VDDB VSS  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3 VSUP GW   VDDB VWELL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW4 VSUP VDDB VDDS VWELL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- VDD-absent detector (R7), on VSUP ---
* Its gates are HB, which follows VDD while awake and is 0 in sleep and until the reset
* has released, so DET also reports the periphery absent.
* MDP: hvt, L = 1: with VDD present its |Vgs| is only 0.3 V (a few pA at ff_hot). No pull-up
* that leaks so little can follow a 100 ns ramp, so CD couples DET up with VSUP and MDP only
* holds it there; in sleep HB = 0 turns it on (|Vgs| = VSUP). MDN: standard nfet, which
* sets the trip: DET falls once HB is above about 0.6 V.
XMDP DET HB VSUP VSUP sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN DET HB VSS  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD  VSUP DET sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* CLAMPB low turns both headers off; CLAMP drives 34 line clamps, MSK and MVG (about 30 fF).
XDI1 DET    CLAMPB VSUP VSS rd_invb
XDI2 CLAMPB CLAMP  VSUP VSS rd_invb wp=1 wn=0.42

* ground VWL while the clamp holds, so no line or its well ramps before VDD is present
XMVG VWL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- VWL-low detector, on VDD ---
* CLAMPV follows VDD until VWL passes about 0.6 V, and holds every word line low meanwhile:
* with VDD present and VDDB still ramping, the drivers have no rail to hold them with. CV
* couples CLAMPV up with a VDD ramp, which MVP alone cannot follow below 0.5 V. MVP is off by
* 0.2 V or more whenever VWL is up. MVH and MVS make it NAND(VWL, HB): HB = 0 raises CLAMPV
* at sleep entry, before the rail switches open and VDDP falls, and holds it until the
* reset has released after wake-up. MVS 1 um, so that CLAMPV still falls through MVN.
XMVP CLAMPV VWL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVH CLAMPV HB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN CLAMPV VWL MVS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVS MVS HB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCV  VDD CLAMPV sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* --- SCREEN level shift and break-before-make header control, on VDDB ---
XSCI SCREEN SCRB VDDP VSS rd_inv
* shifter: SCREEN = 1 -> XSH = 0, YSH = VDDB. Loads hvt minimum, pulls lvt 0.84.
XMSA XSH SCREEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSB YSH SCRB   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSC XSH YSH VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD YSH XSH VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp: YSH low -> normal mode once the clamp lets go (R7).
XMSK YSH CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GB = NAND(XSH, GSD, CLAMPB), GS = NAND(YSH, GBD, CLAMPB); GBD, GSD are GB, GS through two
* inverters, so a header turns on only after the other one's gate has passed the inverter's
* trip and the delay (break-before-make). Inverters L = 0.5 for delay.
XNGB XSH GSD CLAMPB GB VDDB VDDB  VSS rd_nand3b
XNGS YSH GBD CLAMPB GS VSUP VSUP VSS rd_nand3b
XDB1 GB  GB1 VDDB VSS rd_invb lnd=0.5
XDB2 GB1 GBD VDDB VSS rd_invb lnd=0.5
XDS1 GS  GS1 VDDB VSS rd_invb lnd=0.5
XDS2 GS1 GSD VDDB VSS rd_invb lnd=0.5

* --- VWL headers and decoupling ---
* hvt headers (off one leaks pA); 60 um each. With 40 um and 2.7 pF the WWL rise drooped
* VWL by 24.5 mV at tt (tb_dly, first cut), over the 20 mV target.
XHB VWL GB VDDB VDDB  sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XHS VWL GS VDDS VWELL sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* decoupling: nfet_01v8 gate on VWL, channel on VSS, 12 x (10 x 4 um) = 480 um2, about 4 pF:
* a WWL rise takes about 0.1 pC, 25 mV of 4 pF before the header refills it.
XDC VSS VWL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends sram_rowdec
