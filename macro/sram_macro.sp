* sram_macro: MagazineSRAM, 32 words x 8 bits

* Wire-load estimate of the lines outside the drawn array. The array's own lines are in its
* extracted netlist (the sign-off simulates the drawn sram_array), so here they get only
* their stubs into the periphery; the replica lines, which are not drawn, get the drawn
* lines' wiring. Change the pitch or the capacitance per um here and every load follows.
* Drawn cell 4.96 um wide and 4.825 um tall (layout/draw_array.py). Metal2 column tracks,
* mirrored in pairs about a shared VSS rail: VSS RBL G1 WBL, so no RBL lies next to another.
* Word lines run in metal1 along the row. 0.2 fF/um a track.
.param wire_fpu = 0.2f
.param cell_w = 4.96
.param cell_h = 4.825

* Wiring of one line of the drawn array, from its extraction (signoff extract
* signoff/array.toml, all capacitance on the net): WWL 25.3, RWL 19.8, G1 19.4, WBL 12.3 and
* RBL 14.9 fF, of which 4.2 fF is RBL to its own G1 and 0.12 fF RBL to the next RBL.
.param c_wwl_x = 25.3f
.param c_rwl_x = 19.8f
.param c_g1_x = 19.4f
.param c_rbl_x = 14.9f

* Lengths in um. Row decoder left of the array, column periphery below it, control in the
* corner between them; the replica column beside the decoder, the replica row below row 0.
* Column lines run 10 um into the periphery and word lines 6 um from the decoder; decoder
* lines pass 17 lines, periphery lines pass 17 columns, control lines only cross the corner.
.param len_stub_col = 10
.param len_stub_row = 6
.param len_dec = {17*cell_h + 15}
.param len_per = {17*cell_w + 20}
.param len_ctl = 20

.param c_stub_col = {wire_fpu*len_stub_col}
.param c_stub_row = {wire_fpu*len_stub_row}
.param c_col = {c_rbl_x + c_stub_col}
.param c_dec = {wire_fpu*len_dec}
.param c_per = {wire_fpu*len_per}
.param c_ctl = {wire_fpu*len_ctl}

