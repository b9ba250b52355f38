MagazineSRAM standby: current of the idle macro from VDD, VDDB and VDDS, clock running
* The whole transistor-level macro (sram_macro, included from the project's root; signoff
* supplies the models, temperature, .param vdd vboost vscreen and the listed blocks).
* Idle: EN = 0 at every edge; CLK runs at 10 MHz (2 ns high), WE = 1, A = 10110 and
* D = 0x55 static (a write would be fired if the clock gate let an idle edge through, R3);
* SCREEN = 0. The first two edges (at 10 and 110 ns) bring the macro to idle; the current is
* averaged over 300 to 600 ns, three whole clock periods, each with its clock edge, after the
* macro has settled. Taken from a transient, not from .op (a failed operating point leaves
* the latches metastable).
* Stored data: every cell holds Q = 1 (set by .ic; the worst hold pattern of the leak bench).
* Each .ic line sets eight cells; they were written out by this Python, kept as their generator:
*   for r in range(16):
*     for h in (0, 1):
*       print('.ic ' + ' '.join('v(x1.xarr.xc%d_%d.q)={vdd} v(x1.xarr.xc%d_%d.qb)=0'
*             % (r, c, r, c) for c in range(8*h, 8*h+8)))
* Figures (uA, current delivered by each supply, averaged over the window):
*   standby_ua = vdd_ua + vddb_ua + vdds_ua; the input pins' ideal sources are not counted.
*   wdog_pulses: rising edges of WDOG over the run (an idle macro never starts an access).
*   wwl_max_v: the highest write word line (rows 0 to 15) over the window; it stays near 0.

.include $ROOT/macro/sram_macro.sp
.include $ROOT/benches/pins.sp

VDD  vdd  0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed
* pin drivers on their own supply, so the macro's current is VDD's alone
VDDP vddp 0 {vdd}
VCLK clki 0 pulse(0 {vdd} 10n 0.1n 0.1n 2n 100n)
VLO lo 0 0
VHI hi 0 {vdd}
XPCK clki clk vddp 0 pin_drv
XPEN lo en vddp 0 pin_drv
XPWE hi we vddp 0 pin_drv
XPSC lo scr vddp 0 pin_drv
XPA0 lo a0 vddp 0 pin_drv
XPA1 hi a1 vddp 0 pin_drv
XPA2 hi a2 vddp 0 pin_drv
XPA3 lo a3 vddp 0 pin_drv
XPA4 hi a4 vddp 0 pin_drv
XPD0 hi d0 vddp 0 pin_drv
XPD1 lo d1 vddp 0 pin_drv
XPD2 hi d2 vddp 0 pin_drv
XPD3 lo d3 vddp 0 pin_drv
XPD4 hi d4 vddp 0 pin_drv
XPD5 lo d5 vddp 0 pin_drv
XPD6 hi d6 vddp 0 pin_drv
XPD7 lo d7 vddp 0 pin_drv
X1 vdd 0 vddb vdds clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr
+ q0 q1 q2 q3 q4 q5 q6 q7 sram_macro
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f

