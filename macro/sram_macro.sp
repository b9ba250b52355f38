* sram_macro: MagazineSRAM, 32 words x 8 bits

* Wire-load estimate. The array's lines are loaded here, never inside sram_array, whose
* schematic must match its layout; they go once the extracted array is simulated. Change
* the cell pitch or the capacitance per um here and every load below follows.
* Cell 4 um wide and 5 um tall. Metal2 column tracks, mirrored in pairs about a shared VSS
* rail: WBL G1 RBL VSS RBL G1 WBL, so each RBL lies between VSS and its own G1.
* Word lines run in metal1 along the row. 0.2 fF/um a track, 0.05 fF/um of it to each
* neighbouring track.
.param wire_fpu = 0.2f
.param wire_cpl = 0.05f
.param cell_w = 4
.param cell_h = 5

* Lengths in um. Row decoder left of the array, column periphery below it, control in the
* corner between them; the replica column beside the decoder, the replica row below row 0.
* Column lines run into the periphery, decoder lines pass 17 lines, periphery lines pass 17
* columns, and control lines only cross the corner.
.param len_col = {16*cell_h + 10}
.param len_row = {16*cell_w + 6}
.param len_dec = {17*cell_h + 15}
.param len_per = {17*cell_w + 20}
.param len_ctl = 20

.param c_col = {wire_fpu*len_col}
.param c_rbl_g1 = {wire_cpl*len_col}
.param c_rbl = {c_col - c_rbl_g1}
.param c_row = {wire_fpu*len_row}
.param c_dec = {wire_fpu*len_dec}
.param c_per = {wire_fpu*len_per}
.param c_ctl = {wire_fpu*len_ctl}

