MagazineSRAM read: access, stage delays, strobe margin and write order of the whole macro

.include $ROOT/macro/sram_macro.sp
.include $ROOT/benches/pins.sp

* One access an edge on row 14 (A[4:1] = 1110), next to the far end of every bitline; word
* 29 is the odd columns, word 28 the even ones. Each access starts at the minimum cycle after
* the one before it (the datasheet's read, write and idle cycles of the supply's column), so
* each read is timed in the order that the datasheet allows. Two idle edges at 5 and 15 ns
* (EN = 0) come first, and the first access waits until 70 ns, since the access state may
* power up set and run one access.
*   k    1  2  3  4  5  6  7  8  9  10 11 12   13
*   op   W  R  W  R  R  R  R  W  R  W  R  idle R
*   word 29 29 28 28 29 29 28 29 29 28 28 2    29
*   data FF FF 00 00 FF FF 00 00 00 FF FF FF   00
* Timed reads, where every Q changes: 4 (0x00 right after its write), 5 and 7 (right after a
* read of the other word), 11 (0xFF right after its write) and 13 (right after an idle edge
* with junk on the pins: word 2, 0xFF and WE = 1). From the junk's row 1 to row 14, A1 falls,
* so the new row waits on A1B's rise: the slow path of the decoder, which has only the idle
* cycle's set-up. Reads 6 and 9 repeat the value before them (output glitches, R5). Read 2
* starts from Q's power-up state and is not timed.
.param tw = {vdd < 0.95 ? 60n : 40n}
.param tr = {vdd < 0.95 ? 25n : 16n}
.param ti = {vdd < 0.95 ? 10n : 8n}
.param thigh = 1.5n
.param tr0 = 0.1n
.param e1 = 70n
.param e2 = {e1 + tw}
.param e3 = {e2 + tr}
.param e4 = {e3 + tw}
.param e5 = {e4 + tr}
.param e6 = {e5 + tr}
.param e7 = {e6 + tr}
.param e8 = {e7 + tr}
.param e9 = {e8 + tw}
.param e10 = {e9 + tr}
.param e11 = {e10 + tw}
.param e12 = {e11 + tr}
.param e13 = {e12 + ti}
.param tend = {e13 + tr}

* inputs for edge k + 1 change 1 ns after CLK of edge k falls: s(k+1) = e(k) + thigh + tr0 + 1n
.param c0 = {15n + thigh + tr0 + 1n}
.param s2 = {e1 + thigh + tr0 + 1n}
.param s3 = {e2 + thigh + tr0 + 1n}
.param s4 = {e3 + thigh + tr0 + 1n}
.param s5 = {e4 + thigh + tr0 + 1n}
.param s6 = {e5 + thigh + tr0 + 1n}
.param s7 = {e6 + thigh + tr0 + 1n}
.param s8 = {e7 + thigh + tr0 + 1n}
.param s9 = {e8 + thigh + tr0 + 1n}
.param s10 = {e9 + thigh + tr0 + 1n}
.param s11 = {e10 + thigh + tr0 + 1n}
.param s12 = {e11 + thigh + tr0 + 1n}
.param s13 = {e12 + thigh + tr0 + 1n}

* supplies
VDD  vdd  0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed

