MagazineSRAM disturb: storage-node excursion of unselected cells during one 20 ns write
* The array with its real drivers: sram_rowdec, sram_colctrl and sram_wbldrv, with the wire
* loads of sram_macro's estimate (its .param lines, included below). Their inputs come from
* ideal sources as the sequencer gives them (sram_ctrl, sram_timing); the read bitlines are
* held at VDD (precharged) by one ideal source, so their wire loads are left out.
*
* The write: word 1 of row 5 (A[4:1] = 0101, A0 = 1: the odd columns), with data that flips
* every written cell: D = 0xFF over the checkerboard (row 5's odd cells hold 0), D = 0x00
* over its inverse. So every footer-cut cell sees WBL = VDD in one run and WBL = 0 in the
* other, and each selected column holds both values under both. Order of the macro
* (architecture, Timing, R2):
*   GEN rises at 5 ns: G1 of the odd columns falls and their WEN rises.
*   WREN rises at ts (the sequencer waits for G1LOW, the replica G1 sensed low): the row's
*     WWL rises; WLOFF (replica WWL sensed low) falls 1 ns later.
*   WREN falls tw later: WWL falls; WLOFF rises 3 ns after that.
*   GEN falls 1 ns after WLOFF: G1 and WEN of the odd columns return (W = GEN | ~WLOFF).
* ts starts at 8 ns and tw at 20.5 ns, which at tt put G1_1 below 10% of VDD 1.9 ns before
* WWL5 passes 10% of VDDB, and give a WWL5 pulse (above 50% of VDDB) of 20.3 ns. Where a run
* finds G1 low less than 1 ns before the word line rises (the slow corners, where G1 takes
* longer to fall), ts is moved later by the shortfall; where the pulse is under 20 ns, tw is
* lengthened by the shortfall plus 0.1 ns; the run is then repeated (at most twice). So the
* judged write keeps the macro's order and is never shorter than 20 ns (a longer write only
* adds to the footer-cut drift). wwl_ns prints the narrowest judged pulse.
*
* Stored patterns: the checkerboard (Q of the cell in row r, column c = (r + c) mod 2) and
* its inverse, so that every unselected cell is seen holding 0 and holding 1. The storage
* nodes are set by .ic: cells with r + c even take (qev, bev) for (Q, QB), odd ones (qov,
* bov); qe and qo are changed by alterparam between runs. The .ic lines were written out by
* this Python, kept here as their generator:
*   for r in range(16):
*     for h in (0, 1):
*       print('.ic ' + ' '.join('v(xarr.xc%d_%d.q)={q%sv} v(xarr.xc%d_%d.qb)={b%sv}'
*             % (r, c, 'eo'[(r+c)%2], r, c, 'eo'[(r+c)%2]) for c in range(8*h, 8*h+8)))
*
* Excursion of a cell: the largest move of Q, and of QB, from its value at 4 ns (before G1
* falls) to the end of the run (10 ns after G1 has risen), as a share of VDD. Cells:
*   half-selected: row 5, even columns (full feedback, WBL at VDD, WWL up);
*   footer-cut: odd columns, other rows (G1 low, WWL off, WBL at the written data);
*   idle: even columns, other rows (nothing moves; counted in the worst all the same).
* Prints excursion_pct (worst cell, both patterns), halfsel_pct, footcut_pct, idle_pct, the
* word-line width wwl_ns of the judged runs, and g1_lead_ns and g1_lag_ns: from G1_1 below
* 10% of VDD to WWL5 above 10% of VDDB, and from WWL5 below 10% to G1_1 above 10% (both must
* be positive for the macro's order to hold).

.include $ROOT/macro/sram_macro.sp

.param qe=0 qo=1 dw=1
.param qev={vdd*qe} bev={vdd*(1-qe)} qov={vdd*qo} bov={vdd*(1-qo)}
.param tw=20.5n ts=8n

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd+vboost}
VDDS vdds 0 {vdd+vscreen}
* address 0101 / 1; data: all eight bits dw (1 over the checkerboard, 0 over its inverse);
* SCREEN = 0; RDEN = 0 (no read)
VA0 a0 0 {vdd}
VA1 a1 0 {vdd}
VA2 a2 0 0
VA3 a3 0 {vdd}
VA4 a4 0 0
VD dat 0 {vdd*dw}
VSCR scr 0 0
VRDEN rden 0 0
VRBL rbl 0 {vdd}
VGEN  gen   0 pwl(0 0 5n 0 5.1n {vdd} {ts+tw+4n} {vdd} {ts+tw+4.1n} 0)
VWREN wren  0 pwl(0 0 {ts} 0 {ts+0.1n} {vdd} {ts+tw} {vdd} {ts+tw+0.1n} 0)
VWOFF wloff 0 pwl(0 {vdd} {ts+1n} {vdd} {ts+1.1n} 0 {ts+tw+3n} 0 {ts+tw+3.1n} {vdd})

