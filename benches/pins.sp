* Pin drivers and supply feeds of the benches

* drive a macro pin as the chip's logic would: two lvt stages from an ideal level at IN
* Output stage sized for about 0.3 ns edges into 20 fF at tt (0.55 to 0.65 ns at ss_cold
* and fs_cold), the CLK pin's load; lvt because standard pfets are too slow at 0.9 V, 0 C.
.subckt pin_drv IN OUT VDD VSS
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15
.ends pin_drv

* feed VDDB or VDDS through about 5 ohm of the chip's metal4 grid
.subckt supply_feed IN OUT
R1 IN OUT sky130_fd_pr__res_generic_m4 w=2 l=200
.ends supply_feed