.ic v(x1.xarr.xc0_0.q)={vdd} v(x1.xarr.xc0_0.qb)=0 v(x1.xarr.xc0_1.q)={vdd} v(x1.xarr.xc0_1.qb)=0 v(x1.xarr.xc0_2.q)={vdd} v(x1.xarr.xc0_2.qb)=0 v(x1.xarr.xc0_3.q)={vdd} v(x1.xarr.xc0_3.qb)=0 v(x1.xarr.xc0_4.q)={vdd} v(x1.xarr.xc0_4.qb)=0 v(x1.xarr.xc0_5.q)={vdd} v(x1.xarr.xc0_5.qb)=0 v(x1.xarr.xc0_6.q)={vdd} v(x1.xarr.xc0_6.qb)=0 v(x1.xarr.xc0_7.q)={vdd} v(x1.xarr.xc0_7.qb)=0
.ic v(x1.xarr.xc0_8.q)={vdd} v(x1.xarr.xc0_8.qb)=0 v(x1.xarr.xc0_9.q)={vdd} v(x1.xarr.xc0_9.qb)=0 v(x1.xarr.xc0_10.q)={vdd} v(x1.xarr.xc0_10.qb)=0 v(x1.xarr.xc0_11.q)={vdd} v(x1.xarr.xc0_11.qb)=0 v(x1.xarr.xc0_12.q)={vdd} v(x1.xarr.xc0_12.qb)=0 v(x1.xarr.xc0_13.q)={vdd} v(x1.xarr.xc0_13.qb)=0 v(x1.xarr.xc0_14.q)={vdd} v(x1.xarr.xc0_14.qb)=0 v(x1.xarr.xc0_15.q)={vdd} v(x1.xarr.xc0_15.qb)=0
.ic v(x1.xarr.xc1_0.q)={vdd} v(x1.xarr.xc1_0.qb)=0 v(x1.xarr.xc1_1.q)={vdd} v(x1.xarr.xc1_1.qb)=0 v(x1.xarr.xc1_2.q)={vdd} v(x1.xarr.xc1_2.qb)=0 v(x1.xarr.xc1_3.q)={vdd} v(x1.xarr.xc1_3.qb)=0 v(x1.xarr.xc1_4.q)={vdd} v(x1.xarr.xc1_4.qb)=0 v(x1.xarr.xc1_5.q)={vdd} v(x1.xarr.xc1_5.qb)=0 v(x1.xarr.xc1_6.q)={vdd} v(x1.xarr.xc1_6.qb)=0 v(x1.xarr.xc1_7.q)={vdd} v(x1.xarr.xc1_7.qb)=0
.ic v(x1.xarr.xc1_8.q)={vdd} v(x1.xarr.xc1_8.qb)=0 v(x1.xarr.xc1_9.q)={vdd} v(x1.xarr.xc1_9.qb)=0 v(x1.xarr.xc1_10.q)={vdd} v(x1.xarr.xc1_10.qb)=0 v(x1.xarr.xc1_11.q)={vdd} v(x1.xarr.xc1_11.qb)=0 v(x1.xarr.xc1_12.q)={vdd} v(x1.xarr.xc1_12.qb)=0 v(x1.xarr.xc1_13.q)={vdd} v(x1.xarr.xc1_13.qb)=0 v(x1.xarr.xc1_14.q)={vdd} v(x1.xarr.xc1_14.qb)=0 v(x1.xarr.xc1_15.q)={vdd} v(x1.xarr.xc1_15.qb)=0
.ic v(x1.xarr.xc2_0.q)={vdd} v(x1.xarr.xc2_0.qb)=0 v(x1.xarr.xc2_1.q)={vdd} v(x1.xarr.xc2_1.qb)=0 v(x1.xarr.xc2_2.q)={vdd} v(x1.xarr.xc2_2.qb)=0 v(x1.xarr.xc2_3.q)={vdd} v(x1.xarr.xc2_3.qb)=0 v(x1.xarr.xc2_4.q)={vdd} v(x1.xarr.xc2_4.qb)=0 v(x1.xarr.xc2_5.q)={vdd} v(x1.xarr.xc2_5.qb)=0 v(x1.xarr.xc2_6.q)={vdd} v(x1.xarr.xc2_6.qb)=0 v(x1.xarr.xc2_7.q)={vdd} v(x1.xarr.xc2_7.qb)=0
.ic v(x1.xarr.xc2_8.q)={vdd} v(x1.xarr.xc2_8.qb)=0 v(x1.xarr.xc2_9.q)={vdd} v(x1.xarr.xc2_9.qb)=0 v(x1.xarr.xc2_10.q)={vdd} v(x1.xarr.xc2_10.qb)=0 v(x1.xarr.xc2_11.q)={vdd} v(x1.xarr.xc2_11.qb)=0 v(x1.xarr.xc2_12.q)={vdd} v(x1.xarr.xc2_12.qb)=0 v(x1.xarr.xc2_13.q)={vdd} v(x1.xarr.xc2_13.qb)=0 v(x1.xarr.xc2_14.q)={vdd} v(x1.xarr.xc2_14.qb)=0 v(x1.xarr.xc2_15.q)={vdd} v(x1.xarr.xc2_15.qb)=0
.ic v(x1.xarr.xc3_0.q)={vdd} v(x1.xarr.xc3_0.qb)=0 v(x1.xarr.xc3_1.q)={vdd} v(x1.xarr.xc3_1.qb)=0 v(x1.xarr.xc3_2.q)={vdd} v(x1.xarr.xc3_2.qb)=0 v(x1.xarr.xc3_3.q)={vdd} v(x1.xarr.xc3_3.qb)=0 v(x1.xarr.xc3_4.q)={vdd} v(x1.xarr.xc3_4.qb)=0 v(x1.xarr.xc3_5.q)={vdd} v(x1.xarr.xc3_5.qb)=0 v(x1.xarr.xc3_6.q)={vdd} v(x1.xarr.xc3_6.qb)=0 v(x1.xarr.xc3_7.q)={vdd} v(x1.xarr.xc3_7.qb)=0
.ic v(x1.xarr.xc3_8.q)={vdd} v(x1.xarr.xc3_8.qb)=0 v(x1.xarr.xc3_9.q)={vdd} v(x1.xarr.xc3_9.qb)=0 v(x1.xarr.xc3_10.q)={vdd} v(x1.xarr.xc3_10.qb)=0 v(x1.xarr.xc3_11.q)={vdd} v(x1.xarr.xc3_11.qb)=0 v(x1.xarr.xc3_12.q)={vdd} v(x1.xarr.xc3_12.qb)=0 v(x1.xarr.xc3_13.q)={vdd} v(x1.xarr.xc3_13.qb)=0 v(x1.xarr.xc3_14.q)={vdd} v(x1.xarr.xc3_14.qb)=0 v(x1.xarr.xc3_15.q)={vdd} v(x1.xarr.xc3_15.qb)=0
.ic v(x1.xarr.xc4_0.q)={vdd} v(x1.xarr.xc4_0.qb)=0 v(x1.xarr.xc4_1.q)={vdd} v(x1.xarr.xc4_1.qb)=0 v(x1.xarr.xc4_2.q)={vdd} v(x1.xarr.xc4_2.qb)=0 v(x1.xarr.xc4_3.q)={vdd} v(x1.xarr.xc4_3.qb)=0 v(x1.xarr.xc4_4.q)={vdd} v(x1.xarr.xc4_4.qb)=0 v(x1.xarr.xc4_5.q)={vdd} v(x1.xarr.xc4_5.qb)=0 v(x1.xarr.xc4_6.q)={vdd} v(x1.xarr.xc4_6.qb)=0 v(x1.xarr.xc4_7.q)={vdd} v(x1.xarr.xc4_7.qb)=0
.ic v(x1.xarr.xc4_8.q)={vdd} v(x1.xarr.xc4_8.qb)=0 v(x1.xarr.xc4_9.q)={vdd} v(x1.xarr.xc4_9.qb)=0 v(x1.xarr.xc4_10.q)={vdd} v(x1.xarr.xc4_10.qb)=0 v(x1.xarr.xc4_11.q)={vdd} v(x1.xarr.xc4_11.qb)=0 v(x1.xarr.xc4_12.q)={vdd} v(x1.xarr.xc4_12.qb)=0 v(x1.xarr.xc4_13.q)={vdd} v(x1.xarr.xc4_13.qb)=0 v(x1.xarr.xc4_14.q)={vdd} v(x1.xarr.xc4_14.qb)=0 v(x1.xarr.xc4_15.q)={vdd} v(x1.xarr.xc4_15.qb)=0
.ic v(x1.xarr.xc5_0.q)={vdd} v(x1.xarr.xc5_0.qb)=0 v(x1.xarr.xc5_1.q)={vdd} v(x1.xarr.xc5_1.qb)=0 v(x1.xarr.xc5_2.q)={vdd} v(x1.xarr.xc5_2.qb)=0 v(x1.xarr.xc5_3.q)={vdd} v(x1.xarr.xc5_3.qb)=0 v(x1.xarr.xc5_4.q)={vdd} v(x1.xarr.xc5_4.qb)=0 v(x1.xarr.xc5_5.q)={vdd} v(x1.xarr.xc5_5.qb)=0 v(x1.xarr.xc5_6.q)={vdd} v(x1.xarr.xc5_6.qb)=0 v(x1.xarr.xc5_7.q)={vdd} v(x1.xarr.xc5_7.qb)=0
.ic v(x1.xarr.xc5_8.q)={vdd} v(x1.xarr.xc5_8.qb)=0 v(x1.xarr.xc5_9.q)={vdd} v(x1.xarr.xc5_9.qb)=0 v(x1.xarr.xc5_10.q)={vdd} v(x1.xarr.xc5_10.qb)=0 v(x1.xarr.xc5_11.q)={vdd} v(x1.xarr.xc5_11.qb)=0 v(x1.xarr.xc5_12.q)={vdd} v(x1.xarr.xc5_12.qb)=0 v(x1.xarr.xc5_13.q)={vdd} v(x1.xarr.xc5_13.qb)=0 v(x1.xarr.xc5_14.q)={vdd} v(x1.xarr.xc5_14.qb)=0 v(x1.xarr.xc5_15.q)={vdd} v(x1.xarr.xc5_15.qb)=0
.ic v(x1.xarr.xc6_0.q)={vdd} v(x1.xarr.xc6_0.qb)=0 v(x1.xarr.xc6_1.q)={vdd} v(x1.xarr.xc6_1.qb)=0 v(x1.xarr.xc6_2.q)={vdd} v(x1.xarr.xc6_2.qb)=0 v(x1.xarr.xc6_3.q)={vdd} v(x1.xarr.xc6_3.qb)=0 v(x1.xarr.xc6_4.q)={vdd} v(x1.xarr.xc6_4.qb)=0 v(x1.xarr.xc6_5.q)={vdd} v(x1.xarr.xc6_5.qb)=0 v(x1.xarr.xc6_6.q)={vdd} v(x1.xarr.xc6_6.qb)=0 v(x1.xarr.xc6_7.q)={vdd} v(x1.xarr.xc6_7.qb)=0
.ic v(x1.xarr.xc6_8.q)={vdd} v(x1.xarr.xc6_8.qb)=0 v(x1.xarr.xc6_9.q)={vdd} v(x1.xarr.xc6_9.qb)=0 v(x1.xarr.xc6_10.q)={vdd} v(x1.xarr.xc6_10.qb)=0 v(x1.xarr.xc6_11.q)={vdd} v(x1.xarr.xc6_11.qb)=0 v(x1.xarr.xc6_12.q)={vdd} v(x1.xarr.xc6_12.qb)=0 v(x1.xarr.xc6_13.q)={vdd} v(x1.xarr.xc6_13.qb)=0 v(x1.xarr.xc6_14.q)={vdd} v(x1.xarr.xc6_14.qb)=0 v(x1.xarr.xc6_15.q)={vdd} v(x1.xarr.xc6_15.qb)=0
.ic v(x1.xarr.xc7_0.q)={vdd} v(x1.xarr.xc7_0.qb)=0 v(x1.xarr.xc7_1.q)={vdd} v(x1.xarr.xc7_1.qb)=0 v(x1.xarr.xc7_2.q)={vdd} v(x1.xarr.xc7_2.qb)=0 v(x1.xarr.xc7_3.q)={vdd} v(x1.xarr.xc7_3.qb)=0 v(x1.xarr.xc7_4.q)={vdd} v(x1.xarr.xc7_4.qb)=0 v(x1.xarr.xc7_5.q)={vdd} v(x1.xarr.xc7_5.qb)=0 v(x1.xarr.xc7_6.q)={vdd} v(x1.xarr.xc7_6.qb)=0 v(x1.xarr.xc7_7.q)={vdd} v(x1.xarr.xc7_7.qb)=0
.ic v(x1.xarr.xc7_8.q)={vdd} v(x1.xarr.xc7_8.qb)=0 v(x1.xarr.xc7_9.q)={vdd} v(x1.xarr.xc7_9.qb)=0 v(x1.xarr.xc7_10.q)={vdd} v(x1.xarr.xc7_10.qb)=0 v(x1.xarr.xc7_11.q)={vdd} v(x1.xarr.xc7_11.qb)=0 v(x1.xarr.xc7_12.q)={vdd} v(x1.xarr.xc7_12.qb)=0 v(x1.xarr.xc7_13.q)={vdd} v(x1.xarr.xc7_13.qb)=0 v(x1.xarr.xc7_14.q)={vdd} v(x1.xarr.xc7_14.qb)=0 v(x1.xarr.xc7_15.q)={vdd} v(x1.xarr.xc7_15.qb)=0
.ic v(x1.xarr.xc8_0.q)={vdd} v(x1.xarr.xc8_0.qb)=0 v(x1.xarr.xc8_1.q)={vdd} v(x1.xarr.xc8_1.qb)=0 v(x1.xarr.xc8_2.q)={vdd} v(x1.xarr.xc8_2.qb)=0 v(x1.xarr.xc8_3.q)={vdd} v(x1.xarr.xc8_3.qb)=0 v(x1.xarr.xc8_4.q)={vdd} v(x1.xarr.xc8_4.qb)=0 v(x1.xarr.xc8_5.q)={vdd} v(x1.xarr.xc8_5.qb)=0 v(x1.xarr.xc8_6.q)={vdd} v(x1.xarr.xc8_6.qb)=0 v(x1.xarr.xc8_7.q)={vdd} v(x1.xarr.xc8_7.qb)=0
.ic v(x1.xarr.xc8_8.q)={vdd} v(x1.xarr.xc8_8.qb)=0 v(x1.xarr.xc8_9.q)={vdd} v(x1.xarr.xc8_9.qb)=0 v(x1.xarr.xc8_10.q)={vdd} v(x1.xarr.xc8_10.qb)=0 v(x1.xarr.xc8_11.q)={vdd} v(x1.xarr.xc8_11.qb)=0 v(x1.xarr.xc8_12.q)={vdd} v(x1.xarr.xc8_12.qb)=0 v(x1.xarr.xc8_13.q)={vdd} v(x1.xarr.xc8_13.qb)=0 v(x1.xarr.xc8_14.q)={vdd} v(x1.xarr.xc8_14.qb)=0 v(x1.xarr.xc8_15.q)={vdd} v(x1.xarr.xc8_15.qb)=0
.ic v(x1.xarr.xc9_0.q)={vdd} v(x1.xarr.xc9_0.qb)=0 v(x1.xarr.xc9_1.q)={vdd} v(x1.xarr.xc9_1.qb)=0 v(x1.xarr.xc9_2.q)={vdd} v(x1.xarr.xc9_2.qb)=0 v(x1.xarr.xc9_3.q)={vdd} v(x1.xarr.xc9_3.qb)=0 v(x1.xarr.xc9_4.q)={vdd} v(x1.xarr.xc9_4.qb)=0 v(x1.xarr.xc9_5.q)={vdd} v(x1.xarr.xc9_5.qb)=0 v(x1.xarr.xc9_6.q)={vdd} v(x1.xarr.xc9_6.qb)=0 v(x1.xarr.xc9_7.q)={vdd} v(x1.xarr.xc9_7.qb)=0
.ic v(x1.xarr.xc9_8.q)={vdd} v(x1.xarr.xc9_8.qb)=0 v(x1.xarr.xc9_9.q)={vdd} v(x1.xarr.xc9_9.qb)=0 v(x1.xarr.xc9_10.q)={vdd} v(x1.xarr.xc9_10.qb)=0 v(x1.xarr.xc9_11.q)={vdd} v(x1.xarr.xc9_11.qb)=0 v(x1.xarr.xc9_12.q)={vdd} v(x1.xarr.xc9_12.qb)=0 v(x1.xarr.xc9_13.q)={vdd} v(x1.xarr.xc9_13.qb)=0 v(x1.xarr.xc9_14.q)={vdd} v(x1.xarr.xc9_14.qb)=0 v(x1.xarr.xc9_15.q)={vdd} v(x1.xarr.xc9_15.qb)=0
.ic v(x1.xarr.xc10_0.q)={vdd} v(x1.xarr.xc10_0.qb)=0 v(x1.xarr.xc10_1.q)={vdd} v(x1.xarr.xc10_1.qb)=0 v(x1.xarr.xc10_2.q)={vdd} v(x1.xarr.xc10_2.qb)=0 v(x1.xarr.xc10_3.q)={vdd} v(x1.xarr.xc10_3.qb)=0 v(x1.xarr.xc10_4.q)={vdd} v(x1.xarr.xc10_4.qb)=0 v(x1.xarr.xc10_5.q)={vdd} v(x1.xarr.xc10_5.qb)=0 v(x1.xarr.xc10_6.q)={vdd} v(x1.xarr.xc10_6.qb)=0 v(x1.xarr.xc10_7.q)={vdd} v(x1.xarr.xc10_7.qb)=0
.ic v(x1.xarr.xc10_8.q)={vdd} v(x1.xarr.xc10_8.qb)=0 v(x1.xarr.xc10_9.q)={vdd} v(x1.xarr.xc10_9.qb)=0 v(x1.xarr.xc10_10.q)={vdd} v(x1.xarr.xc10_10.qb)=0 v(x1.xarr.xc10_11.q)={vdd} v(x1.xarr.xc10_11.qb)=0 v(x1.xarr.xc10_12.q)={vdd} v(x1.xarr.xc10_12.qb)=0 v(x1.xarr.xc10_13.q)={vdd} v(x1.xarr.xc10_13.qb)=0 v(x1.xarr.xc10_14.q)={vdd} v(x1.xarr.xc10_14.qb)=0 v(x1.xarr.xc10_15.q)={vdd} v(x1.xarr.xc10_15.qb)=0
.ic v(x1.xarr.xc11_0.q)={vdd} v(x1.xarr.xc11_0.qb)=0 v(x1.xarr.xc11_1.q)={vdd} v(x1.xarr.xc11_1.qb)=0 v(x1.xarr.xc11_2.q)={vdd} v(x1.xarr.xc11_2.qb)=0 v(x1.xarr.xc11_3.q)={vdd} v(x1.xarr.xc11_3.qb)=0 v(x1.xarr.xc11_4.q)={vdd} v(x1.xarr.xc11_4.qb)=0 v(x1.xarr.xc11_5.q)={vdd} v(x1.xarr.xc11_5.qb)=0 v(x1.xarr.xc11_6.q)={vdd} v(x1.xarr.xc11_6.qb)=0 v(x1.xarr.xc11_7.q)={vdd} v(x1.xarr.xc11_7.qb)=0
.ic v(x1.xarr.xc11_8.q)={vdd} v(x1.xarr.xc11_8.qb)=0 v(x1.xarr.xc11_9.q)={vdd} v(x1.xarr.xc11_9.qb)=0 v(x1.xarr.xc11_10.q)={vdd} v(x1.xarr.xc11_10.qb)=0 v(x1.xarr.xc11_11.q)={vdd} v(x1.xarr.xc11_11.qb)=0 v(x1.xarr.xc11_12.q)={vdd} v(x1.xarr.xc11_12.qb)=0 v(x1.xarr.xc11_13.q)={vdd} v(x1.xarr.xc11_13.qb)=0 v(x1.xarr.xc11_14.q)={vdd} v(x1.xarr.xc11_14.qb)=0 v(x1.xarr.xc11_15.q)={vdd} v(x1.xarr.xc11_15.qb)=0
.ic v(x1.xarr.xc12_0.q)={vdd} v(x1.xarr.xc12_0.qb)=0 v(x1.xarr.xc12_1.q)={vdd} v(x1.xarr.xc12_1.qb)=0 v(x1.xarr.xc12_2.q)={vdd} v(x1.xarr.xc12_2.qb)=0 v(x1.xarr.xc12_3.q)={vdd} v(x1.xarr.xc12_3.qb)=0 v(x1.xarr.xc12_4.q)={vdd} v(x1.xarr.xc12_4.qb)=0 v(x1.xarr.xc12_5.q)={vdd} v(x1.xarr.xc12_5.qb)=0 v(x1.xarr.xc12_6.q)={vdd} v(x1.xarr.xc12_6.qb)=0 v(x1.xarr.xc12_7.q)={vdd} v(x1.xarr.xc12_7.qb)=0
.ic v(x1.xarr.xc12_8.q)={vdd} v(x1.xarr.xc12_8.qb)=0 v(x1.xarr.xc12_9.q)={vdd} v(x1.xarr.xc12_9.qb)=0 v(x1.xarr.xc12_10.q)={vdd} v(x1.xarr.xc12_10.qb)=0 v(x1.xarr.xc12_11.q)={vdd} v(x1.xarr.xc12_11.qb)=0 v(x1.xarr.xc12_12.q)={vdd} v(x1.xarr.xc12_12.qb)=0 v(x1.xarr.xc12_13.q)={vdd} v(x1.xarr.xc12_13.qb)=0 v(x1.xarr.xc12_14.q)={vdd} v(x1.xarr.xc12_14.qb)=0 v(x1.xarr.xc12_15.q)={vdd} v(x1.xarr.xc12_15.qb)=0
.ic v(x1.xarr.xc13_0.q)={vdd} v(x1.xarr.xc13_0.qb)=0 v(x1.xarr.xc13_1.q)={vdd} v(x1.xarr.xc13_1.qb)=0 v(x1.xarr.xc13_2.q)={vdd} v(x1.xarr.xc13_2.qb)=0 v(x1.xarr.xc13_3.q)={vdd} v(x1.xarr.xc13_3.qb)=0 v(x1.xarr.xc13_4.q)={vdd} v(x1.xarr.xc13_4.qb)=0 v(x1.xarr.xc13_5.q)={vdd} v(x1.xarr.xc13_5.qb)=0 v(x1.xarr.xc13_6.q)={vdd} v(x1.xarr.xc13_6.qb)=0 v(x1.xarr.xc13_7.q)={vdd} v(x1.xarr.xc13_7.qb)=0
.ic v(x1.xarr.xc13_8.q)={vdd} v(x1.xarr.xc13_8.qb)=0 v(x1.xarr.xc13_9.q)={vdd} v(x1.xarr.xc13_9.qb)=0 v(x1.xarr.xc13_10.q)={vdd} v(x1.xarr.xc13_10.qb)=0 v(x1.xarr.xc13_11.q)={vdd} v(x1.xarr.xc13_11.qb)=0 v(x1.xarr.xc13_12.q)={vdd} v(x1.xarr.xc13_12.qb)=0 v(x1.xarr.xc13_13.q)={vdd} v(x1.xarr.xc13_13.qb)=0 v(x1.xarr.xc13_14.q)={vdd} v(x1.xarr.xc13_14.qb)=0 v(x1.xarr.xc13_15.q)={vdd} v(x1.xarr.xc13_15.qb)=0
.ic v(x1.xarr.xc14_0.q)={vdd} v(x1.xarr.xc14_0.qb)=0 v(x1.xarr.xc14_1.q)={vdd} v(x1.xarr.xc14_1.qb)=0 v(x1.xarr.xc14_2.q)={vdd} v(x1.xarr.xc14_2.qb)=0 v(x1.xarr.xc14_3.q)={vdd} v(x1.xarr.xc14_3.qb)=0 v(x1.xarr.xc14_4.q)={vdd} v(x1.xarr.xc14_4.qb)=0 v(x1.xarr.xc14_5.q)={vdd} v(x1.xarr.xc14_5.qb)=0 v(x1.xarr.xc14_6.q)={vdd} v(x1.xarr.xc14_6.qb)=0 v(x1.xarr.xc14_7.q)={vdd} v(x1.xarr.xc14_7.qb)=0
.ic v(x1.xarr.xc14_8.q)={vdd} v(x1.xarr.xc14_8.qb)=0 v(x1.xarr.xc14_9.q)={vdd} v(x1.xarr.xc14_9.qb)=0 v(x1.xarr.xc14_10.q)={vdd} v(x1.xarr.xc14_10.qb)=0 v(x1.xarr.xc14_11.q)={vdd} v(x1.xarr.xc14_11.qb)=0 v(x1.xarr.xc14_12.q)={vdd} v(x1.xarr.xc14_12.qb)=0 v(x1.xarr.xc14_13.q)={vdd} v(x1.xarr.xc14_13.qb)=0 v(x1.xarr.xc14_14.q)={vdd} v(x1.xarr.xc14_14.qb)=0 v(x1.xarr.xc14_15.q)={vdd} v(x1.xarr.xc14_15.qb)=0
.ic v(x1.xarr.xc15_0.q)={vdd} v(x1.xarr.xc15_0.qb)=0 v(x1.xarr.xc15_1.q)={vdd} v(x1.xarr.xc15_1.qb)=0 v(x1.xarr.xc15_2.q)={vdd} v(x1.xarr.xc15_2.qb)=0 v(x1.xarr.xc15_3.q)={vdd} v(x1.xarr.xc15_3.qb)=0 v(x1.xarr.xc15_4.q)={vdd} v(x1.xarr.xc15_4.qb)=0 v(x1.xarr.xc15_5.q)={vdd} v(x1.xarr.xc15_5.qb)=0 v(x1.xarr.xc15_6.q)={vdd} v(x1.xarr.xc15_6.qb)=0 v(x1.xarr.xc15_7.q)={vdd} v(x1.xarr.xc15_7.qb)=0
.ic v(x1.xarr.xc15_8.q)={vdd} v(x1.xarr.xc15_8.qb)=0 v(x1.xarr.xc15_9.q)={vdd} v(x1.xarr.xc15_9.qb)=0 v(x1.xarr.xc15_10.q)={vdd} v(x1.xarr.xc15_10.qb)=0 v(x1.xarr.xc15_11.q)={vdd} v(x1.xarr.xc15_11.qb)=0 v(x1.xarr.xc15_12.q)={vdd} v(x1.xarr.xc15_12.qb)=0 v(x1.xarr.xc15_13.q)={vdd} v(x1.xarr.xc15_13.qb)=0 v(x1.xarr.xc15_14.q)={vdd} v(x1.xarr.xc15_14.qb)=0 v(x1.xarr.xc15_15.q)={vdd} v(x1.xarr.xc15_15.qb)=0