Xrow a1 a2 a3 a4 rden wren scr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr wwlr vdd vddb vdds 0 sram_rowdec cdec={c_dec}
Xcol a0 gen wloff
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13 g1_14 g1_15
+ wen0 wen1 wen2 wen3 wen4 wen5 wen6 wen7 wen8 wen9 wen10 wen11 wen12 wen13 wen14 wen15
+ g1r vdd 0 sram_colctrl cpre={c_row}
Xwbl dat dat dat dat dat dat dat dat
+ wen0 wen1 wen2 wen3 wen4 wen5 wen6 wen7 wen8 wen9 wen10 wen11 wen12 wen13 wen14 wen15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ vdd 0 sram_wbldrv
Xarr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9 g1_10 g1_11 g1_12 g1_13 g1_14 g1_15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl
+ vdd 0 sram_array

* wire loads of sram_macro's estimate (an RBL's coupling to G1 is to a line held at VDD
* here, so it is counted to ground)
CWWL0 wwl0 0 {c_row}
CRWL0 rwl0 0 {c_row}
CG1_0 g1_0 0 {c_col}
CWBL0 wbl0 0 {c_col}
CWWL1 wwl1 0 {c_row}
CRWL1 rwl1 0 {c_row}
CG1_1 g1_1 0 {c_col}
CWBL1 wbl1 0 {c_col}
CWWL2 wwl2 0 {c_row}
CRWL2 rwl2 0 {c_row}
CG1_2 g1_2 0 {c_col}
CWBL2 wbl2 0 {c_col}
CWWL3 wwl3 0 {c_row}
CRWL3 rwl3 0 {c_row}
CG1_3 g1_3 0 {c_col}
CWBL3 wbl3 0 {c_col}
CWWL4 wwl4 0 {c_row}
CRWL4 rwl4 0 {c_row}
CG1_4 g1_4 0 {c_col}
CWBL4 wbl4 0 {c_col}
CWWL5 wwl5 0 {c_row}
CRWL5 rwl5 0 {c_row}
CG1_5 g1_5 0 {c_col}
CWBL5 wbl5 0 {c_col}
CWWL6 wwl6 0 {c_row}
CRWL6 rwl6 0 {c_row}
CG1_6 g1_6 0 {c_col}
CWBL6 wbl6 0 {c_col}
CWWL7 wwl7 0 {c_row}
CRWL7 rwl7 0 {c_row}
CG1_7 g1_7 0 {c_col}
CWBL7 wbl7 0 {c_col}
CWWL8 wwl8 0 {c_row}
CRWL8 rwl8 0 {c_row}
CG1_8 g1_8 0 {c_col}
CWBL8 wbl8 0 {c_col}
CWWL9 wwl9 0 {c_row}
CRWL9 rwl9 0 {c_row}
CG1_9 g1_9 0 {c_col}
CWBL9 wbl9 0 {c_col}
CWWL10 wwl10 0 {c_row}
CRWL10 rwl10 0 {c_row}
CG1_10 g1_10 0 {c_col}
CWBL10 wbl10 0 {c_col}
CWWL11 wwl11 0 {c_row}
CRWL11 rwl11 0 {c_row}
CG1_11 g1_11 0 {c_col}
CWBL11 wbl11 0 {c_col}
CWWL12 wwl12 0 {c_row}
CRWL12 rwl12 0 {c_row}
CG1_12 g1_12 0 {c_col}
CWBL12 wbl12 0 {c_col}
CWWL13 wwl13 0 {c_row}
CRWL13 rwl13 0 {c_row}
CG1_13 g1_13 0 {c_col}
CWBL13 wbl13 0 {c_col}
CWWL14 wwl14 0 {c_row}
CRWL14 rwl14 0 {c_row}
CG1_14 g1_14 0 {c_col}
CWBL14 wbl14 0 {c_col}
CWWL15 wwl15 0 {c_row}
CRWL15 rwl15 0 {c_row}
CG1_15 g1_15 0 {c_col}
CWBL15 wbl15 0 {c_col}
CWWLR wwlr 0 {c_row}
CRWLR rwlr 0 {c_row}
CG1R g1r 0 {c_col}