* ideal levels, each driven onto its pin by pin_drv
VCLK clki 0 pwl(0 0 5n 0 {5n+tr0} {vdd} {5n+thigh} {vdd} {5n+thigh+tr0} 0
+ 15n 0 {15n+tr0} {vdd} {15n+thigh} {vdd} {15n+thigh+tr0} 0
+ {e1} 0 {e1+tr0} {vdd} {e1+thigh} {vdd} {e1+thigh+tr0} 0
+ {e2} 0 {e2+tr0} {vdd} {e2+thigh} {vdd} {e2+thigh+tr0} 0
+ {e3} 0 {e3+tr0} {vdd} {e3+thigh} {vdd} {e3+thigh+tr0} 0
+ {e4} 0 {e4+tr0} {vdd} {e4+thigh} {vdd} {e4+thigh+tr0} 0
+ {e5} 0 {e5+tr0} {vdd} {e5+thigh} {vdd} {e5+thigh+tr0} 0
+ {e6} 0 {e6+tr0} {vdd} {e6+thigh} {vdd} {e6+thigh+tr0} 0
+ {e7} 0 {e7+tr0} {vdd} {e7+thigh} {vdd} {e7+thigh+tr0} 0
+ {e8} 0 {e8+tr0} {vdd} {e8+thigh} {vdd} {e8+thigh+tr0} 0
+ {e9} 0 {e9+tr0} {vdd} {e9+thigh} {vdd} {e9+thigh+tr0} 0
+ {e10} 0 {e10+tr0} {vdd} {e10+thigh} {vdd} {e10+thigh+tr0} 0
+ {e11} 0 {e11+tr0} {vdd} {e11+thigh} {vdd} {e11+thigh+tr0} 0
+ {e12} 0 {e12+tr0} {vdd} {e12+thigh} {vdd} {e12+thigh+tr0} 0
+ {e13} 0 {e13+tr0} {vdd} {e13+thigh} {vdd} {e13+thigh+tr0} 0)
VEN  eni  0 pwl(0 0 {c0} 0 {c0+tr0} {vdd} {s12} {vdd} {s12+tr0} 0 {s13} 0 {s13+tr0} {vdd})
VWE  wei  0 pwl(0 {vdd} {s2} {vdd} {s2+tr0} 0 {s3} 0 {s3+tr0} {vdd} {s4} {vdd} {s4+tr0} 0
+ {s8} 0 {s8+tr0} {vdd} {s9} {vdd} {s9+tr0} 0 {s10} 0 {s10+tr0} {vdd}
+ {s11} {vdd} {s11+tr0} 0 {s12} 0 {s12+tr0} {vdd} {s13} {vdd} {s13+tr0} 0)
VA0  a0i  0 pwl(0 {vdd} {s3} {vdd} {s3+tr0} 0 {s5} 0 {s5+tr0} {vdd} {s7} {vdd} {s7+tr0} 0
+ {s8} 0 {s8+tr0} {vdd} {s10} {vdd} {s10+tr0} 0 {s13} 0 {s13+tr0} {vdd})
VAH  ahi  0 pwl(0 {vdd} {s12} {vdd} {s12+tr0} 0 {s13} 0 {s13+tr0} {vdd})
VA1  a1i  0 pwl(0 0 {s12} 0 {s12+tr0} {vdd} {s13} {vdd} {s13+tr0} 0)
VD   di   0 pwl(0 {vdd} {s3} {vdd} {s3+tr0} 0 {s10} 0 {s10+tr0} {vdd})
VSCR scri 0 0
XPCK clki clk vdd 0 pin_drv
XPEN eni en vdd 0 pin_drv
XPWE wei we vdd 0 pin_drv
XPA0 a0i a0 vdd 0 pin_drv
XPA1 a1i a1 vdd 0 pin_drv
XPA2 ahi a2 vdd 0 pin_drv
XPA3 ahi a3 vdd 0 pin_drv
XPA4 ahi a4 vdd 0 pin_drv
XPD0 di d0 vdd 0 pin_drv
XPD1 di d1 vdd 0 pin_drv
XPD2 di d2 vdd 0 pin_drv
XPD3 di d3 vdd 0 pin_drv
XPD4 di d4 vdd 0 pin_drv
XPD5 di d5 vdd 0 pin_drv
XPD6 di d6 vdd 0 pin_drv
XPD7 di d7 vdd 0 pin_drv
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
VE10 ne10 0 {e10}
VE11 ne11 0 {e11}
VE12 ne12 0 {e12}
VE13 ne13 0 {e13}
VEND nend 0 {tend}