.tran 1n 600n

.control
save v(vdd) i(vdd) i(vddb) i(vdds) v(x1.wdog)
save v(x1.wwl0) v(x1.wwl1) v(x1.wwl2) v(x1.wwl3) v(x1.wwl4) v(x1.wwl5) v(x1.wwl6) v(x1.wwl7)
save v(x1.wwl8) v(x1.wwl9) v(x1.wwl10) v(x1.wwl11) v(x1.wwl12) v(x1.wwl13) v(x1.wwl14) v(x1.wwl15)
run
* -i(source) is the current that the source delivers into the macro.
meas tran sb_ivdd avg i(vdd) from=300n to=600n
meas tran sb_ivddb avg i(vddb) from=300n to=600n
meas tran sb_ivdds avg i(vdds) from=300n to=600n
let vdd_ua = -1e6*sb_ivdd
let vddb_ua = -1e6*sb_ivddb
let vdds_ua = -1e6*sb_ivdds
let standby_ua = vdd_ua + vddb_ua + vdds_ua
echo "standby_ua = $&standby_ua"
echo "vdd_ua = $&vdd_ua"
echo "vddb_ua = $&vddb_ua"
echo "vdds_ua = $&vdds_ua"
* WDOG: rising edges through VDD/2 over the whole run, counted on the saved vector
let half = 0.5*v(vdd)[0]
let wdh = pos(v(x1.wdog) - half)
let nwv = length(wdh)
let wdr = pos(wdh[1,nwv-1] - wdh[0,nwv-2] - 0.5)
let nwd = mean(wdr)*length(wdr)
echo "wdog_pulses = $&nwd"
* highest write word line in the window
let win = time ge 300e-9
let wmx = -1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
 let wmx = max(wmx, vecmax(v(x1.wwl{$r})*win))
end
echo "wwl_max_v = $&wmx"
.endc
.end
