MagazineSRAM model: a 21 ns write cycle through the whole macro at tt
.include $ROOT/macro/sram_macro.sp
.include $ROOT/benches/pins.sp

* Writes at the datasheet's 30 ns cycle, then two writes 21 ns apart, the second followed
* 21 ns later by reads at the 12 ns cycle (1.0 V). Word 5 is row 2, odd columns; word 10 is
* row 5, even columns, so every address bit but A4 changes from one access to the next.
*   edge k  0  1  2   3   4   5   6   7   8   9
*   op      -  -  W   W   W   W   R   R   R   R      (- = idle, EN = 0)
*   word          5   10  5   10  5   10  5   10
*   data          3C  A5  C3  5A
*   cycle   30 30 30  30  21  21  12  12  12  12 ns
* Reads 6 and 7 follow the short cycles; reads 8 and 9 show what the array holds. Run once
* with the model bench's header and netlist; it is not a sign-off bench.
.param tw = 30n
.param tr = 12n
.param tshort = 21n
.param thigh = 1.5n
.param tedge = 0.1n
.param e0 = 10n
.param e1 = {e0 + 30n}
.param e2 = {e1 + 30n}
.param e3 = {e2 + tw}
.param e4 = {e3 + tw}
.param e5 = {e4 + tshort}
.param e6 = {e5 + tshort}
.param e7 = {e6 + tr}
.param e8 = {e7 + tr}
.param e9 = {e8 + tr}
.param tend = {e9 + tr}
* inputs of edge k change 1 ns after edge k-1's clock falls
.param s1 = {e0 + thigh + 1n}
.param s2 = {e1 + thigh + 1n}
.param s3 = {e2 + thigh + 1n}
.param s4 = {e3 + thigh + 1n}
.param s5 = {e4 + thigh + 1n}
.param s6 = {e5 + thigh + 1n}
.param s7 = {e6 + thigh + 1n}
.param s8 = {e7 + thigh + 1n}
.param s9 = {e8 + thigh + 1n}
VCLK clki 0 pwl(0 0
+ {e0} 0 {e0+tedge} {vdd} {e0+thigh} {vdd} {e0+thigh+tedge} 0
+ {e1} 0 {e1+tedge} {vdd} {e1+thigh} {vdd} {e1+thigh+tedge} 0
+ {e2} 0 {e2+tedge} {vdd} {e2+thigh} {vdd} {e2+thigh+tedge} 0
+ {e3} 0 {e3+tedge} {vdd} {e3+thigh} {vdd} {e3+thigh+tedge} 0
+ {e4} 0 {e4+tedge} {vdd} {e4+thigh} {vdd} {e4+thigh+tedge} 0
+ {e5} 0 {e5+tedge} {vdd} {e5+thigh} {vdd} {e5+thigh+tedge} 0
+ {e6} 0 {e6+tedge} {vdd} {e6+thigh} {vdd} {e6+thigh+tedge} 0
+ {e7} 0 {e7+tedge} {vdd} {e7+thigh} {vdd} {e7+thigh+tedge} 0
+ {e8} 0 {e8+tedge} {vdd} {e8+thigh} {vdd} {e8+thigh+tedge} 0
+ {e9} 0 {e9+tedge} {vdd} {e9+thigh} {vdd} {e9+thigh+tedge} 0)
VEN eni 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd})
VWE wei 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s6} {1*vdd} {s6+tedge} {0*vdd})
VA0 a0i 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s3} {1*vdd} {s3+tedge} {0*vdd}
+ {s4} {0*vdd} {s4+tedge} {1*vdd}
+ {s5} {1*vdd} {s5+tedge} {0*vdd}
+ {s6} {0*vdd} {s6+tedge} {1*vdd}
+ {s7} {1*vdd} {s7+tedge} {0*vdd}
+ {s8} {0*vdd} {s8+tedge} {1*vdd}
+ {s9} {1*vdd} {s9+tedge} {0*vdd})
VA1 a1i 0 pwl(0 {0*vdd}
+ {s3} {0*vdd} {s3+tedge} {1*vdd}
+ {s4} {1*vdd} {s4+tedge} {0*vdd}
+ {s5} {0*vdd} {s5+tedge} {1*vdd}
+ {s6} {1*vdd} {s6+tedge} {0*vdd}
+ {s7} {0*vdd} {s7+tedge} {1*vdd}
+ {s8} {1*vdd} {s8+tedge} {0*vdd}
+ {s9} {0*vdd} {s9+tedge} {1*vdd})
VA2 a2i 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s3} {1*vdd} {s3+tedge} {0*vdd}
+ {s4} {0*vdd} {s4+tedge} {1*vdd}
+ {s5} {1*vdd} {s5+tedge} {0*vdd}
+ {s6} {0*vdd} {s6+tedge} {1*vdd}
+ {s7} {1*vdd} {s7+tedge} {0*vdd}
+ {s8} {0*vdd} {s8+tedge} {1*vdd}
+ {s9} {1*vdd} {s9+tedge} {0*vdd})
VA3 a3i 0 pwl(0 {0*vdd}
+ {s3} {0*vdd} {s3+tedge} {1*vdd}
+ {s4} {1*vdd} {s4+tedge} {0*vdd}
+ {s5} {0*vdd} {s5+tedge} {1*vdd}
+ {s6} {1*vdd} {s6+tedge} {0*vdd}
+ {s7} {0*vdd} {s7+tedge} {1*vdd}
+ {s8} {1*vdd} {s8+tedge} {0*vdd}
+ {s9} {0*vdd} {s9+tedge} {1*vdd})
VA4 a4i 0 pwl(0 {0*vdd})
VD0 d0i 0 pwl(0 {0*vdd}
+ {s3} {0*vdd} {s3+tedge} {1*vdd}
+ {s5} {1*vdd} {s5+tedge} {0*vdd})
VD1 d1i 0 pwl(0 {0*vdd}
+ {s4} {0*vdd} {s4+tedge} {1*vdd})
VD2 d2i 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s4} {1*vdd} {s4+tedge} {0*vdd})
VD3 d3i 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s3} {1*vdd} {s3+tedge} {0*vdd}
+ {s5} {0*vdd} {s5+tedge} {1*vdd})
VD4 d4i 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s3} {1*vdd} {s3+tedge} {0*vdd}
+ {s5} {0*vdd} {s5+tedge} {1*vdd})
VD5 d5i 0 pwl(0 {0*vdd}
+ {s2} {0*vdd} {s2+tedge} {1*vdd}
+ {s4} {1*vdd} {s4+tedge} {0*vdd})
VD6 d6i 0 pwl(0 {0*vdd}
+ {s4} {0*vdd} {s4+tedge} {1*vdd})
VD7 d7i 0 pwl(0 {0*vdd}
+ {s3} {0*vdd} {s3+tedge} {1*vdd}
+ {s5} {1*vdd} {s5+tedge} {0*vdd})
* The stimulus above was written out by this Python, kept here as its generator:
*   seq = [("-", 0, 0, "30n"), ("-", 0, 0, "30n"), ("W", 5, 0x3C, "tw"), ("W", 10, 0xA5, "tw"),
*          ("W", 5, 0xC3, "tshort"), ("W", 10, 0x5A, "tshort"), ("R", 5, 0x5A, "tr"),
*          ("R", 10, 0x5A, "tr"), ("R", 5, 0x5A, "tr"), ("R", 10, 0x5A, "tr")]
*   print(".param e0 = 10n")
*   for k in range(1, len(seq)):
*     print(f".param e{k} = {{e{k-1} + {seq[k-1][3]}}}")
*   print(f".param tend = {{e{len(seq)-1} + tr}}")
*   for k in range(1, len(seq)):
*     print(f".param s{k} = {{e{k-1} + thigh + 1n}}")
*   clk = ["VCLK clki 0 pwl(0 0"] + [f"+ {{e{k}}} 0 {{e{k}+tedge}} {{vdd}} {{e{k}+thigh}} {{vdd}} "
*          f"{{e{k}+thigh+tedge}} 0" for k in range(len(seq))]
*   print("\n".join(clk) + ")")
*   def pwl(name, node, values):
*     out = [f"{name} {node} 0 pwl(0 {{{values[0]}*vdd}}"]
*     out += [f"+ {{s{k}}} {{{values[k-1]}*vdd}} {{s{k}+tedge}} {{{values[k]}*vdd}}"
*             for k in range(1, len(values)) if values[k] != values[k - 1]]
*     print("\n".join(out) + ")")
*   pwl("VEN", "eni", [int(op != "-") for op, _, _, _ in seq])
*   pwl("VWE", "wei", [int(op == "W") for op, _, _, _ in seq])
*   for b in range(5):
*     pwl(f"VA{b}", f"a{b}i", [(w >> b) & 1 for _, w, _, _ in seq])
*   for b in range(8):
*     pwl(f"VD{b}", f"d{b}i", [(d >> b) & 1 for _, _, d, _ in seq])

