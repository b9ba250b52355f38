MagazineSRAM cycles: back-to-back accesses at the minimum cycles of the supply's timing column

.include $ROOT/macro/sram_macro.sp
.include $ROOT/benches/pins.sp

* Minimum cycles of the timing column, 0.9 V and 1.0 to 1.1 V
.param tw = {vdd < 0.95 ? 60n : 40n}
.param tr = {vdd < 0.95 ? 25n : 16n}
.param ti = {vdd < 0.95 ? 10n : 8n}
.param thigh = 1.5n
.param te = 0.1n

* Accesses at edges k = 1 to 9 after two idle edges at 5 and 15 ns (EN = 0); the first
* access waits until 70 ns, since the access state may power up set and run one access.
* Word w is row w/2 (row 15 is the far end of every bitline); A0 picks the word of a row.
*   k     1     2     3     4     5     6     7      8     9
*   op    W     W     R     W     R     R     idle   R     R
*   word  30    2     30    31    2     31    4      2     30
*   data  00    CA    00    FF    CA    FF    37     CA    00
* Orders: a write after a write to a far row (15 to 1), a read after a write (1 to 15), a
* write of ones after a read (the other word of the row), reads after reads to far rows,
* and a read after an idle edge with junk on the pins (row 2, WE = 1), which decodes the
* row of word 2 from that of word 4 in the idle cycle's set-up alone.
.param e1 = 70n
.param e2 = {e1 + tw}
.param e3 = {e2 + tw}
.param e4 = {e3 + tr}
.param e5 = {e4 + tw}
.param e6 = {e5 + tr}
.param e7 = {e6 + tr}
.param e8 = {e7 + ti}
.param e9 = {e8 + tr}
.param tend = {e9 + tr}

* inputs for edge k + 1 change 1 ns after CLK of edge k falls
.param c0 = {15n + thigh + te + 1n}
.param c1 = {e1 + thigh + te + 1n}
.param c2 = {e2 + thigh + te + 1n}
.param c3 = {e3 + thigh + te + 1n}
.param c4 = {e4 + thigh + te + 1n}
.param c5 = {e5 + thigh + te + 1n}
.param c6 = {e6 + thigh + te + 1n}
.param c7 = {e7 + thigh + te + 1n}
.param c8 = {e8 + thigh + te + 1n}

* supplies
VDD  vdd  0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed

