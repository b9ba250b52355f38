MagazineSRAM screen_macro: the March C- controller against the schematic transistor macro at tt
* analysis/screen_macro.py (make screen-macro) writes this deck into its run folder with
* $PDK_ROOT, $ROOT and $TSTOP put in, beside the controller compiled as screen_macro.vvp.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$ROOT/cells/sram_bitcell.sp"
.include "$ROOT/cells/sram_array.sp"
.include "$ROOT/cells/sram_rowdec.sp"
.include "$ROOT/cells/sram_colctrl.sp"
.include "$ROOT/cells/sram_rdcol.sp"
.include "$ROOT/cells/sram_readpath.sp"
.include "$ROOT/cells/sram_wbldrv.sp"
.include "$ROOT/cells/sram_timing.sp"
.include "$ROOT/cells/sram_ctrl.sp"
.include "$ROOT/cells/sram_por.sp"
.include "$ROOT/macro/sram_macro.sp"
.include "$ROOT/benches/pins.sp"

.temp 27
.param vdd = 1.0
.param vboost = 0.3
.param vscreen = 0.2
.option klu bypass=0

* supplies
VDD vdd 0 {vdd}
VDDB vddb_src 0 {vdd+vboost}
VDDS vdds_src 0 {vdd+vscreen}
XFB vddb_src vddb supply_feed
XFS vdds_src vdds supply_feed

* controller, its own 100 MHz clock inside (tb/screen_macro_top.sv, rtl/march_cm.sv)
* Ports in the module's order, each bus from its top bit: Q in; CLK EN WE A D SCREEN, then
* done, pass, fail_address, fail_screen and the testbench's reported out.
.model march d_cosim simulation="ivlng" sim_args=["screen_macro.vvp"] delay=0.1n
Amarch [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dclk den dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dscr
+ ddone dpass dfa4 dfa3 dfa2 dfa1 dfa0 dfscr dreported] march

* ideal levels into the pin drivers, with the 0.1 ns ramps of the other benches
.model level dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
Alevel [dclk den dwe da0 da1 da2 da3 da4 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dscr]
+ [clk_in en_in we_in a0_in a1_in a2_in a3_in a4_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in
+ d7_in scr_in] level

* pin drivers
XDCLK clk_in clk vdd 0 pin_drv
XDEN en_in en vdd 0 pin_drv
XDWE we_in we vdd 0 pin_drv
XDA0 a0_in a0 vdd 0 pin_drv
XDA1 a1_in a1 vdd 0 pin_drv
XDA2 a2_in a2 vdd 0 pin_drv
XDA3 a3_in a3 vdd 0 pin_drv
XDA4 a4_in a4 vdd 0 pin_drv
XDD0 d0_in d0 vdd 0 pin_drv
XDD1 d1_in d1 vdd 0 pin_drv
XDD2 d2_in d2 vdd 0 pin_drv
XDD3 d3_in d3 vdd 0 pin_drv
XDD4 d4_in d4 vdd 0 pin_drv
XDD5 d5_in d5 vdd 0 pin_drv
XDD6 d6_in d6 vdd 0 pin_drv
XDD7 d7_in d7 vdd 0 pin_drv
XDSCR scr_in scr vdd 0 pin_drv
* SLEEP held low: the macro stays awake
XPSL 0 slp vdd 0 pin_drv

X1 vdd 0 vddb vdds clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr
+ slp q0 q1 q2 q3 q4 q5 q6 q7 sram_macro
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f

* Q back to the controller: a level between 30% and 70% of VDD reads as unknown, which the
* controller counts as a failing read
.model sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.1n fall_delay=0.1n
Asense [q0 q1 q2 q3 q4 q5 q6 q7] [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] sense

* the controller's result as levels, for the stop and the read-out
.model flag dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
Aflag [ddone dpass dfa0 dfa1 dfa2 dfa3 dfa4 dfscr dreported]
+ [done pass fa0 fa1 fa2 fa3 fa4 fscr reported] flag

.control
* Keep ngspice's time-step control of the other benches: with any XSPICE device it would cut
* trtol from 7 to 1, 1.7 times slower, moving the first read's Q edge by 42 ps.
set xtrtol=7
save v(clk) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(scr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(done) v(pass) v(fa0) v(fa1) v(fa2) v(fa3) v(fa4) v(fscr) v(reported) v(x1.wdog)
stop when v(reported) > 0.5
tran 1n $TSTOP 0 0.5n
let last = length(time) - 1
let end_ns = time[last] * 1e9
let done_v = v(done)[last]
let pass_v = v(pass)[last]
let fa4_v = v(fa4)[last]
let fa3_v = v(fa3)[last]
let fa2_v = v(fa2)[last]
let fa1_v = v(fa1)[last]
let fa0_v = v(fa0)[last]
let fscr_v = v(fscr)[last]
echo screen_macro: end_ns $&end_ns done $&done_v pass $&pass_v fail_address $&fa4_v $&fa3_v $&fa2_v $&fa1_v $&fa0_v fail_screen $&fscr_v
wrdata screen_macro_pins.txt v(clk) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(scr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(x1.wdog)
.endc
.end
