MagazineSRAM model: read access of the whole macro, short form of the read bench
.include $ROOT/macro/sram_macro.sp
.include $ROOT/benches/pins.sp

* The read bench's stimulus on row 15 (A[4:1] = 1111), word 31 the odd columns and word 30
* the even ones, with the README's cycles in place of its 30 and 60 ns ones:
*   edge k  0  1  2  3  4  5  6
*   op      -  -  W  R  W  R  R       (- = idle, EN = 0)
*   word          31 31 30 30 31
*   data          FF FF 00 00 FF
* Edges 0 and 1 are idle and the first access is at 70 ns, since the access state may come
* up set and run one access. Read 3 starts from Q's power-up state and is not timed; read 5
* (0x00 right after its write, every Q falls) and read 6 (every Q rises) are.
.param tw = {vdd < 0.95 ? 60n : 40n}
.param tr = {vdd < 0.95 ? 25n : 16n}
.param thigh = 1.5n
.param tedge = 0.1n
.param e0 = 10n
.param e1 = 40n
.param e2 = 70n
.param e3 = {e2 + tw}
.param e4 = {e3 + tr}
.param e5 = {e4 + tw}
.param e6 = {e5 + tr}
.param tend = {e6 + tr}
* inputs of edge k change 1 ns after edge k-1's clock falls
.param s2 = {e1 + thigh + 1n}
.param s3 = {e2 + thigh + 1n}
.param s4 = {e3 + thigh + 1n}
.param s5 = {e4 + thigh + 1n}
.param s6 = {e5 + thigh + 1n}

VDD  vdd  0 {vdd}
VDDP vddp 0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed
* the deck's own edge times, written out with the waveforms
VE5 ne5 0 {e5}
VE6 ne6 0 {e6}
VEE nend 0 {tend}

VCLK clki 0 pwl(0 0 {e0} 0 {e0+tedge} {vdd} {e0+thigh} {vdd} {e0+thigh+tedge} 0
+ {e1} 0 {e1+tedge} {vdd} {e1+thigh} {vdd} {e1+thigh+tedge} 0
+ {e2} 0 {e2+tedge} {vdd} {e2+thigh} {vdd} {e2+thigh+tedge} 0
+ {e3} 0 {e3+tedge} {vdd} {e3+thigh} {vdd} {e3+thigh+tedge} 0
+ {e4} 0 {e4+tedge} {vdd} {e4+thigh} {vdd} {e4+thigh+tedge} 0
+ {e5} 0 {e5+tedge} {vdd} {e5+thigh} {vdd} {e5+thigh+tedge} 0
+ {e6} 0 {e6+tedge} {vdd} {e6+thigh} {vdd} {e6+thigh+tedge} 0)
VEN  eni  0 pwl(0 0 {s2} 0 {s2+tedge} {vdd})
VWE  wei  0 pwl(0 {vdd} {s3} {vdd} {s3+tedge} 0 {s4} 0 {s4+tedge} {vdd} {s5} {vdd} {s5+tedge} 0)
VA0  a0i  0 pwl(0 {vdd} {s4} {vdd} {s4+tedge} 0 {s6} 0 {s6+tedge} {vdd})
VAH  ahi  0 {vdd}
VD   di   0 pwl(0 {vdd} {s4} {vdd} {s4+tedge} 0)
VSCR scri 0 0
XPCK clki clk vddp 0 pin_drv
XPEN eni en vddp 0 pin_drv
XPWE wei we vddp 0 pin_drv
XPA0 a0i a0 vddp 0 pin_drv
XPA1 ahi a1 vddp 0 pin_drv
XPA2 ahi a2 vddp 0 pin_drv
XPA3 ahi a3 vddp 0 pin_drv
XPA4 ahi a4 vddp 0 pin_drv
XPD0 di d0 vddp 0 pin_drv
XPD1 di d1 vddp 0 pin_drv
XPD2 di d2 vddp 0 pin_drv
XPD3 di d3 vddp 0 pin_drv
XPD4 di d4 vddp 0 pin_drv
XPD5 di d5 vddp 0 pin_drv
XPD6 di d6 vddp 0 pin_drv
XPD7 di d7 vddp 0 pin_drv
XPSC scri scr vddp 0 pin_drv
* SLEEP held low: the macro stays awake
XPSL 0 slp vddp 0 pin_drv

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

.tran 0.1n {tend} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ne5) v(ne6) v(nend)
run
wrdata read.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(ne5) v(ne6) v(nend)
.endc
.end