* Simulate as the checkerboard decks do (no device bypass, 0.5 ns step cap), so that one
* read gives one access in every bench: with a 0.2 ns cap this deck's worst read at ss_cold
* came out 0.13 ns earlier (10.51 against 10.64 ns).
.option bypass=0
.tran 1n {tend} 0 0.5n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
save v(ne1) v(ne2) v(ne3) v(ne4) v(ne5) v(ne6) v(ne7) v(ne8) v(ne9) v(ne10) v(ne11) v(ne12)
save v(ne13) v(nend)
save v(x1.xctrl.act0) v(x1.rden) v(x1.rwl14) v(x1.rdone) v(x1.strobe) v(x1.pchb) v(x1.wdog)
save v(x1.wwl14) v(x1.g1_0) v(x1.g1_1) v(vddbi)
save v(x1.xrd.so0) v(x1.xrd.so1) v(x1.xrd.so2) v(x1.xrd.so3) v(x1.xrd.so4) v(x1.xrd.so5)
save v(x1.xrd.so6) v(x1.xrd.so7) v(x1.xrd.so8) v(x1.xrd.so9) v(x1.xrd.so10) v(x1.xrd.so11)
save v(x1.xrd.so12) v(x1.xrd.so13) v(x1.xrd.so14) v(x1.xrd.so15)
run

* thresholds: 50% of VDD and of VDDB, 10% and 90% of VDD, 10% of VDDB
let tmp = 0.5*v(vdd)[0]
set half = "$&tmp"
let tmp = 0.1*v(vdd)[0]
set lo10 = "$&tmp"
let tmp = 0.9*v(vdd)[0]
set hi90 = "$&tmp"
let tmp = 0.5*v(vddbi)[0]
set halfb = "$&tmp"
let tmp = 0.1*v(vddbi)[0]
set lo10b = "$&tmp"
* edge k starts at et[k]; et[14] is the end of the run
let et = vector(15)
let et[0] = 0
let et[1] = v(ne1)[0]
let et[2] = v(ne2)[0]
let et[3] = v(ne3)[0]
let et[4] = v(ne4)[0]
let et[5] = v(ne5)[0]
let et[6] = v(ne6)[0]
let et[7] = v(ne7)[0]
let et[8] = v(ne8)[0]
let et[9] = v(ne9)[0]
let et[10] = v(ne10)[0]
let et[11] = v(ne11)[0]
let et[12] = v(ne12)[0]
let et[13] = v(ne13)[0]
let et[14] = v(nend)[0]
let nfail = 0

* reads: edge k, data (1 = 0xFF), timed, glitch check, A0 (1 = word 29)
compose rdk values 2 4 5 6 7 9 11 13
compose rdd values 1 0 1 1 0 0 1 0
compose rdt values 0 1 1 0 1 0 1 1
compose rdg values 0 0 0 1 0 1 0 0
compose rda values 1 0 1 1 0 1 0 1
* writes: edge k, A0
compose wrk values 1 3 8 10
compose wra values 1 0 1 0

let access = -1
let rderr = 0
let glitch = 0
let rwlp = -1
let strb = -1
let pchrwl = 1
let s_act = -1
let s_rden = -1
let s_rwl = -1
let s_rdone = -1
let s_strobe = -1
let s_q = -1
let smargin = 1
let ktrips = 0
let g1lead = 1
let g1lag = 1
let wwlp = 1

* ---- reads ----
let i = 0
while i < length(rdk)
  let te = et[rdk[i]]
  let t2 = et[rdk[i]+1]
  let tf = t2 - 0.5e-9
  set t1s = "$&te"
  set t2s = "$&t2"
  set tfs = "$&tf"
  let kv = rdk[i]
  set kk = "$&kv"

