MagazineSRAM model: control path, word lines, replica strobe and output stage of one read and one write
.include $ROOT/benches/pins.sp
.include $ROOT/macro/sram_macro.sp

* Every block of the macro but the array, wired and loaded as in sram_macro: the array's
* row 15 (16 cells) and the rest of columns 0 and 2 (15 cells each) stand for it, with the
* drawn lines' wiring. Pins through their drivers (benches/pins.sp) from their own supply,
* the cells on VDDC, so that the periphery's current is VDD, VDDB and VDDS alone.
* Word 30 (A0 = 0, row 15) holds 0xAA; edge 1 reads it, edge 2 writes 0xA9 (bit 0 from 0 to
* 1, bit 1 from 1 to 0). The access state, the SCREEN flip-flop and the output latches start
* from .ic values (no access running, normal mode, Q = not 0xAA), so that no idle edge is
* needed. Q0 and Q2 fall, Q1 and Q3 rise; Q0 and Q1 into 10 fF, Q2 and Q3 into 20 fF.
* A second transient (idle = 1) keeps EN at 0 with the standby bench's clock (10 MHz, 2 ns
* high, WE at 1) for the periphery's idle current.
.param tc = {vdd < 0.95 ? 25n : 16n}
.param t1 = 2n
.param t2 = {t1 + tc}
.param tend = {t2 + (vdd < 0.95 ? 70n : 35n)}
.param idle = 0
.param thigh = 1.5n
.param tr = 0.1n

VDD  vdd  0 {vdd}
VDDC vddc 0 {vdd}
VDDP vddp 0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed
* the deck's own edge times, written out with the waveforms
VT1 nt1 0 {t1}
VT2 nt2 0 {t2}

* pins: WE rises 1 ns after CLK falls, for the write; EN falls after it, so that the later
* edges are idle and the write's return to rest is seen
VCLK clki 0 pulse(0 {vdd} {idle > 0.5 ? 10n : t1} {tr} {tr} {idle > 0.5 ? 2n : thigh}
+ {idle > 0.5 ? 100n : tc})
VWE  wei  0 pwl(0 {idle*vdd} {t1+thigh+1n} {idle*vdd} {t1+thigh+1.1n} {vdd})
VEN  eni  0 pwl(0 {(1-idle)*vdd} {t2+thigh+1n} {(1-idle)*vdd} {t2+thigh+1.1n} 0)
VHI  hii  0 {vdd}
VLO  loi  0 0
XPCK clki clk vddp 0 pin_drv
XPEN eni en vddp 0 pin_drv
XPWE wei we vddp 0 pin_drv
XPA0 loi a0 vddp 0 pin_drv
XPA1 hii a1 vddp 0 pin_drv
XPA2 hii a2 vddp 0 pin_drv
XPA3 hii a3 vddp 0 pin_drv
XPA4 hii a4 vddp 0 pin_drv
XPD0 hii d0 vddp 0 pin_drv
XPD1 loi d1 vddp 0 pin_drv
XPD2 loi d2 vddp 0 pin_drv
XPD3 hii d3 vddp 0 pin_drv
XPD4 loi d4 vddp 0 pin_drv
XPD5 hii d5 vddp 0 pin_drv
XPD6 loi d6 vddp 0 pin_drv
XPD7 hii d7 vddp 0 pin_drv
XPSC loi scr vddp 0 pin_drv