* ideal levels, each driven onto its pin by pin_drv
VCLK clki 0 pwl(0 0 5n 0 {5n+te} {vdd} {5n+thigh} {vdd} {5n+thigh+te} 0
+ 15n 0 {15n+te} {vdd} {15n+thigh} {vdd} {15n+thigh+te} 0
+ {e1} 0 {e1+te} {vdd} {e1+thigh} {vdd} {e1+thigh+te} 0
+ {e2} 0 {e2+te} {vdd} {e2+thigh} {vdd} {e2+thigh+te} 0
+ {e3} 0 {e3+te} {vdd} {e3+thigh} {vdd} {e3+thigh+te} 0
+ {e4} 0 {e4+te} {vdd} {e4+thigh} {vdd} {e4+thigh+te} 0
+ {e5} 0 {e5+te} {vdd} {e5+thigh} {vdd} {e5+thigh+te} 0
+ {e6} 0 {e6+te} {vdd} {e6+thigh} {vdd} {e6+thigh+te} 0
+ {e7} 0 {e7+te} {vdd} {e7+thigh} {vdd} {e7+thigh+te} 0
+ {e8} 0 {e8+te} {vdd} {e8+thigh} {vdd} {e8+thigh+te} 0
+ {e9} 0 {e9+te} {vdd} {e9+thigh} {vdd} {e9+thigh+te} 0)
VEN  eni  0 pwl(0 0 {c0} 0 {c0+te} {vdd} {c6} {vdd} {c6+te} 0 {c7} 0 {c7+te} {vdd})
VWE  wei  0 pwl(0 {vdd} {c2} {vdd} {c2+te} 0 {c3} 0 {c3+te} {vdd} {c4} {vdd} {c4+te} 0
+ {c6} 0 {c6+te} {vdd} {c7} {vdd} {c7+te} 0)
VA0  a0i  0 pwl(0 0 {c3} 0 {c3+te} {vdd} {c4} {vdd} {c4+te} 0 {c5} 0 {c5+te} {vdd}
+ {c6} {vdd} {c6+te} 0)
VA1  a1i  0 pwl(0 {vdd} {c6} {vdd} {c6+te} 0 {c7} 0 {c7+te} {vdd})
VA2  a2i  0 pwl(0 {vdd} {c1} {vdd} {c1+te} 0 {c2} 0 {c2+te} {vdd} {c4} {vdd} {c4+te} 0
+ {c5} 0 {c5+te} {vdd} {c7} {vdd} {c7+te} 0 {c8} 0 {c8+te} {vdd})
VA34 a34i 0 pwl(0 {vdd} {c1} {vdd} {c1+te} 0 {c2} 0 {c2+te} {vdd} {c4} {vdd} {c4+te} 0
+ {c5} 0 {c5+te} {vdd} {c6} {vdd} {c6+te} 0 {c8} 0 {c8+te} {vdd})
* data bits: D0, D2, D4, D5 (DA); D1 (DB); D3, D6, D7 (DC)
VDA  dai  0 pwl(0 0 {c3} 0 {c3+te} {vdd})
VDB  dbi  0 pwl(0 0 {c1} 0 {c1+te} {vdd})
VDC  dci  0 pwl(0 0 {c1} 0 {c1+te} {vdd} {c6} {vdd} {c6+te} 0)
VSCR scri 0 0
XPCK clki clk vdd 0 pin_drv
XPEN eni en vdd 0 pin_drv
XPWE wei we vdd 0 pin_drv
XPA0 a0i a0 vdd 0 pin_drv
XPA1 a1i a1 vdd 0 pin_drv
XPA2 a2i a2 vdd 0 pin_drv
XPA3 a34i a3 vdd 0 pin_drv
XPA4 a34i a4 vdd 0 pin_drv
XPD0 dai d0 vdd 0 pin_drv
XPD1 dbi d1 vdd 0 pin_drv
XPD2 dai d2 vdd 0 pin_drv
XPD3 dci d3 vdd 0 pin_drv
XPD4 dai d4 vdd 0 pin_drv
XPD5 dai d5 vdd 0 pin_drv
XPD6 dci d6 vdd 0 pin_drv
XPD7 dci d7 vdd 0 pin_drv
XPSC scri scr vdd 0 pin_drv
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

* edge times for the control block, as the deck computed them
VE1 ne1 0 {e1}
VE2 ne2 0 {e2}
VE3 ne3 0 {e3}
VE4 ne4 0 {e4}
VE5 ne5 0 {e5}
VE6 ne6 0 {e6}
VE7 ne7 0 {e7}
VE8 ne8 0 {e8}
VE9 ne9 0 {e9}
VEND nend 0 {tend}

* Simulate as the checkerboard decks do (no device bypass, 0.5 ns step cap), so that one
* read gives one access in every bench: with a 0.2 ns cap this deck's worst read at ss_cold
* came out 0.13 ns earlier (10.51 against 10.64 ns).
.option bypass=0
.tran 1n {tend} 0 0.5n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) v(x1.wdog)
save v(x1.xctrl.done) v(ne1) v(ne2) v(ne3) v(ne4) v(ne5) v(ne6) v(ne7) v(ne8) v(ne9) v(nend)
run

let tmp = 0.5*v(vdd)[0]
set half = "$&tmp"

* reads: edge k, its start and the next edge, data, the data of the read before (-1: none)
compose rdk values 3 5 6 8 9
compose rdd values 0 202 255 202 0
compose rdp values -1 0 202 255 202
let rds = vector(5)
let rdn = vector(5)
let rds[0] = v(ne3)[0]
let rdn[0] = v(ne4)[0]
let rds[1] = v(ne5)[0]
let rdn[1] = v(ne6)[0]
let rds[2] = v(ne6)[0]
let rdn[2] = v(ne7)[0]
let rds[3] = v(ne8)[0]
let rdn[3] = v(ne9)[0]
let rds[4] = v(ne9)[0]
let rdn[4] = v(nend)[0]

let errors = 0
let nfail = 0
let access = -1
let i = 0
while i < length(rdk)
  let ta = rds[i]
  let tb = rdn[i]
  let tf = tb - 0.5e-9
  set tas = "$&ta"
  set tbs = "$&tb"
  set tfs = "$&tf"
  let kv = rdk[i]
  set kk = "$&kv"