* measure the clock at the macro's pin, after its driver; ACT0 is the access state before
* its buffer, and starts RDEN
  let tclk = -1
  meas tran tclk when v(clk)=$half rise=1 from=$t1s to=$t2s
  let tact = -1
  meas tran tact when v(x1.xctrl.act0)=$half rise=1 from=$t1s to=$t2s
  let trden = -1
  meas tran trden when v(x1.rden)=$half rise=1 from=$t1s to=$t2s
  let tpchb = -1
  meas tran tpchb when v(x1.pchb)=$half rise=1 from=$t1s to=$t2s
  let trwl = -1
  meas tran trwl when v(x1.rwl14)=$halfb rise=1 from=$t1s to=$t2s
  let trwlf = -1
  meas tran trwlf when v(x1.rwl14)=$halfb fall=1 from=$t1s to=$t2s
  let trdone = -1
  meas tran trdone when v(x1.rdone)=$half rise=1 from=$t1s to=$t2s
  let tstb = -1
  meas tran tstb when v(x1.strobe)=$half rise=1 from=$t1s to=$t2s
  if tclk < 0 | tact < 0 | trden < 0 | tpchb < 0 | trwl < 0 | trwlf < 0 | trdone < 0 | tstb < 0
    echo "read_note: a control edge was not found in read k = $kk"
    let nfail = nfail + 1
  else
    let tmp = tact - tclk
    let s_act = 0.5*(s_act + tmp + abs(s_act - tmp))
    let tmp = trden - tact
    let s_rden = 0.5*(s_rden + tmp + abs(s_rden - tmp))
    let tmp = trwl - trden
    let s_rwl = 0.5*(s_rwl + tmp + abs(s_rwl - tmp))
    let tmp = trdone - trwl
    let s_rdone = 0.5*(s_rdone + tmp + abs(s_rdone - tmp))
    let tmp = tstb - trdone
    let s_strobe = 0.5*(s_strobe + tmp + abs(s_strobe - tmp))
    let tmp = trwlf - trwl
    let rwlp = 0.5*(rwlp + tmp + abs(rwlp - tmp))
    let tmp = tstb - tclk
    let strb = 0.5*(strb + tmp + abs(strb - tmp))
    let tmp = trwl - tpchb
    let pchrwl = 0.5*(pchrwl + tmp - abs(pchrwl - tmp))
  end

* check each bit: value at the end of the cycle, last crossing, glitches, sense output
  let b = 0
  while b < 8
    set bb = "$&b"
    let qend = -99
    meas tran qend find v(q$bb) at=$tfs
    if qend < -50
      echo "read_note: Q$bb not found at the end of read k = $kk"
      let nfail = nfail + 1
      let rderr = rderr + 1
    else
      if (qend > $half) ne rdd[i]
        let rderr = rderr + 1
      end
    end
    if rdt[i] > 0
      let tq = -1
      meas tran tq when v(q$bb)=$half cross=last from=$t1s to=$t2s
      if tq < 0 | tclk < 0
        echo "read_note: Q$bb never crossed 50% in read k = $kk"
        let nfail = nfail + 1
      else
        let tmp = tq - tclk
        let access = 0.5*(access + tmp + abs(access - tmp))
        if tstb > 0
          let tmp = tq - tstb
          let s_q = 0.5*(s_q + tmp + abs(s_q - tmp))
        end
      end
    end
    if rdg[i] > 0
      let qx = -99
      if rdd[i] > 0
        meas tran qx min v(q$bb) from=$t1s to=$t2s
        if qx < $hi90
          let glitch = glitch + 1
        end
      else
        meas tran qx max v(q$bb) from=$t1s to=$t2s
        if qx > $lo10
          let glitch = glitch + 1
        end
      end
      if qx < -50
        echo "read_note: Q$bb extreme not found in read k = $kk"
        let nfail = nfail + 1
      end
    end
    let col = 2*b + rda[i]
    set cc = "$&col"
    if rdd[i] > 0
* a read of 1: SO must stay low while the word line is high (keeper holds)
      if trwl > 0 & trwlf > 0
        set tws = "$&trwl"
        set twf = "$&trwlf"
        let sox = -99
        meas tran sox max v(x1.xrd.so$cc) from=$tws to=$twf
        if sox < -50
          let nfail = nfail + 1
        else
          if sox > $half
            let ktrips = ktrips + 1
          end
        end
      end
    else
* a read of 0: the real sense output must trip before RDONE
      let tso = -1
      meas tran tso when v(x1.xrd.so$cc)=$half rise=1 from=$t1s to=$t2s
      if tso < 0
        echo "read_note: SO$cc never tripped in read k = $kk"
        let nfail = nfail + 1
      else
        if trdone > 0
          let tmp = trdone - tso
          let smargin = 0.5*(smargin + tmp - abs(smargin - tmp))
        end
      end
    end
    let b = b + 1
  end
  let i = i + 1