.ic v(xarr.xc0_0.q)={qev} v(xarr.xc0_0.qb)={bev} v(xarr.xc0_1.q)={qov} v(xarr.xc0_1.qb)={bov} v(xarr.xc0_2.q)={qev} v(xarr.xc0_2.qb)={bev} v(xarr.xc0_3.q)={qov} v(xarr.xc0_3.qb)={bov} v(xarr.xc0_4.q)={qev} v(xarr.xc0_4.qb)={bev} v(xarr.xc0_5.q)={qov} v(xarr.xc0_5.qb)={bov} v(xarr.xc0_6.q)={qev} v(xarr.xc0_6.qb)={bev} v(xarr.xc0_7.q)={qov} v(xarr.xc0_7.qb)={bov}
.ic v(xarr.xc0_8.q)={qev} v(xarr.xc0_8.qb)={bev} v(xarr.xc0_9.q)={qov} v(xarr.xc0_9.qb)={bov} v(xarr.xc0_10.q)={qev} v(xarr.xc0_10.qb)={bev} v(xarr.xc0_11.q)={qov} v(xarr.xc0_11.qb)={bov} v(xarr.xc0_12.q)={qev} v(xarr.xc0_12.qb)={bev} v(xarr.xc0_13.q)={qov} v(xarr.xc0_13.qb)={bov} v(xarr.xc0_14.q)={qev} v(xarr.xc0_14.qb)={bev} v(xarr.xc0_15.q)={qov} v(xarr.xc0_15.qb)={bov}
.ic v(xarr.xc1_0.q)={qov} v(xarr.xc1_0.qb)={bov} v(xarr.xc1_1.q)={qev} v(xarr.xc1_1.qb)={bev} v(xarr.xc1_2.q)={qov} v(xarr.xc1_2.qb)={bov} v(xarr.xc1_3.q)={qev} v(xarr.xc1_3.qb)={bev} v(xarr.xc1_4.q)={qov} v(xarr.xc1_4.qb)={bov} v(xarr.xc1_5.q)={qev} v(xarr.xc1_5.qb)={bev} v(xarr.xc1_6.q)={qov} v(xarr.xc1_6.qb)={bov} v(xarr.xc1_7.q)={qev} v(xarr.xc1_7.qb)={bev}
.ic v(xarr.xc1_8.q)={qov} v(xarr.xc1_8.qb)={bov} v(xarr.xc1_9.q)={qev} v(xarr.xc1_9.qb)={bev} v(xarr.xc1_10.q)={qov} v(xarr.xc1_10.qb)={bov} v(xarr.xc1_11.q)={qev} v(xarr.xc1_11.qb)={bev} v(xarr.xc1_12.q)={qov} v(xarr.xc1_12.qb)={bov} v(xarr.xc1_13.q)={qev} v(xarr.xc1_13.qb)={bev} v(xarr.xc1_14.q)={qov} v(xarr.xc1_14.qb)={bov} v(xarr.xc1_15.q)={qev} v(xarr.xc1_15.qb)={bev}
.ic v(xarr.xc2_0.q)={qev} v(xarr.xc2_0.qb)={bev} v(xarr.xc2_1.q)={qov} v(xarr.xc2_1.qb)={bov} v(xarr.xc2_2.q)={qev} v(xarr.xc2_2.qb)={bev} v(xarr.xc2_3.q)={qov} v(xarr.xc2_3.qb)={bov} v(xarr.xc2_4.q)={qev} v(xarr.xc2_4.qb)={bev} v(xarr.xc2_5.q)={qov} v(xarr.xc2_5.qb)={bov} v(xarr.xc2_6.q)={qev} v(xarr.xc2_6.qb)={bev} v(xarr.xc2_7.q)={qov} v(xarr.xc2_7.qb)={bov}
.ic v(xarr.xc2_8.q)={qev} v(xarr.xc2_8.qb)={bev} v(xarr.xc2_9.q)={qov} v(xarr.xc2_9.qb)={bov} v(xarr.xc2_10.q)={qev} v(xarr.xc2_10.qb)={bev} v(xarr.xc2_11.q)={qov} v(xarr.xc2_11.qb)={bov} v(xarr.xc2_12.q)={qev} v(xarr.xc2_12.qb)={bev} v(xarr.xc2_13.q)={qov} v(xarr.xc2_13.qb)={bov} v(xarr.xc2_14.q)={qev} v(xarr.xc2_14.qb)={bev} v(xarr.xc2_15.q)={qov} v(xarr.xc2_15.qb)={bov}
.ic v(xarr.xc3_0.q)={qov} v(xarr.xc3_0.qb)={bov} v(xarr.xc3_1.q)={qev} v(xarr.xc3_1.qb)={bev} v(xarr.xc3_2.q)={qov} v(xarr.xc3_2.qb)={bov} v(xarr.xc3_3.q)={qev} v(xarr.xc3_3.qb)={bev} v(xarr.xc3_4.q)={qov} v(xarr.xc3_4.qb)={bov} v(xarr.xc3_5.q)={qev} v(xarr.xc3_5.qb)={bev} v(xarr.xc3_6.q)={qov} v(xarr.xc3_6.qb)={bov} v(xarr.xc3_7.q)={qev} v(xarr.xc3_7.qb)={bev}
.ic v(xarr.xc3_8.q)={qov} v(xarr.xc3_8.qb)={bov} v(xarr.xc3_9.q)={qev} v(xarr.xc3_9.qb)={bev} v(xarr.xc3_10.q)={qov} v(xarr.xc3_10.qb)={bov} v(xarr.xc3_11.q)={qev} v(xarr.xc3_11.qb)={bev} v(xarr.xc3_12.q)={qov} v(xarr.xc3_12.qb)={bov} v(xarr.xc3_13.q)={qev} v(xarr.xc3_13.qb)={bev} v(xarr.xc3_14.q)={qov} v(xarr.xc3_14.qb)={bov} v(xarr.xc3_15.q)={qev} v(xarr.xc3_15.qb)={bev}
.ic v(xarr.xc4_0.q)={qev} v(xarr.xc4_0.qb)={bev} v(xarr.xc4_1.q)={qov} v(xarr.xc4_1.qb)={bov} v(xarr.xc4_2.q)={qev} v(xarr.xc4_2.qb)={bev} v(xarr.xc4_3.q)={qov} v(xarr.xc4_3.qb)={bov} v(xarr.xc4_4.q)={qev} v(xarr.xc4_4.qb)={bev} v(xarr.xc4_5.q)={qov} v(xarr.xc4_5.qb)={bov} v(xarr.xc4_6.q)={qev} v(xarr.xc4_6.qb)={bev} v(xarr.xc4_7.q)={qov} v(xarr.xc4_7.qb)={bov}
.ic v(xarr.xc4_8.q)={qev} v(xarr.xc4_8.qb)={bev} v(xarr.xc4_9.q)={qov} v(xarr.xc4_9.qb)={bov} v(xarr.xc4_10.q)={qev} v(xarr.xc4_10.qb)={bev} v(xarr.xc4_11.q)={qov} v(xarr.xc4_11.qb)={bov} v(xarr.xc4_12.q)={qev} v(xarr.xc4_12.qb)={bev} v(xarr.xc4_13.q)={qov} v(xarr.xc4_13.qb)={bov} v(xarr.xc4_14.q)={qev} v(xarr.xc4_14.qb)={bev} v(xarr.xc4_15.q)={qov} v(xarr.xc4_15.qb)={bov}
.ic v(xarr.xc5_0.q)={qov} v(xarr.xc5_0.qb)={bov} v(xarr.xc5_1.q)={qev} v(xarr.xc5_1.qb)={bev} v(xarr.xc5_2.q)={qov} v(xarr.xc5_2.qb)={bov} v(xarr.xc5_3.q)={qev} v(xarr.xc5_3.qb)={bev} v(xarr.xc5_4.q)={qov} v(xarr.xc5_4.qb)={bov} v(xarr.xc5_5.q)={qev} v(xarr.xc5_5.qb)={bev} v(xarr.xc5_6.q)={qov} v(xarr.xc5_6.qb)={bov} v(xarr.xc5_7.q)={qev} v(xarr.xc5_7.qb)={bev}
.ic v(xarr.xc5_8.q)={qov} v(xarr.xc5_8.qb)={bov} v(xarr.xc5_9.q)={qev} v(xarr.xc5_9.qb)={bev} v(xarr.xc5_10.q)={qov} v(xarr.xc5_10.qb)={bov} v(xarr.xc5_11.q)={qev} v(xarr.xc5_11.qb)={bev} v(xarr.xc5_12.q)={qov} v(xarr.xc5_12.qb)={bov} v(xarr.xc5_13.q)={qev} v(xarr.xc5_13.qb)={bev} v(xarr.xc5_14.q)={qov} v(xarr.xc5_14.qb)={bov} v(xarr.xc5_15.q)={qev} v(xarr.xc5_15.qb)={bev}
.ic v(xarr.xc6_0.q)={qev} v(xarr.xc6_0.qb)={bev} v(xarr.xc6_1.q)={qov} v(xarr.xc6_1.qb)={bov} v(xarr.xc6_2.q)={qev} v(xarr.xc6_2.qb)={bev} v(xarr.xc6_3.q)={qov} v(xarr.xc6_3.qb)={bov} v(xarr.xc6_4.q)={qev} v(xarr.xc6_4.qb)={bev} v(xarr.xc6_5.q)={qov} v(xarr.xc6_5.qb)={bov} v(xarr.xc6_6.q)={qev} v(xarr.xc6_6.qb)={bev} v(xarr.xc6_7.q)={qov} v(xarr.xc6_7.qb)={bov}
.ic v(xarr.xc6_8.q)={qev} v(xarr.xc6_8.qb)={bev} v(xarr.xc6_9.q)={qov} v(xarr.xc6_9.qb)={bov} v(xarr.xc6_10.q)={qev} v(xarr.xc6_10.qb)={bev} v(xarr.xc6_11.q)={qov} v(xarr.xc6_11.qb)={bov} v(xarr.xc6_12.q)={qev} v(xarr.xc6_12.qb)={bev} v(xarr.xc6_13.q)={qov} v(xarr.xc6_13.qb)={bov} v(xarr.xc6_14.q)={qev} v(xarr.xc6_14.qb)={bev} v(xarr.xc6_15.q)={qov} v(xarr.xc6_15.qb)={bov}
.ic v(xarr.xc7_0.q)={qov} v(xarr.xc7_0.qb)={bov} v(xarr.xc7_1.q)={qev} v(xarr.xc7_1.qb)={bev} v(xarr.xc7_2.q)={qov} v(xarr.xc7_2.qb)={bov} v(xarr.xc7_3.q)={qev} v(xarr.xc7_3.qb)={bev} v(xarr.xc7_4.q)={qov} v(xarr.xc7_4.qb)={bov} v(xarr.xc7_5.q)={qev} v(xarr.xc7_5.qb)={bev} v(xarr.xc7_6.q)={qov} v(xarr.xc7_6.qb)={bov} v(xarr.xc7_7.q)={qev} v(xarr.xc7_7.qb)={bev}
.ic v(xarr.xc7_8.q)={qov} v(xarr.xc7_8.qb)={bov} v(xarr.xc7_9.q)={qev} v(xarr.xc7_9.qb)={bev} v(xarr.xc7_10.q)={qov} v(xarr.xc7_10.qb)={bov} v(xarr.xc7_11.q)={qev} v(xarr.xc7_11.qb)={bev} v(xarr.xc7_12.q)={qov} v(xarr.xc7_12.qb)={bov} v(xarr.xc7_13.q)={qev} v(xarr.xc7_13.qb)={bev} v(xarr.xc7_14.q)={qov} v(xarr.xc7_14.qb)={bov} v(xarr.xc7_15.q)={qev} v(xarr.xc7_15.qb)={bev}
.ic v(xarr.xc8_0.q)={qev} v(xarr.xc8_0.qb)={bev} v(xarr.xc8_1.q)={qov} v(xarr.xc8_1.qb)={bov} v(xarr.xc8_2.q)={qev} v(xarr.xc8_2.qb)={bev} v(xarr.xc8_3.q)={qov} v(xarr.xc8_3.qb)={bov} v(xarr.xc8_4.q)={qev} v(xarr.xc8_4.qb)={bev} v(xarr.xc8_5.q)={qov} v(xarr.xc8_5.qb)={bov} v(xarr.xc8_6.q)={qev} v(xarr.xc8_6.qb)={bev} v(xarr.xc8_7.q)={qov} v(xarr.xc8_7.qb)={bov}
.ic v(xarr.xc8_8.q)={qev} v(xarr.xc8_8.qb)={bev} v(xarr.xc8_9.q)={qov} v(xarr.xc8_9.qb)={bov} v(xarr.xc8_10.q)={qev} v(xarr.xc8_10.qb)={bev} v(xarr.xc8_11.q)={qov} v(xarr.xc8_11.qb)={bov} v(xarr.xc8_12.q)={qev} v(xarr.xc8_12.qb)={bev} v(xarr.xc8_13.q)={qov} v(xarr.xc8_13.qb)={bov} v(xarr.xc8_14.q)={qev} v(xarr.xc8_14.qb)={bev} v(xarr.xc8_15.q)={qov} v(xarr.xc8_15.qb)={bov}
.ic v(xarr.xc9_0.q)={qov} v(xarr.xc9_0.qb)={bov} v(xarr.xc9_1.q)={qev} v(xarr.xc9_1.qb)={bev} v(xarr.xc9_2.q)={qov} v(xarr.xc9_2.qb)={bov} v(xarr.xc9_3.q)={qev} v(xarr.xc9_3.qb)={bev} v(xarr.xc9_4.q)={qov} v(xarr.xc9_4.qb)={bov} v(xarr.xc9_5.q)={qev} v(xarr.xc9_5.qb)={bev} v(xarr.xc9_6.q)={qov} v(xarr.xc9_6.qb)={bov} v(xarr.xc9_7.q)={qev} v(xarr.xc9_7.qb)={bev}
.ic v(xarr.xc9_8.q)={qov} v(xarr.xc9_8.qb)={bov} v(xarr.xc9_9.q)={qev} v(xarr.xc9_9.qb)={bev} v(xarr.xc9_10.q)={qov} v(xarr.xc9_10.qb)={bov} v(xarr.xc9_11.q)={qev} v(xarr.xc9_11.qb)={bev} v(xarr.xc9_12.q)={qov} v(xarr.xc9_12.qb)={bov} v(xarr.xc9_13.q)={qev} v(xarr.xc9_13.qb)={bev} v(xarr.xc9_14.q)={qov} v(xarr.xc9_14.qb)={bov} v(xarr.xc9_15.q)={qev} v(xarr.xc9_15.qb)={bev}
.ic v(xarr.xc10_0.q)={qev} v(xarr.xc10_0.qb)={bev} v(xarr.xc10_1.q)={qov} v(xarr.xc10_1.qb)={bov} v(xarr.xc10_2.q)={qev} v(xarr.xc10_2.qb)={bev} v(xarr.xc10_3.q)={qov} v(xarr.xc10_3.qb)={bov} v(xarr.xc10_4.q)={qev} v(xarr.xc10_4.qb)={bev} v(xarr.xc10_5.q)={qov} v(xarr.xc10_5.qb)={bov} v(xarr.xc10_6.q)={qev} v(xarr.xc10_6.qb)={bev} v(xarr.xc10_7.q)={qov} v(xarr.xc10_7.qb)={bov}
.ic v(xarr.xc10_8.q)={qev} v(xarr.xc10_8.qb)={bev} v(xarr.xc10_9.q)={qov} v(xarr.xc10_9.qb)={bov} v(xarr.xc10_10.q)={qev} v(xarr.xc10_10.qb)={bev} v(xarr.xc10_11.q)={qov} v(xarr.xc10_11.qb)={bov} v(xarr.xc10_12.q)={qev} v(xarr.xc10_12.qb)={bev} v(xarr.xc10_13.q)={qov} v(xarr.xc10_13.qb)={bov} v(xarr.xc10_14.q)={qev} v(xarr.xc10_14.qb)={bev} v(xarr.xc10_15.q)={qov} v(xarr.xc10_15.qb)={bov}
.ic v(xarr.xc11_0.q)={qov} v(xarr.xc11_0.qb)={bov} v(xarr.xc11_1.q)={qev} v(xarr.xc11_1.qb)={bev} v(xarr.xc11_2.q)={qov} v(xarr.xc11_2.qb)={bov} v(xarr.xc11_3.q)={qev} v(xarr.xc11_3.qb)={bev} v(xarr.xc11_4.q)={qov} v(xarr.xc11_4.qb)={bov} v(xarr.xc11_5.q)={qev} v(xarr.xc11_5.qb)={bev} v(xarr.xc11_6.q)={qov} v(xarr.xc11_6.qb)={bov} v(xarr.xc11_7.q)={qev} v(xarr.xc11_7.qb)={bev}
.ic v(xarr.xc11_8.q)={qov} v(xarr.xc11_8.qb)={bov} v(xarr.xc11_9.q)={qev} v(xarr.xc11_9.qb)={bev} v(xarr.xc11_10.q)={qov} v(xarr.xc11_10.qb)={bov} v(xarr.xc11_11.q)={qev} v(xarr.xc11_11.qb)={bev} v(xarr.xc11_12.q)={qov} v(xarr.xc11_12.qb)={bov} v(xarr.xc11_13.q)={qev} v(xarr.xc11_13.qb)={bev} v(xarr.xc11_14.q)={qov} v(xarr.xc11_14.qb)={bov} v(xarr.xc11_15.q)={qev} v(xarr.xc11_15.qb)={bev}
.ic v(xarr.xc12_0.q)={qev} v(xarr.xc12_0.qb)={bev} v(xarr.xc12_1.q)={qov} v(xarr.xc12_1.qb)={bov} v(xarr.xc12_2.q)={qev} v(xarr.xc12_2.qb)={bev} v(xarr.xc12_3.q)={qov} v(xarr.xc12_3.qb)={bov} v(xarr.xc12_4.q)={qev} v(xarr.xc12_4.qb)={bev} v(xarr.xc12_5.q)={qov} v(xarr.xc12_5.qb)={bov} v(xarr.xc12_6.q)={qev} v(xarr.xc12_6.qb)={bev} v(xarr.xc12_7.q)={qov} v(xarr.xc12_7.qb)={bov}
.ic v(xarr.xc12_8.q)={qev} v(xarr.xc12_8.qb)={bev} v(xarr.xc12_9.q)={qov} v(xarr.xc12_9.qb)={bov} v(xarr.xc12_10.q)={qev} v(xarr.xc12_10.qb)={bev} v(xarr.xc12_11.q)={qov} v(xarr.xc12_11.qb)={bov} v(xarr.xc12_12.q)={qev} v(xarr.xc12_12.qb)={bev} v(xarr.xc12_13.q)={qov} v(xarr.xc12_13.qb)={bov} v(xarr.xc12_14.q)={qev} v(xarr.xc12_14.qb)={bev} v(xarr.xc12_15.q)={qov} v(xarr.xc12_15.qb)={bov}
.ic v(xarr.xc13_0.q)={qov} v(xarr.xc13_0.qb)={bov} v(xarr.xc13_1.q)={qev} v(xarr.xc13_1.qb)={bev} v(xarr.xc13_2.q)={qov} v(xarr.xc13_2.qb)={bov} v(xarr.xc13_3.q)={qev} v(xarr.xc13_3.qb)={bev} v(xarr.xc13_4.q)={qov} v(xarr.xc13_4.qb)={bov} v(xarr.xc13_5.q)={qev} v(xarr.xc13_5.qb)={bev} v(xarr.xc13_6.q)={qov} v(xarr.xc13_6.qb)={bov} v(xarr.xc13_7.q)={qev} v(xarr.xc13_7.qb)={bev}
.ic v(xarr.xc13_8.q)={qov} v(xarr.xc13_8.qb)={bov} v(xarr.xc13_9.q)={qev} v(xarr.xc13_9.qb)={bev} v(xarr.xc13_10.q)={qov} v(xarr.xc13_10.qb)={bov} v(xarr.xc13_11.q)={qev} v(xarr.xc13_11.qb)={bev} v(xarr.xc13_12.q)={qov} v(xarr.xc13_12.qb)={bov} v(xarr.xc13_13.q)={qev} v(xarr.xc13_13.qb)={bev} v(xarr.xc13_14.q)={qov} v(xarr.xc13_14.qb)={bov} v(xarr.xc13_15.q)={qev} v(xarr.xc13_15.qb)={bev}
.ic v(xarr.xc14_0.q)={qev} v(xarr.xc14_0.qb)={bev} v(xarr.xc14_1.q)={qov} v(xarr.xc14_1.qb)={bov} v(xarr.xc14_2.q)={qev} v(xarr.xc14_2.qb)={bev} v(xarr.xc14_3.q)={qov} v(xarr.xc14_3.qb)={bov} v(xarr.xc14_4.q)={qev} v(xarr.xc14_4.qb)={bev} v(xarr.xc14_5.q)={qov} v(xarr.xc14_5.qb)={bov} v(xarr.xc14_6.q)={qev} v(xarr.xc14_6.qb)={bev} v(xarr.xc14_7.q)={qov} v(xarr.xc14_7.qb)={bov}
.ic v(xarr.xc14_8.q)={qev} v(xarr.xc14_8.qb)={bev} v(xarr.xc14_9.q)={qov} v(xarr.xc14_9.qb)={bov} v(xarr.xc14_10.q)={qev} v(xarr.xc14_10.qb)={bev} v(xarr.xc14_11.q)={qov} v(xarr.xc14_11.qb)={bov} v(xarr.xc14_12.q)={qev} v(xarr.xc14_12.qb)={bev} v(xarr.xc14_13.q)={qov} v(xarr.xc14_13.qb)={bov} v(xarr.xc14_14.q)={qev} v(xarr.xc14_14.qb)={bev} v(xarr.xc14_15.q)={qov} v(xarr.xc14_15.qb)={bov}
.ic v(xarr.xc15_0.q)={qov} v(xarr.xc15_0.qb)={bov} v(xarr.xc15_1.q)={qev} v(xarr.xc15_1.qb)={bev} v(xarr.xc15_2.q)={qov} v(xarr.xc15_2.qb)={bov} v(xarr.xc15_3.q)={qev} v(xarr.xc15_3.qb)={bev} v(xarr.xc15_4.q)={qov} v(xarr.xc15_4.qb)={bov} v(xarr.xc15_5.q)={qev} v(xarr.xc15_5.qb)={bev} v(xarr.xc15_6.q)={qov} v(xarr.xc15_6.qb)={bov} v(xarr.xc15_7.q)={qev} v(xarr.xc15_7.qb)={bev}
.ic v(xarr.xc15_8.q)={qov} v(xarr.xc15_8.qb)={bov} v(xarr.xc15_9.q)={qev} v(xarr.xc15_9.qb)={bev} v(xarr.xc15_10.q)={qov} v(xarr.xc15_10.qb)={bov} v(xarr.xc15_11.q)={qev} v(xarr.xc15_11.qb)={bev} v(xarr.xc15_12.q)={qov} v(xarr.xc15_12.qb)={bov} v(xarr.xc15_13.q)={qev} v(xarr.xc15_13.qb)={bev} v(xarr.xc15_14.q)={qov} v(xarr.xc15_14.qb)={bov} v(xarr.xc15_15.q)={qev} v(xarr.xc15_15.qb)={bev}