.subckt sram_macro VDD VSS VDDB VDDS CLK EN WE A0 A1 A2 A3 A4
+ D0 D1 D2 D3 D4 D5 D6 D7 SCREEN
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
Xctrl CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SCREEN
+ RDONE WDONE G1LOW RLOFF WLOFF WDOG
+ AL0 AL1 AL2 AL3 AL4 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ PCHB RDEN WREN GEN STROBE SCRL ACT VDD VSS sram_ctrl
Xrow AL1 AL2 AL3 AL4 RDEN WREN SCRL
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLR WWLR VDD VDDB VDDS VSS sram_rowdec cdec={c_dec}
Xcol AL0 GEN WLOFF
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ G1R VDD VSS sram_colctrl cpre={c_row}
Xwbl DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ VDD VSS sram_wbldrv
Xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS sram_array
Xrd RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ PCHB AL0 STROBE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS sram_readpath cper={c_per}
Xtim RWLR WWLR G1R PCHB GEN ACT RDONE WDONE G1LOW RLOFF WLOFF WDOG VDD VSS sram_timing
+ crbl={c_col}
* array lines; an RBL couples to its own G1 and to the VSS rail (counted to VSS)
CWWL0 WWL0 VSS {c_row}
CRWL0 RWL0 VSS {c_row}
CG1_0 G1_0 VSS {c_col - c_rbl_g1}
CWBL0 WBL0 VSS {c_col}
CRBL0 RBL0 VSS {c_rbl}
CRG0 RBL0 G1_0 {c_rbl_g1}
CWWL1 WWL1 VSS {c_row}
CRWL1 RWL1 VSS {c_row}
CG1_1 G1_1 VSS {c_col - c_rbl_g1}
CWBL1 WBL1 VSS {c_col}
CRBL1 RBL1 VSS {c_rbl}
CRG1 RBL1 G1_1 {c_rbl_g1}
CWWL2 WWL2 VSS {c_row}
CRWL2 RWL2 VSS {c_row}
CG1_2 G1_2 VSS {c_col - c_rbl_g1}
CWBL2 WBL2 VSS {c_col}
CRBL2 RBL2 VSS {c_rbl}
CRG2 RBL2 G1_2 {c_rbl_g1}
CWWL3 WWL3 VSS {c_row}
CRWL3 RWL3 VSS {c_row}
CG1_3 G1_3 VSS {c_col - c_rbl_g1}
CWBL3 WBL3 VSS {c_col}
CRBL3 RBL3 VSS {c_rbl}
CRG3 RBL3 G1_3 {c_rbl_g1}
CWWL4 WWL4 VSS {c_row}
CRWL4 RWL4 VSS {c_row}
CG1_4 G1_4 VSS {c_col - c_rbl_g1}
CWBL4 WBL4 VSS {c_col}
CRBL4 RBL4 VSS {c_rbl}
CRG4 RBL4 G1_4 {c_rbl_g1}
CWWL5 WWL5 VSS {c_row}
CRWL5 RWL5 VSS {c_row}
CG1_5 G1_5 VSS {c_col - c_rbl_g1}
CWBL5 WBL5 VSS {c_col}
CRBL5 RBL5 VSS {c_rbl}
CRG5 RBL5 G1_5 {c_rbl_g1}
CWWL6 WWL6 VSS {c_row}
CRWL6 RWL6 VSS {c_row}
CG1_6 G1_6 VSS {c_col - c_rbl_g1}
CWBL6 WBL6 VSS {c_col}
CRBL6 RBL6 VSS {c_rbl}
CRG6 RBL6 G1_6 {c_rbl_g1}
CWWL7 WWL7 VSS {c_row}
CRWL7 RWL7 VSS {c_row}
CG1_7 G1_7 VSS {c_col - c_rbl_g1}
CWBL7 WBL7 VSS {c_col}
CRBL7 RBL7 VSS {c_rbl}
CRG7 RBL7 G1_7 {c_rbl_g1}
CWWL8 WWL8 VSS {c_row}
CRWL8 RWL8 VSS {c_row}
CG1_8 G1_8 VSS {c_col - c_rbl_g1}
CWBL8 WBL8 VSS {c_col}
CRBL8 RBL8 VSS {c_rbl}
CRG8 RBL8 G1_8 {c_rbl_g1}
CWWL9 WWL9 VSS {c_row}
CRWL9 RWL9 VSS {c_row}
CG1_9 G1_9 VSS {c_col - c_rbl_g1}
CWBL9 WBL9 VSS {c_col}
CRBL9 RBL9 VSS {c_rbl}
CRG9 RBL9 G1_9 {c_rbl_g1}
CWWL10 WWL10 VSS {c_row}
CRWL10 RWL10 VSS {c_row}
CG1_10 G1_10 VSS {c_col - c_rbl_g1}
CWBL10 WBL10 VSS {c_col}
CRBL10 RBL10 VSS {c_rbl}
CRG10 RBL10 G1_10 {c_rbl_g1}
CWWL11 WWL11 VSS {c_row}
CRWL11 RWL11 VSS {c_row}
CG1_11 G1_11 VSS {c_col - c_rbl_g1}
CWBL11 WBL11 VSS {c_col}
CRBL11 RBL11 VSS {c_rbl}
CRG11 RBL11 G1_11 {c_rbl_g1}
CWWL12 WWL12 VSS {c_row}
CRWL12 RWL12 VSS {c_row}
CG1_12 G1_12 VSS {c_col - c_rbl_g1}
CWBL12 WBL12 VSS {c_col}
CRBL12 RBL12 VSS {c_rbl}
CRG12 RBL12 G1_12 {c_rbl_g1}
CWWL13 WWL13 VSS {c_row}
CRWL13 RWL13 VSS {c_row}
CG1_13 G1_13 VSS {c_col - c_rbl_g1}
CWBL13 WBL13 VSS {c_col}
CRBL13 RBL13 VSS {c_rbl}
CRG13 RBL13 G1_13 {c_rbl_g1}
CWWL14 WWL14 VSS {c_row}
CRWL14 RWL14 VSS {c_row}
CG1_14 G1_14 VSS {c_col - c_rbl_g1}
CWBL14 WBL14 VSS {c_col}
CRBL14 RBL14 VSS {c_rbl}
CRG14 RBL14 G1_14 {c_rbl_g1}
CWWL15 WWL15 VSS {c_row}
CRWL15 RWL15 VSS {c_row}
CG1_15 G1_15 VSS {c_col - c_rbl_g1}
CWBL15 WBL15 VSS {c_col}
CRBL15 RBL15 VSS {c_rbl}
CRG15 RBL15 G1_15 {c_rbl_g1}

* replica lines, placed and loaded as the lines they stand for
CWWLR WWLR VSS {c_row}
CRWLR RWLR VSS {c_row}
CG1R G1R VSS {c_col}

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
.ends sram_macro