VDD  vdd  0 {vdd}
VDDP vddp 0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed
VSCR scri 0 0
XPCK clki clk vddp 0 pin_drv
XPEN eni en vddp 0 pin_drv
XPWE wei we vddp 0 pin_drv
XPA0 a0i a0 vddp 0 pin_drv
XPA1 a1i a1 vddp 0 pin_drv
XPA2 a2i a2 vddp 0 pin_drv
XPA3 a3i a3 vddp 0 pin_drv
XPA4 a4i a4 vddp 0 pin_drv
XPD0 d0i d0 vddp 0 pin_drv
XPD1 d1i d1 vddp 0 pin_drv
XPD2 d2i d2 vddp 0 pin_drv
XPD3 d3i d3 vddp 0 pin_drv
XPD4 d4i d4 vddp 0 pin_drv
XPD5 d5i d5 vddp 0 pin_drv
XPD6 d6i d6 vddp 0 pin_drv
XPD7 d7i d7 vddp 0 pin_drv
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
save v(clk) v(x1.act) v(x1.wwl2) v(x1.wwl5) v(x1.rwl2) v(x1.rwl5) v(x1.strobe)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(x1.xarr.xc2_1_q) v(x1.xarr.xc2_3_q) v(x1.xarr.xc2_5_q) v(x1.xarr.xc2_7_q)
save v(x1.xarr.xc2_9_q) v(x1.xarr.xc2_11_q) v(x1.xarr.xc2_13_q) v(x1.xarr.xc2_15_q)
save v(x1.xarr.xc5_0_q) v(x1.xarr.xc5_2_q) v(x1.xarr.xc5_4_q) v(x1.xarr.xc5_6_q)
save v(x1.xarr.xc5_8_q) v(x1.xarr.xc5_10_q) v(x1.xarr.xc5_12_q) v(x1.xarr.xc5_14_q)
run
wrdata cycle.txt v(clk) v(x1.act) v(x1.wwl2) v(x1.wwl5) v(x1.rwl2) v(x1.rwl5) v(x1.strobe)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(x1.xarr.xc2_1_q) v(x1.xarr.xc2_3_q) v(x1.xarr.xc2_5_q) v(x1.xarr.xc2_7_q)
+ v(x1.xarr.xc2_9_q) v(x1.xarr.xc2_11_q) v(x1.xarr.xc2_13_q) v(x1.xarr.xc2_15_q)
+ v(x1.xarr.xc5_0_q) v(x1.xarr.xc5_2_q) v(x1.xarr.xc5_4_q) v(x1.xarr.xc5_6_q)
+ v(x1.xarr.xc5_8_q) v(x1.xarr.xc5_10_q) v(x1.xarr.xc5_12_q) v(x1.xarr.xc5_14_q)
.endc
.end