.subckt sram_macro VDD VSS VDDB VDDS CLK EN WE A0 A1 A2 A3 A4
+ D0 D1 D2 D3 D4 D5 D6 D7 SCREEN SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
* Supply domains (architecture, "Supplies and the sleep mode"): VDD, always on, feeds the
* array, the G1 drivers, the word-line clamps' control, the sleep control and the output
* latches and Q drivers; VDDP, VDD through the header of sram_sleep, feeds the clock gate,
* input latches, sequencer, predecode, timing replicas, read columns, WBL drivers and column
* control; VWL (VDDB or VDDS through the rail switches of sram_rowdec) the word lines.
Xslp SLEEP RSTB SLP HB VDDP VDD VDDB VSS sram_sleep
Xctrl CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SCREEN
+ RDONE WDONE G1LOW RLOFF WLOFF WDOG
+ AL0 AL1 AL2 AL3 AL4 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ PCHB RDEN WREN GEN STROBE SCRL ACT RST RSTB VDDP VSS sram_ctrl
* power-up reset of the access state and the SCREEN flip-flop, watching the periphery's
* supply VDDP: it fires when VDD ramps and when VDDP rises at wake-up
Xpor VDDP RST RSTB VSS sram_por
Xrow AL1 AL2 AL3 AL4 RDEN WREN SCRL
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLR WWLR VDD VDDP HB VDDB VDDS VSS sram_rowdec cdec={c_dec}
Xcol AL0 GEN WLOFF
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ G1R VDD VDDP SLP VSS sram_colctrl cpre={c_per}
Xwbl DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ GEN VDDP VSS sram_wbldrv
Xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS sram_array
Xrd RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ PCHB AL0 STROBE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VDDP SLP VSS sram_readpath cper={c_per}
Xtim RWLR WWLR G1R PCHB GEN ACT RDONE WDONE G1LOW RLOFF WLOFF WDOG VDDP VSS sram_timing
+ crbl={c_col}
* stubs of the array lines into the decoder and the column periphery
CWWL0 WWL0 VSS {c_stub_row}
CRWL0 RWL0 VSS {c_stub_row}
CG1_0 G1_0 VSS {c_stub_col}
CWBL0 WBL0 VSS {c_stub_col}
CRBL0 RBL0 VSS {c_stub_col}
CWWL1 WWL1 VSS {c_stub_row}
CRWL1 RWL1 VSS {c_stub_row}
CG1_1 G1_1 VSS {c_stub_col}
CWBL1 WBL1 VSS {c_stub_col}
CRBL1 RBL1 VSS {c_stub_col}
CWWL2 WWL2 VSS {c_stub_row}
CRWL2 RWL2 VSS {c_stub_row}
CG1_2 G1_2 VSS {c_stub_col}
CWBL2 WBL2 VSS {c_stub_col}
CRBL2 RBL2 VSS {c_stub_col}
CWWL3 WWL3 VSS {c_stub_row}
CRWL3 RWL3 VSS {c_stub_row}
CG1_3 G1_3 VSS {c_stub_col}
CWBL3 WBL3 VSS {c_stub_col}
CRBL3 RBL3 VSS {c_stub_col}
CWWL4 WWL4 VSS {c_stub_row}
CRWL4 RWL4 VSS {c_stub_row}
CG1_4 G1_4 VSS {c_stub_col}
CWBL4 WBL4 VSS {c_stub_col}
CRBL4 RBL4 VSS {c_stub_col}
CWWL5 WWL5 VSS {c_stub_row}
CRWL5 RWL5 VSS {c_stub_row}
CG1_5 G1_5 VSS {c_stub_col}
CWBL5 WBL5 VSS {c_stub_col}
CRBL5 RBL5 VSS {c_stub_col}
CWWL6 WWL6 VSS {c_stub_row}
CRWL6 RWL6 VSS {c_stub_row}
CG1_6 G1_6 VSS {c_stub_col}
CWBL6 WBL6 VSS {c_stub_col}
CRBL6 RBL6 VSS {c_stub_col}
CWWL7 WWL7 VSS {c_stub_row}
CRWL7 RWL7 VSS {c_stub_row}
CG1_7 G1_7 VSS {c_stub_col}
CWBL7 WBL7 VSS {c_stub_col}
CRBL7 RBL7 VSS {c_stub_col}
CWWL8 WWL8 VSS {c_stub_row}
CRWL8 RWL8 VSS {c_stub_row}
CG1_8 G1_8 VSS {c_stub_col}
CWBL8 WBL8 VSS {c_stub_col}
CRBL8 RBL8 VSS {c_stub_col}
CWWL9 WWL9 VSS {c_stub_row}
CRWL9 RWL9 VSS {c_stub_row}
CG1_9 G1_9 VSS {c_stub_col}
CWBL9 WBL9 VSS {c_stub_col}
CRBL9 RBL9 VSS {c_stub_col}
CWWL10 WWL10 VSS {c_stub_row}
CRWL10 RWL10 VSS {c_stub_row}
CG1_10 G1_10 VSS {c_stub_col}
CWBL10 WBL10 VSS {c_stub_col}
CRBL10 RBL10 VSS {c_stub_col}
CWWL11 WWL11 VSS {c_stub_row}
CRWL11 RWL11 VSS {c_stub_row}
CG1_11 G1_11 VSS {c_stub_col}
CWBL11 WBL11 VSS {c_stub_col}
CRBL11 RBL11 VSS {c_stub_col}
CWWL12 WWL12 VSS {c_stub_row}
CRWL12 RWL12 VSS {c_stub_row}
CG1_12 G1_12 VSS {c_stub_col}
CWBL12 WBL12 VSS {c_stub_col}
CRBL12 RBL12 VSS {c_stub_col}
CWWL13 WWL13 VSS {c_stub_row}
CRWL13 RWL13 VSS {c_stub_row}
CG1_13 G1_13 VSS {c_stub_col}
CWBL13 WBL13 VSS {c_stub_col}
CRBL13 RBL13 VSS {c_stub_col}
CWWL14 WWL14 VSS {c_stub_row}
CRWL14 RWL14 VSS {c_stub_row}
CG1_14 G1_14 VSS {c_stub_col}
CWBL14 WBL14 VSS {c_stub_col}
CRBL14 RBL14 VSS {c_stub_col}
CWWL15 WWL15 VSS {c_stub_row}
CRWL15 RWL15 VSS {c_stub_row}
CG1_15 G1_15 VSS {c_stub_col}
CWBL15 WBL15 VSS {c_stub_col}
CRBL15 RBL15 VSS {c_stub_col}

* replica lines, placed and loaded as the lines they stand for
CWWLR WWLR VSS {c_wwl_x + c_stub_row}
CRWLR RWLR VSS {c_rwl_x + c_stub_row}
CG1R G1R VSS {c_g1_x + c_stub_col}

* periphery lines across the column periphery
CPCHB PCHB VSS {c_per}
CSTROBE STROBE VSS {c_per}
CAL0 AL0 VSS {c_per}
* data lines, on average half across the column periphery
CDL0 DL0 VSS {c_ctl + c_per/2}
CDL1 DL1 VSS {c_ctl + c_per/2}
CDL2 DL2 VSS {c_ctl + c_per/2}
CDL3 DL3 VSS {c_ctl + c_per/2}
CDL4 DL4 VSS {c_ctl + c_per/2}
CDL5 DL5 VSS {c_ctl + c_per/2}
CDL6 DL6 VSS {c_ctl + c_per/2}
CDL7 DL7 VSS {c_ctl + c_per/2}
* control lines crossing the corner
CAL1 AL1 VSS {c_ctl}
CAL2 AL2 VSS {c_ctl}
CAL3 AL3 VSS {c_ctl}
CAL4 AL4 VSS {c_ctl}
CRDEN RDEN VSS {c_ctl}
CWREN WREN VSS {c_ctl}
CGEN GEN VSS {c_ctl}
CACT ACT VSS {c_ctl}
CRDONE RDONE VSS {c_ctl}
CWDONE WDONE VSS {c_ctl}
CG1LOW G1LOW VSS {c_ctl}
CRLOFF RLOFF VSS {c_ctl}
CWLOFF WLOFF VSS {c_ctl}
CWDOG WDOG VSS {c_ctl}
CRST RST VSS {c_ctl}
CRSTB RSTB VSS {c_ctl}
.ends sram_macro