* ---- the periphery, connected as in sram_macro ----
* awake: VDDP is VDD itself (no header), HB at VDD and SLP at 0
Xctrl clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr
+ rdone wdone g1low rloff wloff wdog
+ al0 al1 al2 al3 al4 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ pchb rden wren gen strobe scrl act rst rstb vdd 0 sram_ctrl
Xpor vdd rst rstb 0 sram_por
Xrow al1 al2 al3 al4 rden wren scrl
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr wwlr vdd vdd vdd vddb vdds 0 sram_rowdec cdec={c_dec}
Xcol al0 gen wloff
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13 g1_14 g1_15
+ wen0 wen1 wen2 wen3 wen4 wen5 wen6 wen7 wen8 wen9 wen10 wen11 wen12 wen13 wen14 wen15
+ g1r vdd vdd 0 0 sram_colctrl cpre={c_per}
Xwbl dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ wen0 wen1 wen2 wen3 wen4 wen5 wen6 wen7 wen8 wen9 wen10 wen11 wen12 wen13 wen14 wen15
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13 g1_14 g1_15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ gen vdd 0 sram_wbldrv
Xrd rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pchb al0 strobe q0 q1 q2 q3 q4 q5 q6 q7 vdd vdd 0 0 sram_readpath cper={c_per}
Xtim rwlr wwlr g1r pchb gen act rdone wdone g1low rloff wloff wdog vdd 0 sram_timing
+ crbl={c_col}
.ic v(xctrl.act0)=0 v(xctrl.actr)={vdd} v(xctrl.scrl)=0 v(xctrl.xsc.xs.s)=0

