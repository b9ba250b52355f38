* sram_wbldrv: write-bitline drivers

.subckt sram_wbldrv
+ D0 D1 D2 D3 D4 D5 D6 D7
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ VDD VSS
* WBL[c] = NAND(WEN[c], ~D[c/2]): driven low only while writing a 0, otherwise held at
* VDD, the idle level of every write bitline.
Xi0 D0 DB0 VDD VSS wbl_inv
Xi1 D1 DB1 VDD VSS wbl_inv
Xi2 D2 DB2 VDD VSS wbl_inv
Xi3 D3 DB3 VDD VSS wbl_inv
Xi4 D4 DB4 VDD VSS wbl_inv
Xi5 D5 DB5 VDD VSS wbl_inv
Xi6 D6 DB6 VDD VSS wbl_inv
Xi7 D7 DB7 VDD VSS wbl_inv
Xd0 WEN0 DB0 WBL0 VDD VSS wbl_drv
Xd1 WEN1 DB0 WBL1 VDD VSS wbl_drv
Xd2 WEN2 DB1 WBL2 VDD VSS wbl_drv
Xd3 WEN3 DB1 WBL3 VDD VSS wbl_drv
Xd4 WEN4 DB2 WBL4 VDD VSS wbl_drv
Xd5 WEN5 DB2 WBL5 VDD VSS wbl_drv
Xd6 WEN6 DB3 WBL6 VDD VSS wbl_drv
Xd7 WEN7 DB3 WBL7 VDD VSS wbl_drv
Xd8 WEN8 DB4 WBL8 VDD VSS wbl_drv
Xd9 WEN9 DB4 WBL9 VDD VSS wbl_drv
Xd10 WEN10 DB5 WBL10 VDD VSS wbl_drv
Xd11 WEN11 DB5 WBL11 VDD VSS wbl_drv
Xd12 WEN12 DB6 WBL12 VDD VSS wbl_drv
Xd13 WEN13 DB6 WBL13 VDD VSS wbl_drv
Xd14 WEN14 DB7 WBL14 VDD VSS wbl_drv
Xd15 WEN15 DB7 WBL15 VDD VSS wbl_drv

.ends sram_wbldrv

* Device choice for all gates below: nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35
* (its shortest modelled length). At 0.9 V, 0 C a standard pfet gives 3.9 uA/um (ss_cold)
* and 2.9 (sf_cold), the lvt pfet 16 and 14; the standard nfet 19, the lvt nfet 46. With
* standard devices a 2 ns clock pulse did not set ACT at ss_cold and a write took 70 ns
* (docs/failures.md). The cost is idle leakage: an off lvt pfet leaks about 170 nA/um at
* ff_hot (standby row, reported); the
* WBL drivers' pfets are on in idle, so their own leakage does not flow.

* WBL driver: NAND2. The stacked nfets (1.5 um each) pull WBL (16 access drains and 15 fF of
* wire) low and sink the write-0 current through MNA against the weak hvt MPL; the pfets
* (1.0 um) restore VDD after the write and hold it while idle.
.subckt wbl_drv A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wbl_drv
* data inverter: drives two NAND inputs
.subckt wbl_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wbl_inv