end

* ---- writes: G1 of the written columns against WWL14 ----
let i = 0
while i < length(wrk)
  let te = et[wrk[i]]
  let t2 = et[wrk[i]+1]
  set t1s = "$&te"
  set t2s = "$&t2"
  let kv = wrk[i]
  set kk = "$&kv"
  let av = wra[i]
  set aa = "$&av"
  let tg1f = -1
  meas tran tg1f when v(x1.g1_$aa)=$lo10 fall=1 from=$t1s to=$t2s
  let twwr = -1
  meas tran twwr when v(x1.wwl14)=$lo10b rise=1 from=$t1s to=$t2s
  let twwh = -1
  meas tran twwh when v(x1.wwl14)=$halfb rise=1 from=$t1s to=$t2s
  let twwhf = -1
  meas tran twwhf when v(x1.wwl14)=$halfb fall=1 from=$t1s to=$t2s
  let twwf = -1
  meas tran twwf when v(x1.wwl14)=$lo10b fall=1 from=$t1s to=$t2s
  let tg1r = -1
  meas tran tg1r when v(x1.g1_$aa)=$lo10 rise=1 from=$t1s to=$t2s
  if tg1f < 0 | twwr < 0 | twwh < 0 | twwhf < 0 | twwf < 0 | tg1r < 0
    echo "read_note: a write edge was not found in write k = $kk"
    let nfail = nfail + 1
  else
    let tmp = twwr - tg1f
    let g1lead = 0.5*(g1lead + tmp - abs(g1lead - tmp))
    let tmp = tg1r - twwf
    let g1lag = 0.5*(g1lag + tmp - abs(g1lag - tmp))
    let tmp = twwhf - twwh
    let wwlp = 0.5*(wwlp + tmp - abs(wwlp - tmp))
  end
  let i = i + 1
end

* ---- watchdog pulses: rising edges of WDOG through 50%, counted on the vector ----
let wdh = pos(v(x1.wdog) - $half)
let nwv = length(wdh)
let wdr = pos(wdh[1,nwv-1] - wdh[0,nwv-2] - 0.5)
let nwd = mean(wdr)*length(wdr)

* ---- figures ----
* read_errors counts a Q not found as wrong; the timing figures are printed only when no
* measure failed, since a failed measure could hide the worst bit.
echo "read_failed_measures = $&nfail"
echo "read_errors = $&rderr"
echo "wdog_pulses = $&nwd"
if nfail > 0
  echo "read_note: timing figures withheld, $&nfail measures failed"
else
  echo "q_glitches = $&glitch"
  echo "keeper_false_trips = $&ktrips"
  let tmp = access*1e9
  echo "access_ns = $&tmp"
  let tmp = s_q*1e9
  echo "strobe_to_q_ns = $&tmp"
  let tmp = rwlp*1e9
  echo "rwl_pulse_ns = $&tmp"
  let tmp = strb*1e9
  echo "strobe_ns = $&tmp"
  let tmp = pchrwl*1e9
  echo "pchb_to_rwl_ns = $&tmp"
  let tmp = s_act*1e9
  echo "clk_to_act_ns = $&tmp"
  let tmp = s_rden*1e9
  echo "act_to_rden_ns = $&tmp"
  let tmp = s_rwl*1e9
  echo "rden_to_rwl_ns = $&tmp"
  let tmp = s_rdone*1e9
  echo "rwl_to_rdone_ns = $&tmp"
  let tmp = s_strobe*1e9
  echo "rdone_to_strobe_ns = $&tmp"
* RDONE after the latest real sense output of the reads of zeros (positive: every real
* column trips before the replica)
  let tmp = smargin*1e9
  echo "strobe_margin_ns = $&tmp"
* G1 below 10% before WWL14 above 10%, and WWL14 below 10% before G1 above 10% (R2)
  let tmp = g1lead*1e9
  echo "g1_lead_ns = $&tmp"
  let tmp = g1lag*1e9
  echo "g1_lag_ns = $&tmp"
  let tmp = wwlp*1e9
  echo "wwl_pulse_ns = $&tmp"
end
.endc
.end