* ---- the array's stand-in: row 15, and columns 0 and 2 ----
* The cell and .ic lines were written out by this Python, kept here as their generator:
*   for c in range(16):
*     print(f"XA{c} wwl15 rwl15 g1_{c} wbl{c} rbl{c} vddc 0 sram_bitcell")
*   for c in (0, 2):
*     for r in range(15):
*       print(f"XK{c}_{r} 0 0 g1_{c} wbl{c} rbl{c} vddc 0 sram_bitcell")
*   ic = []
*   for c in range(16):
*     q = 1 if c % 2 else (0xAA >> (c // 2)) & 1
*     ic.append(f"v(xa{c}.q)={{{q}*vdd}} v(xa{c}.qb)={{{1-q}*vdd}}")
*   for i in range(0, 16, 4):
*     print(".ic " + " ".join(ic[i:i+4]))
*   for c in (0, 2):
*     ic = [f"v(xk{c}_{r}.q)={{vdd}} v(xk{c}_{r}.qb)=0" for r in range(15)]
*     for i in range(0, 15, 5):
*       print(".ic " + " ".join(ic[i:i+5]))
XA0 wwl15 rwl15 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XA1 wwl15 rwl15 g1_1 wbl1 rbl1 vddc 0 sram_bitcell
XA2 wwl15 rwl15 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XA3 wwl15 rwl15 g1_3 wbl3 rbl3 vddc 0 sram_bitcell
XA4 wwl15 rwl15 g1_4 wbl4 rbl4 vddc 0 sram_bitcell
XA5 wwl15 rwl15 g1_5 wbl5 rbl5 vddc 0 sram_bitcell
XA6 wwl15 rwl15 g1_6 wbl6 rbl6 vddc 0 sram_bitcell
XA7 wwl15 rwl15 g1_7 wbl7 rbl7 vddc 0 sram_bitcell
XA8 wwl15 rwl15 g1_8 wbl8 rbl8 vddc 0 sram_bitcell
XA9 wwl15 rwl15 g1_9 wbl9 rbl9 vddc 0 sram_bitcell
XA10 wwl15 rwl15 g1_10 wbl10 rbl10 vddc 0 sram_bitcell
XA11 wwl15 rwl15 g1_11 wbl11 rbl11 vddc 0 sram_bitcell
XA12 wwl15 rwl15 g1_12 wbl12 rbl12 vddc 0 sram_bitcell
XA13 wwl15 rwl15 g1_13 wbl13 rbl13 vddc 0 sram_bitcell
XA14 wwl15 rwl15 g1_14 wbl14 rbl14 vddc 0 sram_bitcell
XA15 wwl15 rwl15 g1_15 wbl15 rbl15 vddc 0 sram_bitcell
XK0_0 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_1 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_2 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_3 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_4 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_5 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_6 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_7 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_8 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_9 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_10 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_11 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_12 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_13 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK0_14 0 0 g1_0 wbl0 rbl0 vddc 0 sram_bitcell
XK2_0 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_1 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_2 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_3 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_4 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_5 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_6 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_7 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_8 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_9 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_10 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_11 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_12 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_13 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
XK2_14 0 0 g1_2 wbl2 rbl2 vddc 0 sram_bitcell
.ic v(xa0.q)={0*vdd} v(xa0.qb)={1*vdd} v(xa1.q)={1*vdd} v(xa1.qb)={0*vdd} v(xa2.q)={1*vdd} v(xa2.qb)={0*vdd} v(xa3.q)={1*vdd} v(xa3.qb)={0*vdd}
.ic v(xa4.q)={0*vdd} v(xa4.qb)={1*vdd} v(xa5.q)={1*vdd} v(xa5.qb)={0*vdd} v(xa6.q)={1*vdd} v(xa6.qb)={0*vdd} v(xa7.q)={1*vdd} v(xa7.qb)={0*vdd}
.ic v(xa8.q)={0*vdd} v(xa8.qb)={1*vdd} v(xa9.q)={1*vdd} v(xa9.qb)={0*vdd} v(xa10.q)={1*vdd} v(xa10.qb)={0*vdd} v(xa11.q)={1*vdd} v(xa11.qb)={0*vdd}
.ic v(xa12.q)={0*vdd} v(xa12.qb)={1*vdd} v(xa13.q)={1*vdd} v(xa13.qb)={0*vdd} v(xa14.q)={1*vdd} v(xa14.qb)={0*vdd} v(xa15.q)={1*vdd} v(xa15.qb)={0*vdd}
.ic v(xk0_0.q)={vdd} v(xk0_0.qb)=0 v(xk0_1.q)={vdd} v(xk0_1.qb)=0 v(xk0_2.q)={vdd} v(xk0_2.qb)=0 v(xk0_3.q)={vdd} v(xk0_3.qb)=0 v(xk0_4.q)={vdd} v(xk0_4.qb)=0
.ic v(xk0_5.q)={vdd} v(xk0_5.qb)=0 v(xk0_6.q)={vdd} v(xk0_6.qb)=0 v(xk0_7.q)={vdd} v(xk0_7.qb)=0 v(xk0_8.q)={vdd} v(xk0_8.qb)=0 v(xk0_9.q)={vdd} v(xk0_9.qb)=0
.ic v(xk0_10.q)={vdd} v(xk0_10.qb)=0 v(xk0_11.q)={vdd} v(xk0_11.qb)=0 v(xk0_12.q)={vdd} v(xk0_12.qb)=0 v(xk0_13.q)={vdd} v(xk0_13.qb)=0 v(xk0_14.q)={vdd} v(xk0_14.qb)=0
.ic v(xk2_0.q)={vdd} v(xk2_0.qb)=0 v(xk2_1.q)={vdd} v(xk2_1.qb)=0 v(xk2_2.q)={vdd} v(xk2_2.qb)=0 v(xk2_3.q)={vdd} v(xk2_3.qb)=0 v(xk2_4.q)={vdd} v(xk2_4.qb)=0
.ic v(xk2_5.q)={vdd} v(xk2_5.qb)=0 v(xk2_6.q)={vdd} v(xk2_6.qb)=0 v(xk2_7.q)={vdd} v(xk2_7.qb)=0 v(xk2_8.q)={vdd} v(xk2_8.qb)=0 v(xk2_9.q)={vdd} v(xk2_9.qb)=0
.ic v(xk2_10.q)={vdd} v(xk2_10.qb)=0 v(xk2_11.q)={vdd} v(xk2_11.qb)=0 v(xk2_12.q)={vdd} v(xk2_12.qb)=0 v(xk2_13.q)={vdd} v(xk2_13.qb)=0 v(xk2_14.q)={vdd} v(xk2_14.qb)=0

* output latches: Q = not 0xAA before the read (Q = not LN, LP = not LN)
.ic v(xrd.ln0)=0 v(xrd.lp0)={vdd} v(xrd.ln1)={vdd} v(xrd.lp1)=0
.ic v(xrd.ln2)=0 v(xrd.lp2)={vdd} v(xrd.ln3)={vdd} v(xrd.lp3)=0
.ic v(xrd.ln4)=0 v(xrd.lp4)={vdd} v(xrd.ln5)={vdd} v(xrd.lp5)=0
.ic v(xrd.ln6)=0 v(xrd.lp6)={vdd} v(xrd.ln7)={vdd} v(xrd.lp7)=0

* ---- loads ----
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f
* the drawn lines of row 15 and of every column, with their stubs
CWWL15 wwl15 0 {c_wwl_x + c_stub_row}
CRWL15 rwl15 0 {c_rwl_x + c_stub_row}
CG1_0 g1_0 0 {c_g1_x + c_stub_col}
CWBL0 wbl0 0 {12.3f + c_stub_col}
CRBL0 rbl0 0 {c_col}
CG1_1 g1_1 0 {c_g1_x + c_stub_col}
CWBL1 wbl1 0 {12.3f + c_stub_col}
CRBL1 rbl1 0 {c_col}
CG1_2 g1_2 0 {c_g1_x + c_stub_col}
CWBL2 wbl2 0 {12.3f + c_stub_col}
CRBL2 rbl2 0 {c_col}
CG1_3 g1_3 0 {c_g1_x + c_stub_col}
CWBL3 wbl3 0 {12.3f + c_stub_col}
CRBL3 rbl3 0 {c_col}
CG1_4 g1_4 0 {c_g1_x + c_stub_col}
CWBL4 wbl4 0 {12.3f + c_stub_col}
CRBL4 rbl4 0 {c_col}
CG1_5 g1_5 0 {c_g1_x + c_stub_col}
CWBL5 wbl5 0 {12.3f + c_stub_col}
CRBL5 rbl5 0 {c_col}
CG1_6 g1_6 0 {c_g1_x + c_stub_col}
CWBL6 wbl6 0 {12.3f + c_stub_col}
CRBL6 rbl6 0 {c_col}
CG1_7 g1_7 0 {c_g1_x + c_stub_col}
CWBL7 wbl7 0 {12.3f + c_stub_col}
CRBL7 rbl7 0 {c_col}
CG1_8 g1_8 0 {c_g1_x + c_stub_col}
CWBL8 wbl8 0 {12.3f + c_stub_col}
CRBL8 rbl8 0 {c_col}
CG1_9 g1_9 0 {c_g1_x + c_stub_col}
CWBL9 wbl9 0 {12.3f + c_stub_col}
CRBL9 rbl9 0 {c_col}
CG1_10 g1_10 0 {c_g1_x + c_stub_col}
CWBL10 wbl10 0 {12.3f + c_stub_col}
CRBL10 rbl10 0 {c_col}
CG1_11 g1_11 0 {c_g1_x + c_stub_col}
CWBL11 wbl11 0 {12.3f + c_stub_col}
CRBL11 rbl11 0 {c_col}
CG1_12 g1_12 0 {c_g1_x + c_stub_col}
CWBL12 wbl12 0 {12.3f + c_stub_col}
CRBL12 rbl12 0 {c_col}
CG1_13 g1_13 0 {c_g1_x + c_stub_col}
CWBL13 wbl13 0 {12.3f + c_stub_col}
CRBL13 rbl13 0 {c_col}
CG1_14 g1_14 0 {c_g1_x + c_stub_col}
CWBL14 wbl14 0 {12.3f + c_stub_col}
CRBL14 rbl14 0 {c_col}
CG1_15 g1_15 0 {c_g1_x + c_stub_col}
CWBL15 wbl15 0 {12.3f + c_stub_col}
CRBL15 rbl15 0 {c_col}
CWWL0 wwl0 0 {c_stub_row}
CRWL0 rwl0 0 {c_stub_row}
CWWL1 wwl1 0 {c_stub_row}
CRWL1 rwl1 0 {c_stub_row}
CWWL2 wwl2 0 {c_stub_row}
CRWL2 rwl2 0 {c_stub_row}
CWWL3 wwl3 0 {c_stub_row}
CRWL3 rwl3 0 {c_stub_row}
CWWL4 wwl4 0 {c_stub_row}
CRWL4 rwl4 0 {c_stub_row}
CWWL5 wwl5 0 {c_stub_row}
CRWL5 rwl5 0 {c_stub_row}
CWWL6 wwl6 0 {c_stub_row}
CRWL6 rwl6 0 {c_stub_row}
CWWL7 wwl7 0 {c_stub_row}
CRWL7 rwl7 0 {c_stub_row}
CWWL8 wwl8 0 {c_stub_row}
CRWL8 rwl8 0 {c_stub_row}
CWWL9 wwl9 0 {c_stub_row}
CRWL9 rwl9 0 {c_stub_row}
CWWL10 wwl10 0 {c_stub_row}
CRWL10 rwl10 0 {c_stub_row}
CWWL11 wwl11 0 {c_stub_row}
CRWL11 rwl11 0 {c_stub_row}
CWWL12 wwl12 0 {c_stub_row}
CRWL12 rwl12 0 {c_stub_row}
CWWL13 wwl13 0 {c_stub_row}
CRWL13 rwl13 0 {c_stub_row}
CWWL14 wwl14 0 {c_stub_row}
CRWL14 rwl14 0 {c_stub_row}
* replica lines and the periphery's lines, as in sram_macro
CWWLR wwlr 0 {c_wwl_x + c_stub_row}
CRWLR rwlr 0 {c_rwl_x + c_stub_row}
CG1R g1r 0 {c_g1_x + c_stub_col}
CPCHB pchb 0 {c_per}
CSTROBE strobe 0 {c_per}
CAL0 al0 0 {c_per}
CDL0 dl0 0 {c_ctl + c_per/2}
CDL1 dl1 0 {c_ctl + c_per/2}
CDL2 dl2 0 {c_ctl + c_per/2}
CDL3 dl3 0 {c_ctl + c_per/2}
CDL4 dl4 0 {c_ctl + c_per/2}
CDL5 dl5 0 {c_ctl + c_per/2}
CDL6 dl6 0 {c_ctl + c_per/2}
CDL7 dl7 0 {c_ctl + c_per/2}
CAL1 al1 0 {c_ctl}
CAL2 al2 0 {c_ctl}
CAL3 al3 0 {c_ctl}
CAL4 al4 0 {c_ctl}
CRDEN rden 0 {c_ctl}
CWREN wren 0 {c_ctl}
CGEN gen 0 {c_ctl}
CACT act 0 {c_ctl}
CRDONE rdone 0 {c_ctl}
CWDONE wdone 0 {c_ctl}
CG1LOW g1low 0 {c_ctl}
CRLOFF rloff 0 {c_ctl}
CWLOFF wloff 0 {c_ctl}
CWDOG wdog 0 {c_ctl}
CRST rst 0 {c_ctl}
CRSTB rstb 0 {c_ctl}

.tran 0.02n {tend} 0 0.1n

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddbi) v(clk) v(xctrl.act0) v(rden) v(rwl15) v(rdone) v(strobe)
save v(q0) v(q1) v(q2) v(q3) v(xrd.so0) v(xrd.m0) v(wwl15) v(xa0.q) v(xa2.q)
save i(vdd) i(vddb) i(vdds) v(nt1) v(nt2)
save v(wdone) v(pchb) v(xtim.rblr) v(rbl0) v(g1_0)
run
wrdata path.txt v(vdd) v(vddbi) v(clk) v(xctrl.act0) v(rden) v(rwl15) v(rdone) v(strobe) v(q0) v(q1) v(q2) v(q3) v(xrd.so0) v(xrd.m0) v(wwl15) v(xa0.q) v(xa2.q) i(vdd) i(vddb) i(vdds) v(nt1) v(nt2) v(wdone) v(pchb) v(xtim.rblr) v(rbl0) v(g1_0)
* idle macro: the standby bench's time step, three clock edges, from a transient, not .op
alterparam idle = 1
reset
tran 1n 310n
wrdata idle.txt i(vdd) i(vddb) i(vdds) v(xctrl.act0)
.endc
.end
