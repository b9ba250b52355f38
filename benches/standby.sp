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
*       print('.ic ' + ' '.join('v(x1.xarr.xc%d_%d_q)={vdd} v(x1.xarr.xc%d_%d_qb)=0'
*             % (r, c, r, c) for c in range(8*h, 8*h+8)))
* Figures (uA, averaged over the window):
*   vdd_ua, vddb_ua, vdds_ua: each supply's current by magnitude, so that a rail that sinks
*   current does not cancel one that sources it; standby_ua is their sum. The input pins'
*   ideal sources are not counted. The signed currents (delivered by each supply) are echoed.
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

.ic v(x1.xarr.xc0_0_q)={vdd} v(x1.xarr.xc0_0_qb)=0 v(x1.xarr.xc0_1_q)={vdd} v(x1.xarr.xc0_1_qb)=0 v(x1.xarr.xc0_2_q)={vdd} v(x1.xarr.xc0_2_qb)=0 v(x1.xarr.xc0_3_q)={vdd} v(x1.xarr.xc0_3_qb)=0 v(x1.xarr.xc0_4_q)={vdd} v(x1.xarr.xc0_4_qb)=0 v(x1.xarr.xc0_5_q)={vdd} v(x1.xarr.xc0_5_qb)=0 v(x1.xarr.xc0_6_q)={vdd} v(x1.xarr.xc0_6_qb)=0 v(x1.xarr.xc0_7_q)={vdd} v(x1.xarr.xc0_7_qb)=0
.ic v(x1.xarr.xc0_8_q)={vdd} v(x1.xarr.xc0_8_qb)=0 v(x1.xarr.xc0_9_q)={vdd} v(x1.xarr.xc0_9_qb)=0 v(x1.xarr.xc0_10_q)={vdd} v(x1.xarr.xc0_10_qb)=0 v(x1.xarr.xc0_11_q)={vdd} v(x1.xarr.xc0_11_qb)=0 v(x1.xarr.xc0_12_q)={vdd} v(x1.xarr.xc0_12_qb)=0 v(x1.xarr.xc0_13_q)={vdd} v(x1.xarr.xc0_13_qb)=0 v(x1.xarr.xc0_14_q)={vdd} v(x1.xarr.xc0_14_qb)=0 v(x1.xarr.xc0_15_q)={vdd} v(x1.xarr.xc0_15_qb)=0
.ic v(x1.xarr.xc1_0_q)={vdd} v(x1.xarr.xc1_0_qb)=0 v(x1.xarr.xc1_1_q)={vdd} v(x1.xarr.xc1_1_qb)=0 v(x1.xarr.xc1_2_q)={vdd} v(x1.xarr.xc1_2_qb)=0 v(x1.xarr.xc1_3_q)={vdd} v(x1.xarr.xc1_3_qb)=0 v(x1.xarr.xc1_4_q)={vdd} v(x1.xarr.xc1_4_qb)=0 v(x1.xarr.xc1_5_q)={vdd} v(x1.xarr.xc1_5_qb)=0 v(x1.xarr.xc1_6_q)={vdd} v(x1.xarr.xc1_6_qb)=0 v(x1.xarr.xc1_7_q)={vdd} v(x1.xarr.xc1_7_qb)=0
.ic v(x1.xarr.xc1_8_q)={vdd} v(x1.xarr.xc1_8_qb)=0 v(x1.xarr.xc1_9_q)={vdd} v(x1.xarr.xc1_9_qb)=0 v(x1.xarr.xc1_10_q)={vdd} v(x1.xarr.xc1_10_qb)=0 v(x1.xarr.xc1_11_q)={vdd} v(x1.xarr.xc1_11_qb)=0 v(x1.xarr.xc1_12_q)={vdd} v(x1.xarr.xc1_12_qb)=0 v(x1.xarr.xc1_13_q)={vdd} v(x1.xarr.xc1_13_qb)=0 v(x1.xarr.xc1_14_q)={vdd} v(x1.xarr.xc1_14_qb)=0 v(x1.xarr.xc1_15_q)={vdd} v(x1.xarr.xc1_15_qb)=0
.ic v(x1.xarr.xc2_0_q)={vdd} v(x1.xarr.xc2_0_qb)=0 v(x1.xarr.xc2_1_q)={vdd} v(x1.xarr.xc2_1_qb)=0 v(x1.xarr.xc2_2_q)={vdd} v(x1.xarr.xc2_2_qb)=0 v(x1.xarr.xc2_3_q)={vdd} v(x1.xarr.xc2_3_qb)=0 v(x1.xarr.xc2_4_q)={vdd} v(x1.xarr.xc2_4_qb)=0 v(x1.xarr.xc2_5_q)={vdd} v(x1.xarr.xc2_5_qb)=0 v(x1.xarr.xc2_6_q)={vdd} v(x1.xarr.xc2_6_qb)=0 v(x1.xarr.xc2_7_q)={vdd} v(x1.xarr.xc2_7_qb)=0
.ic v(x1.xarr.xc2_8_q)={vdd} v(x1.xarr.xc2_8_qb)=0 v(x1.xarr.xc2_9_q)={vdd} v(x1.xarr.xc2_9_qb)=0 v(x1.xarr.xc2_10_q)={vdd} v(x1.xarr.xc2_10_qb)=0 v(x1.xarr.xc2_11_q)={vdd} v(x1.xarr.xc2_11_qb)=0 v(x1.xarr.xc2_12_q)={vdd} v(x1.xarr.xc2_12_qb)=0 v(x1.xarr.xc2_13_q)={vdd} v(x1.xarr.xc2_13_qb)=0 v(x1.xarr.xc2_14_q)={vdd} v(x1.xarr.xc2_14_qb)=0 v(x1.xarr.xc2_15_q)={vdd} v(x1.xarr.xc2_15_qb)=0
.ic v(x1.xarr.xc3_0_q)={vdd} v(x1.xarr.xc3_0_qb)=0 v(x1.xarr.xc3_1_q)={vdd} v(x1.xarr.xc3_1_qb)=0 v(x1.xarr.xc3_2_q)={vdd} v(x1.xarr.xc3_2_qb)=0 v(x1.xarr.xc3_3_q)={vdd} v(x1.xarr.xc3_3_qb)=0 v(x1.xarr.xc3_4_q)={vdd} v(x1.xarr.xc3_4_qb)=0 v(x1.xarr.xc3_5_q)={vdd} v(x1.xarr.xc3_5_qb)=0 v(x1.xarr.xc3_6_q)={vdd} v(x1.xarr.xc3_6_qb)=0 v(x1.xarr.xc3_7_q)={vdd} v(x1.xarr.xc3_7_qb)=0
.ic v(x1.xarr.xc3_8_q)={vdd} v(x1.xarr.xc3_8_qb)=0 v(x1.xarr.xc3_9_q)={vdd} v(x1.xarr.xc3_9_qb)=0 v(x1.xarr.xc3_10_q)={vdd} v(x1.xarr.xc3_10_qb)=0 v(x1.xarr.xc3_11_q)={vdd} v(x1.xarr.xc3_11_qb)=0 v(x1.xarr.xc3_12_q)={vdd} v(x1.xarr.xc3_12_qb)=0 v(x1.xarr.xc3_13_q)={vdd} v(x1.xarr.xc3_13_qb)=0 v(x1.xarr.xc3_14_q)={vdd} v(x1.xarr.xc3_14_qb)=0 v(x1.xarr.xc3_15_q)={vdd} v(x1.xarr.xc3_15_qb)=0
.ic v(x1.xarr.xc4_0_q)={vdd} v(x1.xarr.xc4_0_qb)=0 v(x1.xarr.xc4_1_q)={vdd} v(x1.xarr.xc4_1_qb)=0 v(x1.xarr.xc4_2_q)={vdd} v(x1.xarr.xc4_2_qb)=0 v(x1.xarr.xc4_3_q)={vdd} v(x1.xarr.xc4_3_qb)=0 v(x1.xarr.xc4_4_q)={vdd} v(x1.xarr.xc4_4_qb)=0 v(x1.xarr.xc4_5_q)={vdd} v(x1.xarr.xc4_5_qb)=0 v(x1.xarr.xc4_6_q)={vdd} v(x1.xarr.xc4_6_qb)=0 v(x1.xarr.xc4_7_q)={vdd} v(x1.xarr.xc4_7_qb)=0
.ic v(x1.xarr.xc4_8_q)={vdd} v(x1.xarr.xc4_8_qb)=0 v(x1.xarr.xc4_9_q)={vdd} v(x1.xarr.xc4_9_qb)=0 v(x1.xarr.xc4_10_q)={vdd} v(x1.xarr.xc4_10_qb)=0 v(x1.xarr.xc4_11_q)={vdd} v(x1.xarr.xc4_11_qb)=0 v(x1.xarr.xc4_12_q)={vdd} v(x1.xarr.xc4_12_qb)=0 v(x1.xarr.xc4_13_q)={vdd} v(x1.xarr.xc4_13_qb)=0 v(x1.xarr.xc4_14_q)={vdd} v(x1.xarr.xc4_14_qb)=0 v(x1.xarr.xc4_15_q)={vdd} v(x1.xarr.xc4_15_qb)=0
.ic v(x1.xarr.xc5_0_q)={vdd} v(x1.xarr.xc5_0_qb)=0 v(x1.xarr.xc5_1_q)={vdd} v(x1.xarr.xc5_1_qb)=0 v(x1.xarr.xc5_2_q)={vdd} v(x1.xarr.xc5_2_qb)=0 v(x1.xarr.xc5_3_q)={vdd} v(x1.xarr.xc5_3_qb)=0 v(x1.xarr.xc5_4_q)={vdd} v(x1.xarr.xc5_4_qb)=0 v(x1.xarr.xc5_5_q)={vdd} v(x1.xarr.xc5_5_qb)=0 v(x1.xarr.xc5_6_q)={vdd} v(x1.xarr.xc5_6_qb)=0 v(x1.xarr.xc5_7_q)={vdd} v(x1.xarr.xc5_7_qb)=0
.ic v(x1.xarr.xc5_8_q)={vdd} v(x1.xarr.xc5_8_qb)=0 v(x1.xarr.xc5_9_q)={vdd} v(x1.xarr.xc5_9_qb)=0 v(x1.xarr.xc5_10_q)={vdd} v(x1.xarr.xc5_10_qb)=0 v(x1.xarr.xc5_11_q)={vdd} v(x1.xarr.xc5_11_qb)=0 v(x1.xarr.xc5_12_q)={vdd} v(x1.xarr.xc5_12_qb)=0 v(x1.xarr.xc5_13_q)={vdd} v(x1.xarr.xc5_13_qb)=0 v(x1.xarr.xc5_14_q)={vdd} v(x1.xarr.xc5_14_qb)=0 v(x1.xarr.xc5_15_q)={vdd} v(x1.xarr.xc5_15_qb)=0
.ic v(x1.xarr.xc6_0_q)={vdd} v(x1.xarr.xc6_0_qb)=0 v(x1.xarr.xc6_1_q)={vdd} v(x1.xarr.xc6_1_qb)=0 v(x1.xarr.xc6_2_q)={vdd} v(x1.xarr.xc6_2_qb)=0 v(x1.xarr.xc6_3_q)={vdd} v(x1.xarr.xc6_3_qb)=0 v(x1.xarr.xc6_4_q)={vdd} v(x1.xarr.xc6_4_qb)=0 v(x1.xarr.xc6_5_q)={vdd} v(x1.xarr.xc6_5_qb)=0 v(x1.xarr.xc6_6_q)={vdd} v(x1.xarr.xc6_6_qb)=0 v(x1.xarr.xc6_7_q)={vdd} v(x1.xarr.xc6_7_qb)=0
.ic v(x1.xarr.xc6_8_q)={vdd} v(x1.xarr.xc6_8_qb)=0 v(x1.xarr.xc6_9_q)={vdd} v(x1.xarr.xc6_9_qb)=0 v(x1.xarr.xc6_10_q)={vdd} v(x1.xarr.xc6_10_qb)=0 v(x1.xarr.xc6_11_q)={vdd} v(x1.xarr.xc6_11_qb)=0 v(x1.xarr.xc6_12_q)={vdd} v(x1.xarr.xc6_12_qb)=0 v(x1.xarr.xc6_13_q)={vdd} v(x1.xarr.xc6_13_qb)=0 v(x1.xarr.xc6_14_q)={vdd} v(x1.xarr.xc6_14_qb)=0 v(x1.xarr.xc6_15_q)={vdd} v(x1.xarr.xc6_15_qb)=0
.ic v(x1.xarr.xc7_0_q)={vdd} v(x1.xarr.xc7_0_qb)=0 v(x1.xarr.xc7_1_q)={vdd} v(x1.xarr.xc7_1_qb)=0 v(x1.xarr.xc7_2_q)={vdd} v(x1.xarr.xc7_2_qb)=0 v(x1.xarr.xc7_3_q)={vdd} v(x1.xarr.xc7_3_qb)=0 v(x1.xarr.xc7_4_q)={vdd} v(x1.xarr.xc7_4_qb)=0 v(x1.xarr.xc7_5_q)={vdd} v(x1.xarr.xc7_5_qb)=0 v(x1.xarr.xc7_6_q)={vdd} v(x1.xarr.xc7_6_qb)=0 v(x1.xarr.xc7_7_q)={vdd} v(x1.xarr.xc7_7_qb)=0
.ic v(x1.xarr.xc7_8_q)={vdd} v(x1.xarr.xc7_8_qb)=0 v(x1.xarr.xc7_9_q)={vdd} v(x1.xarr.xc7_9_qb)=0 v(x1.xarr.xc7_10_q)={vdd} v(x1.xarr.xc7_10_qb)=0 v(x1.xarr.xc7_11_q)={vdd} v(x1.xarr.xc7_11_qb)=0 v(x1.xarr.xc7_12_q)={vdd} v(x1.xarr.xc7_12_qb)=0 v(x1.xarr.xc7_13_q)={vdd} v(x1.xarr.xc7_13_qb)=0 v(x1.xarr.xc7_14_q)={vdd} v(x1.xarr.xc7_14_qb)=0 v(x1.xarr.xc7_15_q)={vdd} v(x1.xarr.xc7_15_qb)=0
.ic v(x1.xarr.xc8_0_q)={vdd} v(x1.xarr.xc8_0_qb)=0 v(x1.xarr.xc8_1_q)={vdd} v(x1.xarr.xc8_1_qb)=0 v(x1.xarr.xc8_2_q)={vdd} v(x1.xarr.xc8_2_qb)=0 v(x1.xarr.xc8_3_q)={vdd} v(x1.xarr.xc8_3_qb)=0 v(x1.xarr.xc8_4_q)={vdd} v(x1.xarr.xc8_4_qb)=0 v(x1.xarr.xc8_5_q)={vdd} v(x1.xarr.xc8_5_qb)=0 v(x1.xarr.xc8_6_q)={vdd} v(x1.xarr.xc8_6_qb)=0 v(x1.xarr.xc8_7_q)={vdd} v(x1.xarr.xc8_7_qb)=0
.ic v(x1.xarr.xc8_8_q)={vdd} v(x1.xarr.xc8_8_qb)=0 v(x1.xarr.xc8_9_q)={vdd} v(x1.xarr.xc8_9_qb)=0 v(x1.xarr.xc8_10_q)={vdd} v(x1.xarr.xc8_10_qb)=0 v(x1.xarr.xc8_11_q)={vdd} v(x1.xarr.xc8_11_qb)=0 v(x1.xarr.xc8_12_q)={vdd} v(x1.xarr.xc8_12_qb)=0 v(x1.xarr.xc8_13_q)={vdd} v(x1.xarr.xc8_13_qb)=0 v(x1.xarr.xc8_14_q)={vdd} v(x1.xarr.xc8_14_qb)=0 v(x1.xarr.xc8_15_q)={vdd} v(x1.xarr.xc8_15_qb)=0
.ic v(x1.xarr.xc9_0_q)={vdd} v(x1.xarr.xc9_0_qb)=0 v(x1.xarr.xc9_1_q)={vdd} v(x1.xarr.xc9_1_qb)=0 v(x1.xarr.xc9_2_q)={vdd} v(x1.xarr.xc9_2_qb)=0 v(x1.xarr.xc9_3_q)={vdd} v(x1.xarr.xc9_3_qb)=0 v(x1.xarr.xc9_4_q)={vdd} v(x1.xarr.xc9_4_qb)=0 v(x1.xarr.xc9_5_q)={vdd} v(x1.xarr.xc9_5_qb)=0 v(x1.xarr.xc9_6_q)={vdd} v(x1.xarr.xc9_6_qb)=0 v(x1.xarr.xc9_7_q)={vdd} v(x1.xarr.xc9_7_qb)=0
.ic v(x1.xarr.xc9_8_q)={vdd} v(x1.xarr.xc9_8_qb)=0 v(x1.xarr.xc9_9_q)={vdd} v(x1.xarr.xc9_9_qb)=0 v(x1.xarr.xc9_10_q)={vdd} v(x1.xarr.xc9_10_qb)=0 v(x1.xarr.xc9_11_q)={vdd} v(x1.xarr.xc9_11_qb)=0 v(x1.xarr.xc9_12_q)={vdd} v(x1.xarr.xc9_12_qb)=0 v(x1.xarr.xc9_13_q)={vdd} v(x1.xarr.xc9_13_qb)=0 v(x1.xarr.xc9_14_q)={vdd} v(x1.xarr.xc9_14_qb)=0 v(x1.xarr.xc9_15_q)={vdd} v(x1.xarr.xc9_15_qb)=0
.ic v(x1.xarr.xc10_0_q)={vdd} v(x1.xarr.xc10_0_qb)=0 v(x1.xarr.xc10_1_q)={vdd} v(x1.xarr.xc10_1_qb)=0 v(x1.xarr.xc10_2_q)={vdd} v(x1.xarr.xc10_2_qb)=0 v(x1.xarr.xc10_3_q)={vdd} v(x1.xarr.xc10_3_qb)=0 v(x1.xarr.xc10_4_q)={vdd} v(x1.xarr.xc10_4_qb)=0 v(x1.xarr.xc10_5_q)={vdd} v(x1.xarr.xc10_5_qb)=0 v(x1.xarr.xc10_6_q)={vdd} v(x1.xarr.xc10_6_qb)=0 v(x1.xarr.xc10_7_q)={vdd} v(x1.xarr.xc10_7_qb)=0
.ic v(x1.xarr.xc10_8_q)={vdd} v(x1.xarr.xc10_8_qb)=0 v(x1.xarr.xc10_9_q)={vdd} v(x1.xarr.xc10_9_qb)=0 v(x1.xarr.xc10_10_q)={vdd} v(x1.xarr.xc10_10_qb)=0 v(x1.xarr.xc10_11_q)={vdd} v(x1.xarr.xc10_11_qb)=0 v(x1.xarr.xc10_12_q)={vdd} v(x1.xarr.xc10_12_qb)=0 v(x1.xarr.xc10_13_q)={vdd} v(x1.xarr.xc10_13_qb)=0 v(x1.xarr.xc10_14_q)={vdd} v(x1.xarr.xc10_14_qb)=0 v(x1.xarr.xc10_15_q)={vdd} v(x1.xarr.xc10_15_qb)=0
.ic v(x1.xarr.xc11_0_q)={vdd} v(x1.xarr.xc11_0_qb)=0 v(x1.xarr.xc11_1_q)={vdd} v(x1.xarr.xc11_1_qb)=0 v(x1.xarr.xc11_2_q)={vdd} v(x1.xarr.xc11_2_qb)=0 v(x1.xarr.xc11_3_q)={vdd} v(x1.xarr.xc11_3_qb)=0 v(x1.xarr.xc11_4_q)={vdd} v(x1.xarr.xc11_4_qb)=0 v(x1.xarr.xc11_5_q)={vdd} v(x1.xarr.xc11_5_qb)=0 v(x1.xarr.xc11_6_q)={vdd} v(x1.xarr.xc11_6_qb)=0 v(x1.xarr.xc11_7_q)={vdd} v(x1.xarr.xc11_7_qb)=0
.ic v(x1.xarr.xc11_8_q)={vdd} v(x1.xarr.xc11_8_qb)=0 v(x1.xarr.xc11_9_q)={vdd} v(x1.xarr.xc11_9_qb)=0 v(x1.xarr.xc11_10_q)={vdd} v(x1.xarr.xc11_10_qb)=0 v(x1.xarr.xc11_11_q)={vdd} v(x1.xarr.xc11_11_qb)=0 v(x1.xarr.xc11_12_q)={vdd} v(x1.xarr.xc11_12_qb)=0 v(x1.xarr.xc11_13_q)={vdd} v(x1.xarr.xc11_13_qb)=0 v(x1.xarr.xc11_14_q)={vdd} v(x1.xarr.xc11_14_qb)=0 v(x1.xarr.xc11_15_q)={vdd} v(x1.xarr.xc11_15_qb)=0
.ic v(x1.xarr.xc12_0_q)={vdd} v(x1.xarr.xc12_0_qb)=0 v(x1.xarr.xc12_1_q)={vdd} v(x1.xarr.xc12_1_qb)=0 v(x1.xarr.xc12_2_q)={vdd} v(x1.xarr.xc12_2_qb)=0 v(x1.xarr.xc12_3_q)={vdd} v(x1.xarr.xc12_3_qb)=0 v(x1.xarr.xc12_4_q)={vdd} v(x1.xarr.xc12_4_qb)=0 v(x1.xarr.xc12_5_q)={vdd} v(x1.xarr.xc12_5_qb)=0 v(x1.xarr.xc12_6_q)={vdd} v(x1.xarr.xc12_6_qb)=0 v(x1.xarr.xc12_7_q)={vdd} v(x1.xarr.xc12_7_qb)=0
.ic v(x1.xarr.xc12_8_q)={vdd} v(x1.xarr.xc12_8_qb)=0 v(x1.xarr.xc12_9_q)={vdd} v(x1.xarr.xc12_9_qb)=0 v(x1.xarr.xc12_10_q)={vdd} v(x1.xarr.xc12_10_qb)=0 v(x1.xarr.xc12_11_q)={vdd} v(x1.xarr.xc12_11_qb)=0 v(x1.xarr.xc12_12_q)={vdd} v(x1.xarr.xc12_12_qb)=0 v(x1.xarr.xc12_13_q)={vdd} v(x1.xarr.xc12_13_qb)=0 v(x1.xarr.xc12_14_q)={vdd} v(x1.xarr.xc12_14_qb)=0 v(x1.xarr.xc12_15_q)={vdd} v(x1.xarr.xc12_15_qb)=0
.ic v(x1.xarr.xc13_0_q)={vdd} v(x1.xarr.xc13_0_qb)=0 v(x1.xarr.xc13_1_q)={vdd} v(x1.xarr.xc13_1_qb)=0 v(x1.xarr.xc13_2_q)={vdd} v(x1.xarr.xc13_2_qb)=0 v(x1.xarr.xc13_3_q)={vdd} v(x1.xarr.xc13_3_qb)=0 v(x1.xarr.xc13_4_q)={vdd} v(x1.xarr.xc13_4_qb)=0 v(x1.xarr.xc13_5_q)={vdd} v(x1.xarr.xc13_5_qb)=0 v(x1.xarr.xc13_6_q)={vdd} v(x1.xarr.xc13_6_qb)=0 v(x1.xarr.xc13_7_q)={vdd} v(x1.xarr.xc13_7_qb)=0
.ic v(x1.xarr.xc13_8_q)={vdd} v(x1.xarr.xc13_8_qb)=0 v(x1.xarr.xc13_9_q)={vdd} v(x1.xarr.xc13_9_qb)=0 v(x1.xarr.xc13_10_q)={vdd} v(x1.xarr.xc13_10_qb)=0 v(x1.xarr.xc13_11_q)={vdd} v(x1.xarr.xc13_11_qb)=0 v(x1.xarr.xc13_12_q)={vdd} v(x1.xarr.xc13_12_qb)=0 v(x1.xarr.xc13_13_q)={vdd} v(x1.xarr.xc13_13_qb)=0 v(x1.xarr.xc13_14_q)={vdd} v(x1.xarr.xc13_14_qb)=0 v(x1.xarr.xc13_15_q)={vdd} v(x1.xarr.xc13_15_qb)=0
.ic v(x1.xarr.xc14_0_q)={vdd} v(x1.xarr.xc14_0_qb)=0 v(x1.xarr.xc14_1_q)={vdd} v(x1.xarr.xc14_1_qb)=0 v(x1.xarr.xc14_2_q)={vdd} v(x1.xarr.xc14_2_qb)=0 v(x1.xarr.xc14_3_q)={vdd} v(x1.xarr.xc14_3_qb)=0 v(x1.xarr.xc14_4_q)={vdd} v(x1.xarr.xc14_4_qb)=0 v(x1.xarr.xc14_5_q)={vdd} v(x1.xarr.xc14_5_qb)=0 v(x1.xarr.xc14_6_q)={vdd} v(x1.xarr.xc14_6_qb)=0 v(x1.xarr.xc14_7_q)={vdd} v(x1.xarr.xc14_7_qb)=0
.ic v(x1.xarr.xc14_8_q)={vdd} v(x1.xarr.xc14_8_qb)=0 v(x1.xarr.xc14_9_q)={vdd} v(x1.xarr.xc14_9_qb)=0 v(x1.xarr.xc14_10_q)={vdd} v(x1.xarr.xc14_10_qb)=0 v(x1.xarr.xc14_11_q)={vdd} v(x1.xarr.xc14_11_qb)=0 v(x1.xarr.xc14_12_q)={vdd} v(x1.xarr.xc14_12_qb)=0 v(x1.xarr.xc14_13_q)={vdd} v(x1.xarr.xc14_13_qb)=0 v(x1.xarr.xc14_14_q)={vdd} v(x1.xarr.xc14_14_qb)=0 v(x1.xarr.xc14_15_q)={vdd} v(x1.xarr.xc14_15_qb)=0
.ic v(x1.xarr.xc15_0_q)={vdd} v(x1.xarr.xc15_0_qb)=0 v(x1.xarr.xc15_1_q)={vdd} v(x1.xarr.xc15_1_qb)=0 v(x1.xarr.xc15_2_q)={vdd} v(x1.xarr.xc15_2_qb)=0 v(x1.xarr.xc15_3_q)={vdd} v(x1.xarr.xc15_3_qb)=0 v(x1.xarr.xc15_4_q)={vdd} v(x1.xarr.xc15_4_qb)=0 v(x1.xarr.xc15_5_q)={vdd} v(x1.xarr.xc15_5_qb)=0 v(x1.xarr.xc15_6_q)={vdd} v(x1.xarr.xc15_6_qb)=0 v(x1.xarr.xc15_7_q)={vdd} v(x1.xarr.xc15_7_qb)=0
.ic v(x1.xarr.xc15_8_q)={vdd} v(x1.xarr.xc15_8_qb)=0 v(x1.xarr.xc15_9_q)={vdd} v(x1.xarr.xc15_9_qb)=0 v(x1.xarr.xc15_10_q)={vdd} v(x1.xarr.xc15_10_qb)=0 v(x1.xarr.xc15_11_q)={vdd} v(x1.xarr.xc15_11_qb)=0 v(x1.xarr.xc15_12_q)={vdd} v(x1.xarr.xc15_12_qb)=0 v(x1.xarr.xc15_13_q)={vdd} v(x1.xarr.xc15_13_qb)=0 v(x1.xarr.xc15_14_q)={vdd} v(x1.xarr.xc15_14_qb)=0 v(x1.xarr.xc15_15_q)={vdd} v(x1.xarr.xc15_15_qb)=0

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
let vdd_out = -1e6*sb_ivdd
let vddb_out = -1e6*sb_ivddb
let vdds_out = -1e6*sb_ivdds
echo "standby signed (uA delivered): vdd $&vdd_out vddb $&vddb_out vdds $&vdds_out"
let vdd_ua = abs(vdd_out)
let vddb_ua = abs(vddb_out)
let vdds_ua = abs(vdds_out)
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