* CLK at the macro's pin
  let tclk = -1
  meas tran tclk when v(clk)=$half rise=1 from=$tas to=$tbs
  if tclk < 0
    echo "cycles_note: CLK not found in read k = $kk"
    let nfail = nfail + 1
  end

* each bit at the end of the cycle, and the last crossing of every bit that changes
  let b = 0
  let want = rdd[i]
  let before = rdp[i]
  while b < 8
    set bb = "$&b"
    let bit = floor(want/2) ne want/2
    let was = -1
    if before >= 0
      let was = floor(before/2) ne before/2
    end
    let qend = -99
    meas tran qend find v(q$bb) at=$tfs
    if qend < -50
      echo "cycles_note: Q$bb not found at the end of read k = $kk"
      let nfail = nfail + 1
      let errors = errors + 1
    else
      if (qend > $half) ne bit
        echo "cycles_note: Q$bb wrong at the end of read k = $kk"
        let errors = errors + 1
      end
    end
    if (was >= 0) & (was ne bit)
      let tq = -1
      meas tran tq when v(q$bb)=$half cross=last from=$tas to=$tfs
      if tq < 0 | tclk < 0
        echo "cycles_note: Q$bb never crossed 50% in read k = $kk"
        let nfail = nfail + 1
      else
        let tmp = tq - tclk
        let access = 0.5*(access + tmp + abs(access - tmp))
      end
    end
    let want = floor(want/2)
    if before >= 0
      let before = floor(before/2)
    end
    let b = b + 1
  end
  let i = i + 1
end

* end of each access (DONE falls, the access state can be set again) to the next access's CLK
compose acck values 1 2 3 4 5 6 8 9
compose accn values 2 3 4 5 6 8 9 10
let et = vector(11)
let et[1] = v(ne1)[0]
let et[2] = v(ne2)[0]
let et[3] = v(ne3)[0]
let et[4] = v(ne4)[0]
let et[5] = v(ne5)[0]
let et[6] = v(ne6)[0]
let et[7] = v(ne7)[0]
let et[8] = v(ne8)[0]
let et[9] = v(ne9)[0]
let et[10] = v(nend)[0]
let endslack = 1
let i = 0
while i < length(acck)
  let ta = et[acck[i]]
  let tb = et[accn[i]]
  let tc = tb + 20e-9
  if tc > et[10]
    let tc = et[10]
  end
  set tas = "$&ta"
  set tbs = "$&tb"
  set tcs = "$&tc"
  let kv = acck[i]
  set kk = "$&kv"
  let tdone = -1
  meas tran tdone when v(x1.xctrl.done)=$half fall=1 from=$tas to=$tcs
  let tnext = tb
  if accn[i] < 10
    let tnext = -1
    meas tran tnext when v(clk)=$half rise=1 from=$tbs to=$tcs
  end
  if tdone < 0 | tnext < 0
    echo "cycles_note: DONE's fall or the next CLK not found after access k = $kk"
    let nfail = nfail + 1
  else
    let tmp = tnext - tdone
    let endslack = 0.5*(endslack + tmp - abs(endslack - tmp))
  end
  let i = i + 1
end

* watchdog pulses: rising edges of WDOG through 50%, counted on the vector
let wdh = pos(v(x1.wdog) - $half)
let nwv = length(wdh)
let wdr = pos(wdh[1,nwv-1] - wdh[0,nwv-2] - 0.5)
let nwd = mean(wdr)*length(wdr)

* ---- figures ----
* errors counts a Q not found as wrong; the clock-to-Q is printed only when no measure
* failed, since a failed measure could hide the worst bit.
echo "cycles_failed_measures = $&nfail"
echo "errors = $&errors"
echo "wdog_pulses = $&nwd"
if nfail > 0
  echo "cycles_note: clock-to-Q withheld, $&nfail measures failed"
else
  let tmp = access*1e9
  echo "access_ns = $&tmp"
* shortest time from an access's end to the next access's CLK; the master latch rearms in it
  let tmp = endslack*1e9
  echo "end_to_clk_ns = $&tmp"
end
.endc
.end
