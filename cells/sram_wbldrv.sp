* sram_wbldrv: write-bitline drivers

.subckt sram_wbldrv
+ D0 D1 D2 D3 D4 D5 D6 D7
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ G1_0 G1_1 G1_2 G1_3 G1_4 G1_5 G1_6 G1_7 G1_8 G1_9 G1_10 G1_11 G1_12 G1_13 G1_14 G1_15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ GEN VDD VSS
* A selected column (WEN[c] = 1, G1[c] = 0) drives D[c/2] onto WBL[c], low or high. While
* no write runs (GEN = 0) every WBL is held at VDD, its idle level. During a write the
* write bitlines of the unselected columns float at VDD: a half-selected cell that holds 0
* then only shares its charge with the line, where a line held at VDD had fought it through
* MNA for the whole pulse (WBL down to 0.5 V, about 6 pC a write at tt; doc/failures.md 29).
Xi0 D0 DB0 VDD VSS wbl_inv
Xi1 D1 DB1 VDD VSS wbl_inv
Xi2 D2 DB2 VDD VSS wbl_inv
Xi3 D3 DB3 VDD VSS wbl_inv
Xi4 D4 DB4 VDD VSS wbl_inv
Xi5 D5 DB5 VDD VSS wbl_inv
Xi6 D6 DB6 VDD VSS wbl_inv
Xi7 D7 DB7 VDD VSS wbl_inv
Xd0 WEN0 G1_0 DB0 GEN WBL0 VDD VSS wbl_drv
Xd1 WEN1 G1_1 DB0 GEN WBL1 VDD VSS wbl_drv
Xd2 WEN2 G1_2 DB1 GEN WBL2 VDD VSS wbl_drv
Xd3 WEN3 G1_3 DB1 GEN WBL3 VDD VSS wbl_drv
Xd4 WEN4 G1_4 DB2 GEN WBL4 VDD VSS wbl_drv
Xd5 WEN5 G1_5 DB2 GEN WBL5 VDD VSS wbl_drv
Xd6 WEN6 G1_6 DB3 GEN WBL6 VDD VSS wbl_drv
Xd7 WEN7 G1_7 DB3 GEN WBL7 VDD VSS wbl_drv
Xd8 WEN8 G1_8 DB4 GEN WBL8 VDD VSS wbl_drv
Xd9 WEN9 G1_9 DB4 GEN WBL9 VDD VSS wbl_drv
Xd10 WEN10 G1_10 DB5 GEN WBL10 VDD VSS wbl_drv
Xd11 WEN11 G1_11 DB5 GEN WBL11 VDD VSS wbl_drv
Xd12 WEN12 G1_12 DB6 GEN WBL12 VDD VSS wbl_drv
Xd13 WEN13 G1_13 DB6 GEN WBL13 VDD VSS wbl_drv
Xd14 WEN14 G1_14 DB7 GEN WBL14 VDD VSS wbl_drv
Xd15 WEN15 G1_15 DB7 GEN WBL15 VDD VSS wbl_drv

.ends sram_wbldrv

* Device choice for all gates below: nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35
* (its shortest modelled length). At 0.9 V, 0 C a standard pfet gives 3.9 uA/um (ss_cold)
* and 2.9 (sf_cold), the lvt pfet 16 and 14; the standard nfet 19, the lvt nfet 46. With
* standard devices a 2 ns clock pulse did not set ACT at ss_cold and a write took 70 ns
* (docs/failures.md). The cost is idle leakage: an off lvt pfet leaks about 170 nA/um at
* ff_hot (standby row, reported); the WBL drivers' hold pfets are on in idle, so their own
* leakage does not flow.

* WBL driver. Pull-down: the stacked nfets (1.5 um each) pull WBL (16 access drains and
* 15 fF of wire) low and sink the write-0 current through MNA against the weak MPL.
* Pull-up while writing a 1: PS (gate G1, on when selected) in series with PD (gate DB):
* 2.0 um each, so the stack is as strong as the single 1.0 um pfet it replaced. Hold:
* PH (gate GEN) keeps WBL at VDD between writes; 1.0 um, the size of the NAND pull-up it
* replaces, which restored WBL after every write-0 in the array bench at all five corners.
.subckt wbl_drv WEN G1 B GEN Y VDD VSS
XPH Y GEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS P1 G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD Y B P1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y WEN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wbl_drv
* data inverter: drives two NAND inputs
.subckt wbl_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wbl_inv
