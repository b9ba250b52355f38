* sram_macro: MagazineSRAM, 32 words x 8 bits, wired from its blocks (pins of the architecture).
* Not listed to signoff: the decks .include this file, and the configuration lists the blocks.
* The estimated wire loads of the array's lines stand here as capacitors, never inside
* sram_array (whose schematic must match its layout); they go once the extracted array is
* simulated. Estimate: a cell about 4 um wide and 5 um tall, about 0.2 fF/um of metal:
* 15 fF on each word line, G1 and WBL, 10 fF on each RBL (its readpath wiring is short).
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
+ RWLR WWLR VDD VDDB VDDS VSS sram_rowdec
Xcol AL0 GEN WLOFF
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ G1R VDD VSS sram_colctrl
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
+ PCHB AL0 STROBE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS sram_readpath
Xtim RWLR WWLR G1R PCHB GEN ACT RDONE WDONE G1LOW RLOFF WLOFF WDOG VDD VSS sram_timing
* ---- estimated wire loads (see the header) ----
CWWL0 WWL0 VSS 15f
CRWL0 RWL0 VSS 15f
CG1_0 G1_0 VSS 15f
CWBL0 WBL0 VSS 15f
CRBL0 RBL0 VSS 10f
CWWL1 WWL1 VSS 15f
CRWL1 RWL1 VSS 15f
CG1_1 G1_1 VSS 15f
CWBL1 WBL1 VSS 15f
CRBL1 RBL1 VSS 10f
CWWL2 WWL2 VSS 15f
CRWL2 RWL2 VSS 15f
CG1_2 G1_2 VSS 15f
CWBL2 WBL2 VSS 15f
CRBL2 RBL2 VSS 10f
CWWL3 WWL3 VSS 15f
CRWL3 RWL3 VSS 15f
CG1_3 G1_3 VSS 15f
CWBL3 WBL3 VSS 15f
CRBL3 RBL3 VSS 10f
CWWL4 WWL4 VSS 15f
CRWL4 RWL4 VSS 15f
CG1_4 G1_4 VSS 15f
CWBL4 WBL4 VSS 15f
CRBL4 RBL4 VSS 10f
CWWL5 WWL5 VSS 15f
CRWL5 RWL5 VSS 15f
CG1_5 G1_5 VSS 15f
CWBL5 WBL5 VSS 15f
CRBL5 RBL5 VSS 10f
CWWL6 WWL6 VSS 15f
CRWL6 RWL6 VSS 15f
CG1_6 G1_6 VSS 15f
CWBL6 WBL6 VSS 15f
CRBL6 RBL6 VSS 10f
CWWL7 WWL7 VSS 15f
CRWL7 RWL7 VSS 15f
CG1_7 G1_7 VSS 15f
CWBL7 WBL7 VSS 15f
CRBL7 RBL7 VSS 10f
CWWL8 WWL8 VSS 15f
CRWL8 RWL8 VSS 15f
CG1_8 G1_8 VSS 15f
CWBL8 WBL8 VSS 15f
CRBL8 RBL8 VSS 10f
CWWL9 WWL9 VSS 15f
CRWL9 RWL9 VSS 15f
CG1_9 G1_9 VSS 15f
CWBL9 WBL9 VSS 15f
CRBL9 RBL9 VSS 10f
CWWL10 WWL10 VSS 15f
CRWL10 RWL10 VSS 15f
CG1_10 G1_10 VSS 15f
CWBL10 WBL10 VSS 15f
CRBL10 RBL10 VSS 10f
CWWL11 WWL11 VSS 15f
CRWL11 RWL11 VSS 15f
CG1_11 G1_11 VSS 15f
CWBL11 WBL11 VSS 15f
CRBL11 RBL11 VSS 10f
CWWL12 WWL12 VSS 15f
CRWL12 RWL12 VSS 15f
CG1_12 G1_12 VSS 15f
CWBL12 WBL12 VSS 15f
CRBL12 RBL12 VSS 10f
CWWL13 WWL13 VSS 15f
CRWL13 RWL13 VSS 15f
CG1_13 G1_13 VSS 15f
CWBL13 WBL13 VSS 15f
CRBL13 RBL13 VSS 10f
CWWL14 WWL14 VSS 15f
CRWL14 RWL14 VSS 15f
CG1_14 G1_14 VSS 15f
CWBL14 WBL14 VSS 15f
CRBL14 RBL14 VSS 10f
CWWL15 WWL15 VSS 15f
CRWL15 RWL15 VSS 15f
CG1_15 G1_15 VSS 15f
CWBL15 WBL15 VSS 15f
CRBL15 RBL15 VSS 10f
* the replica lines carry the same wire load as the lines they stand for
CWWLR WWLR VSS 15f
CRWLR RWLR VSS 15f
CG1R G1R VSS 15f
.ends sram_macro