* saved from 4 ns, just before GEN rises, to 10 ns after G1 has risen
.tran 0.5n {ts+tw+14n} 4n

.control
* Cells are classed by their row r and column c (written: r = 5 and c odd). In each judged
* run every one of the 248 unwritten cells must add to the count ncell, or no excursion
* figure is printed (a node that could not be read stops its lets, and the count falls short).
* Each run makes a new plot, so a measure that failed leaves no vector behind.
save v(wwl5) v(g1_1) v(vdd) v(vddb)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
 foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xarr.xc{$r}_{$c}.q) v(xarr.xc{$r}_{$c}.qb)
 end
end
set twv = 20.5e-9
set tsv = 8e-9
set nrun = 0
* qe = 0: the checkerboard, written with D = 0xFF; qe = 1: its inverse, with D = 0x00
foreach qe 0 1
 let qo = 1 - $qe
 alterparam qe=$qe
 alterparam qo=$&qo
 alterparam dw=$&qo
 set ok = 0
 set tries = 0
 while $tries < 3
  if $ok = 0
   alterparam tw=$twv
   alterparam ts=$tsv
   reset
   run
   let vd = v(vdd)[0]
   let vb = v(vddb)[0]
   let hv = 0.5*vb
   meas tran wwlw trig v(wwl5) val=$&hv rise=1 targ v(wwl5) val=$&hv fall=1
   meas tran g1lead trig v(g1_1) val=$&vd*0.1 fall=1 targ v(wwl5) val=$&vb*0.1 rise=1
   let okw = wwlw ge 20e-9
   let okg = g1lead ge 1e-9
   let okb = okw*okg
   if okb = 1
    set ok = 1
   end
   if okw = 0
    let twn = $twv + 20.1e-9 - wwlw
    set twv = "$&twn"
   end
   if okg = 0
    let tsn = $tsv + 1e-9 - g1lead
    set tsv = "$&tsn"
   end
  end
  let tries = $tries + 1
  set tries = "$&tries"
 end
 if $ok = 1
  meas tran g1lag trig v(wwl5) val=$&vb*0.1 fall=1 targ v(g1_1) val=$&vd*0.1 rise=1
  let hs = 0
  let fc = 0
  let idl = 0
  let ncell = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
   foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    unlet xcell
    let cm = $c - 2*floor($c/2)
    let xcell = vecmax(abs(v(xarr.xc{$r}_{$c}.q) - v(xarr.xc{$r}_{$c}.q)[0]))
    let xcell = max(xcell, vecmax(abs(v(xarr.xc{$r}_{$c}.qb) - v(xarr.xc{$r}_{$c}.qb)[0])))
    let xcell = 100*xcell/vd
    if $r = 5
     if cm = 0
      let hs = max(hs, xcell)
      let ncell = ncell + 1 + 0*xcell
     end
    else
     if cm = 1
      let fc = max(fc, xcell)
     else
      let idl = max(idl, xcell)
     end
     let ncell = ncell + 1 + 0*xcell
    end
   end
  end
  if ncell = 248
   set hs_$qe = "$&hs"
   set fc_$qe = "$&fc"
   set idl_$qe = "$&idl"
   let wns = 1e9*wwlw
   set wwl_$qe = "$&wns"
   let g1a = 1e9*g1lead
   set lead_$qe = "$&g1a"
   let g1b = 1e9*g1lag
   set lag_$qe = "$&g1b"
   let nrun = $nrun + 1
   set nrun = "$&nrun"
  end
 end
end
if $nrun = 2
 let hsw = max($hs_0, $hs_1)
 let fcw = max($fc_0, $fc_1)
 let idw = max($idl_0, $idl_1)
 let worst = max(hsw, max(fcw, idw))
 let wmin = min($wwl_0, $wwl_1)
 let leadmin = min($lead_0, $lead_1)
 let lagmin = min($lag_0, $lag_1)
 echo "excursion_pct = $&worst"
 echo "halfsel_pct = $&hsw"
 echo "footcut_pct = $&fcw"
 echo "idle_pct = $&idw"
 echo "wwl_ns = $&wmin"
 echo "g1_lead_ns = $&leadmin"
 echo "g1_lag_ns = $&lagmin"
end
.endc
.end
