MagazineSRAM ramp: word lines, rail current, well bias and a first access while VDD, VDDB and VDDS ramp in each order
.include "$ROOT/macro/sram_macro.sp"
.include "$ROOT/benches/pins.sp"

* ramp start of each supply; the control block below sets them for each of the six orders
.param tvdd = 20n
.param tvddb = 420n
.param tvdds = 820n
.param tramp = 100n
.param tlast = {max(tvdd, max(tvddb, tvdds)) + tramp}

* First access after the last ramp: two idle edges, then a write of word 21 200 ns after
* the last supply has reached its level (the datasheet's wait), and a read of it, at the
* macro's cycles.
.param tw = {vdd < 0.95 ? 60n : 30n}
.param tr = {vdd < 0.95 ? 25n : 12n}
.param ti = {vdd < 0.95 ? 10n : 8n}
.param te1 = {tlast + 200n - 2*ti}
.param te2 = {te1 + ti}
.param te3 = {te2 + ti}
.param te4 = {te3 + tw}
.param tend = {te4 + tr}
.param th = 1.5n
.param te = 0.1n
.param tchg = {th + te + 1n}
* data 0xA5, or 0x5A when dinv = 1
.param dinv = 0

* supplies
VDD vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
VDDB vddb_src 0 pwl(0 0 {tvddb} 0 {tvddb+tramp} {vdd+vboost})
VDDS vdds_src 0 pwl(0 0 {tvdds} 0 {tvdds+tramp} {vdd+vscreen})
XFB vddb_src vddb supply_feed
XFS vdds_src vdds supply_feed

* pins, idle through the ramps (EN = 0, CLK low); the drivers sit on the macro's VDD, as
* the chip's logic does
VCLK clk_in 0 pwl(0 0 {te1} 0 {te1+te} {vdd} {te1+th} {vdd} {te1+th+te} 0
+ {te2} 0 {te2+te} {vdd} {te2+th} {vdd} {te2+th+te} 0
+ {te3} 0 {te3+te} {vdd} {te3+th} {vdd} {te3+th+te} 0
+ {te4} 0 {te4+te} {vdd} {te4+th} {vdd} {te4+th+te} 0)
VEN en_in 0 pwl(0 0 {te2+tchg} 0 {te2+tchg+te} {vdd})
VWE we_in 0 pwl(0 0 {te2+tchg} 0 {te2+tchg+te} {vdd} {te3+tchg} {vdd} {te3+tchg+te} 0)
VD1 d_one 0 {vdd*(1-dinv)}
VD0 d_zero 0 {vdd*dinv}
VLO lo 0 0
VHI hi 0 {vdd}
XDCK clk_in clk vdd 0 pin_drv
XDEN en_in en vdd 0 pin_drv
XDWE we_in we vdd 0 pin_drv
XDSC lo scr vdd 0 pin_drv
* SLEEP held low: the macro stays awake
XPSL 0 slp vdd 0 pin_drv
XDA0 hi a0 vdd 0 pin_drv
XDA1 lo a1 vdd 0 pin_drv
XDA2 hi a2 vdd 0 pin_drv
XDA3 lo a3 vdd 0 pin_drv
XDA4 hi a4 vdd 0 pin_drv
XDD0 d_one d0 vdd 0 pin_drv
XDD1 d_zero d1 vdd 0 pin_drv
XDD2 d_one d2 vdd 0 pin_drv
XDD3 d_zero d3 vdd 0 pin_drv
XDD4 d_zero d4 vdd 0 pin_drv
XDD5 d_one d5 vdd 0 pin_drv
XDD6 d_zero d6 vdd 0 pin_drv
XDD7 d_one d7 vdd 0 pin_drv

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

* exact times for the control block
VTE1 nte1 0 {te1}
VTE4 nte4 0 {te4}
VTR ntr 0 {tr}

.tran 1n {tend} 0 1n

.control
save v(vdd) v(vddb) v(vdds) v(x1.xrow.vwl) v(x1.xrow.vwell) v(x1.xrow.vsup) i(vddb) i(vdds)
save v(nte1) v(nte4) v(ntr) v(x1.rwlr) v(x1.wwlr) v(x1.rst)
save v(x1.rwl0) v(x1.rwl1) v(x1.rwl2) v(x1.rwl3) v(x1.rwl4) v(x1.rwl5) v(x1.rwl6) v(x1.rwl7)
save v(x1.rwl8) v(x1.rwl9) v(x1.rwl10) v(x1.rwl11) v(x1.rwl12) v(x1.rwl13) v(x1.rwl14) v(x1.rwl15)
save v(x1.wwl0) v(x1.wwl1) v(x1.wwl2) v(x1.wwl3) v(x1.wwl4) v(x1.wwl5) v(x1.wwl6) v(x1.wwl7)
save v(x1.wwl8) v(x1.wwl9) v(x1.wwl10) v(x1.wwl11) v(x1.wwl12) v(x1.wwl13) v(x1.wwl14) v(x1.wwl15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let wl_max = -1
let rail_max = -1
let bias_max = -1
let access_errors = 0
let order = 0
* ramp starts (ns) of VDD, VDDB, VDDS for the six orders
let starts = vector(18)
compose starts values 20 420 820  20 820 420  420 20 820  820 20 420  420 820 20  820 420 20
* bits of 0xA5, b0 first
let pattern = vector(8)
compose pattern values 1 0 1 0 0 1 0 1
while order < 6
  let s1 = starts[3*order]*1e-9
  let s2 = starts[3*order+1]*1e-9
  let s3 = starts[3*order+2]*1e-9
  let inv = order - 2*floor(order/2)
  alterparam tvdd = $&s1
  alterparam tvddb = $&s2
  alterparam tvdds = $&s3
  alterparam dinv = $&inv
  reset
  run
  let te1 = v(nte1)[0]
  let te4 = v(nte4)[0]
  let trd = v(ntr)[0]

* highest word line while the supplies ramp, up to the first idle edge
  let ramping = time lt te1
  let wl = max(v(x1.rwlr), v(x1.wwlr))
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wl = max(wl, max(v(x1.rwl{$r}), v(x1.wwl{$r})))
  end
  let top = vecmax(wl*ramping)

* steady current between the boosted rails: VDDS's supply with two supplies up, before the
* third ramps (the 90 ns before its start, 300 ns after the second has reached its level)
  let sl = max(s1, max(s2, s3))
  let wa = sl - 95e-9
  let wb = sl - 5e-9
  meas tran ids avg i(vdds) from=$&wa to=$&wb
  meas tran idb avg i(vddb) from=$&wa to=$&wb
  let rail = max(abs(ids), abs(idb)) * 1e6

* forward bias of a p+ diffusion against its n-well: the VDDS header and the VWELL switches
* (VDDS, VDDB, VWL, VSUP in the well VWELL), and the VDDB header's drain VWL in the well VDDB
  let bias = max(max(v(vdds), v(vddb)), max(v(x1.xrow.vwl), v(x1.xrow.vsup))) - v(x1.xrow.vwell)
  let bias = vecmax(max(bias, v(x1.xrow.vwl) - v(vddb)))

* the read's Q, 1 ns before the cycle ends; a Q not found counts as wrong
  let tq = te4 + trd - 1e-9
  let vd = v(vdd)[length(v(vdd))-1]
  let wrong = 0
  let b = 0
  while b < 8
    set bb = "$&b"
    let qv = -1e9
    meas tran qv find v(q$bb) at=$&tq
    let want = abs(pattern[b] - inv)
    if qv < -1e8
      let wrong = wrong + 1
    else
      if (qv > 0.5*vd) ne (want > 0.5)
        let wrong = wrong + 1
      end
    end
    let b = b + 1
  end
  echo "ramp order $&order: wl_max_v $&top rail_ua $&rail vdds_ua $&ids vddb_ua $&idb well_bias_v $&bias access_errors $&wrong"
  let wl_max = max(wl_max, top)
  let rail_max = max(rail_max, rail)
  let bias_max = max(bias_max, bias)
  let access_errors = access_errors + wrong
  let order = order + 1
end
echo "wl_max_v = $&wl_max"
echo "rail_ua = $&rail_max"
echo "well_bias_v = $&bias_max"
echo "access_errors = $&access_errors"
.endc
.end
