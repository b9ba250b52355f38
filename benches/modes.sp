MagazineSRAM modes: screen entry and exit, end-of-write order and watchdog headroom in both modes
.include "$ROOT/macro/sram_macro.sp"
.include "$ROOT/benches/pins.sp"

* one cycle per access, the write cycle of the supply's column
.param tc = {vdd < 0.95 ? 60n : 40n}
.param t0 = 10n
.param th = 1.5n
.param te = 0.1n

* inputs for edge k change 1 ns after the clock of edge k - 1 falls
.param s2 = {t0 + 1*tc + th + 1.1n}
.param s3 = {t0 + 2*tc + th + 1.1n}
.param s4 = {t0 + 3*tc + th + 1.1n}
.param s5 = {t0 + 4*tc + th + 1.1n}
.param s7 = {t0 + 6*tc + th + 1.1n}
.param s8 = {t0 + 7*tc + th + 1.1n}
.param s9 = {t0 + 8*tc + th + 1.1n}
.param s10 = {t0 + 9*tc + th + 1.1n}
.param s12 = {t0 + 11*tc + th + 1.1n}
.param s13 = {t0 + 12*tc + th + 1.1n}
.param tend = {t0 + 14*tc}

* supplies
VDD vdd 0 {vdd}
VDDB vddb_src 0 {vdd+vboost}
XFB vddb_src vddb supply_feed

* VDDS from a regulator that can only source current: an error amplifier (ideal, gain 100,
* its output limited to 0 to 2.5 V) drives the gate of a kit nfet follower from a 2 V rail.
* If the macro pushed current into VDDS, the follower would turn off and VDDS would rise,
* which vdds_error_mv shows. The follower is lvt and 40 um wide, so its gate stays within
* the amplifier's range at the word lines' current in screen mode.
VREG vreg 0 2
VREF vdds_ref 0 {vdd+vscreen}
BAMP vdds_gate 0 V = max(0, min(2.5, 100*(v(vdds_ref) - v(vdds_src))))
XREG vreg vdds_gate vdds_src 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
CREG vdds_src 0 1p
* initial guess of the regulator at its set point: it can only source, and the idle macro
* draws next to nothing from VDDS, so its output is a high-impedance node on which the
* operating point at ss_cold wandered to 2.98 V and failed every stepping method (CI run of
* dc8da1f, doc/failures.md 62); the guess leaves the solution as it is
.nodeset v(vdds_src)={vdd+vscreen} v(vdds)={vdd+vscreen} v(vdds_gate)={vdd+vscreen+0.4}
XFS vdds_src vdds supply_feed

* Sequence, edge k at t0 + k tc (word 31 = row 15, odd columns; word 30 = row 15, even):
*   0, 1 idle; 2 write 31 = 0x00; 3 write 31 = 0xFF; 4 read 31
*   5, 6 idle with SCREEN = 1; 7 write 30 = 0x00; 8 write 30 = 0xFF; 9 read 30
*   10, 11 idle with SCREEN = 0; 12 write 31 = 0x00; 13 read 31
VCLK clk_in 0 pulse(0 {vdd} {t0} {te} {te} {th} {tc})
VEN en_in 0 pwl(0 0 {s2} 0 {s2+te} {vdd} {s5} {vdd} {s5+te} 0 {s7} 0 {s7+te} {vdd}
+ {s10} {vdd} {s10+te} 0 {s12} 0 {s12+te} {vdd})
VWE we_in 0 pwl(0 0 {s2} 0 {s2+te} {vdd} {s4} {vdd} {s4+te} 0 {s5} 0 {s5+te} {vdd}
+ {s9} {vdd} {s9+te} 0 {s10} 0 {s10+te} {vdd} {s13} {vdd} {s13+te} 0)
VA0 a0_in 0 pwl(0 0 {s2} 0 {s2+te} {vdd} {s7} {vdd} {s7+te} 0 {s10} 0 {s10+te} {vdd})
VD d_in 0 pwl(0 0 {s3} 0 {s3+te} {vdd} {s7} {vdd} {s7+te} 0 {s8} 0 {s8+te} {vdd}
+ {s12} {vdd} {s12+te} 0)
VSCR scr_in 0 pwl(0 0 {s5} 0 {s5+te} {vdd} {s10} {vdd} {s10+te} 0)
VHI hi 0 {vdd}

* pin drivers
XDCLK clk_in clk vdd 0 pin_drv
XDEN en_in en vdd 0 pin_drv
XDWE we_in we vdd 0 pin_drv
XDA0 a0_in a0 vdd 0 pin_drv
XDA1 hi a1 vdd 0 pin_drv
XDA2 hi a2 vdd 0 pin_drv
XDA3 hi a3 vdd 0 pin_drv
XDA4 hi a4 vdd 0 pin_drv
XDD0 d_in d0 vdd 0 pin_drv
XDD1 d_in d1 vdd 0 pin_drv
XDD2 d_in d2 vdd 0 pin_drv
XDD3 d_in d3 vdd 0 pin_drv
XDD4 d_in d4 vdd 0 pin_drv
XDD5 d_in d5 vdd 0 pin_drv
XDD6 d_in d6 vdd 0 pin_drv
XDD7 d_in d7 vdd 0 pin_drv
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

* exact values of tc and t0 for the control block
VTC ntc 0 {tc}
VT0 nt0 0 {t0}

.tran 0.1n {tend} 0 0.5n

.control
save v(vdds_ref) v(vdd) v(vddb) v(vdds) v(ntc) v(nt0) v(clk) v(x1.wwl15) v(x1.g1_0) v(x1.g1_1)
save v(x1.act) v(x1.wdog) v(x1.xtim.wdn) v(x1.xrow.vwl)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
let vd = v(vdd)[0]
let tc = v(ntc)[0]
let t0 = v(nt0)[0]
let nfail = 0

* ---- writes: end-of-write gap and G1 lead (k, G1 of the written word's columns, mode) ----
let wk = vector(5)
compose wk values 2 3 7 8 12
let wg = vector(5)
compose wg values 1 1 0 0 1
let gap_min = 1e9
let lead_min = 1e9
let gap_screen = 1e9
let j = 0
while j < 5
  let k = wk[j]
  let ta = t0 + k*tc
  let tb = ta + tc
  let vr = v(vddb)[0]
  if k > 6 & k < 10
    let vr = v(vdds)[0]
  end
  let wlo = 0.1*vr
  let glo = 0.1*vd
  set g = "g1_0"
  if wg[j] > 0.5
    set g = "g1_1"
  end
  let tg_fall = -1
  let tw_rise = -1
  let tw_fall = -1
  let tg_rise = -1
  meas tran tg_fall when v(x1.$g)=$&glo fall=1 from=$&ta to=$&tb
  meas tran tw_rise when v(x1.wwl15)=$&wlo rise=1 from=$&ta to=$&tb
  meas tran tw_fall when v(x1.wwl15)=$&wlo fall=1 from=$&ta to=$&tb
  meas tran tg_rise when v(x1.$g)=$&glo rise=1 from=$&ta to=$&tb
  if tg_fall < 0 | tw_rise < 0 | tw_fall < 0 | tg_rise < 0
    echo "modes_note: write at edge $&k: an edge of G1 or WWL15 was not found"
    let nfail = nfail + 1
  else
    let gap = (tg_rise - tw_fall)*1e9
    let lead = (tw_rise - tg_fall)*1e9
    meas tran wl_peak max v(x1.wwl15) from=$&ta to=$&tb
    echo "modes write $&k: g1_lead_ns $&lead eow_gap_ns $&gap wwl15_peak_v $&wl_peak"
    let gap_min = min(gap_min, gap)
    let lead_min = min(lead_min, lead)
    if k > 6 & k < 10
      let gap_screen = min(gap_screen, gap)
    end
  end
  let j = j + 1
end

* ---- first access after each change of mode: word-line plateau against its rail ----
* The plateau is WWL15's mean between its 90% crossings; the line overshoots its rail for a
* moment as it rises, so its peak is printed but not judged.
let ta = t0 + 7*tc
let tb = ta + tc
meas tran rail_screen avg v(vdds) from=$&ta to=$&tb
let w90 = 0.9*rail_screen
let t90r = -1
let t90f = -1
meas tran t90r when v(x1.wwl15)=$&w90 rise=1 from=$&ta to=$&tb
meas tran t90f when v(x1.wwl15)=$&w90 fall=1 from=$&ta to=$&tb
let wl_screen = -1e9
if t90r > 0 & t90f > t90r
  meas tran wl_screen avg v(x1.wwl15) from=$&t90r to=$&t90f
end
let ta = t0 + 12*tc
let tb = ta + tc
meas tran rail_normal avg v(vddb) from=$&ta to=$&tb
let w90 = 0.9*rail_normal
let t90r = -1
let t90f = -1
meas tran t90r when v(x1.wwl15)=$&w90 rise=1 from=$&ta to=$&tb
meas tran t90f when v(x1.wwl15)=$&w90 fall=1 from=$&ta to=$&tb
let wl_normal = -1e9
if t90r > 0 & t90f > t90r
  meas tran wl_normal avg v(x1.wwl15) from=$&t90r to=$&t90f
end
if wl_screen < -1e8 | wl_normal < -1e8
  echo "modes_note: a word-line plateau after a change of mode was not found"
  let nfail = nfail + 1
end
let err_screen = abs(wl_screen - rail_screen)*1000
let err_normal = abs(wl_normal - rail_normal)*1000
echo "modes: wl_screen $&wl_screen rail_screen $&rail_screen wl_normal $&wl_normal rail_normal $&rail_normal"

* ---- reads: k, expected Q (1 = 0xFF) ----
let rk = vector(3)
compose rk values 4 9 13
let rv = vector(3)
compose rv values 1 1 0
let read_errors = 0
let j = 0
while j < 3
  let tq = t0 + (rk[j] + 1)*tc - 1n
  let b = 0
  while b < 8
    set bb = "$&b"
    let qv = -1e9
    meas tran qv find v(q$bb) at=$&tq
    if qv < -1e8
      let nfail = nfail + 1
    end
    if (qv > 0.5*vd) ne (rv[j] > 0.5)
      let read_errors = read_errors + 1
    end
    let b = b + 1
  end
  let j = j + 1
end

* ---- watchdog: peak of its timing node, and its pulses ----
let wdn_peak = 100*vecmax(v(x1.xtim.wdn))/vd
let wdh = pos(v(x1.wdog) - 0.5*vd)
let nw = length(wdh)
let wdr = pos(wdh[1,nw-1] - wdh[0,nw-2] - 0.5)
let npulse = mean(wdr)*length(wdr)

* ---- VDDS in normal mode: the pin's level against the regulator's set point ----
* over the first two idle cycles and the last write and read, all in normal mode
let vref = v(vdds_ref)[0]
let ta = t0
let tb = t0 + 2*tc
meas tran vdds_start avg v(vdds) from=$&ta to=$&tb
let ta = t0 + 12*tc
let tb = t0 + 14*tc
meas tran vdds_end avg v(vdds) from=$&ta to=$&tb
let vdds_err = 1000*max(abs(vdds_start - vref), abs(vdds_end - vref))
echo "modes: vdds_start $&vdds_start vdds_end $&vdds_end set point $&vref"
echo "vdds_error_mv = $&vdds_err"

echo "modes_failed_measures = $&nfail"
echo "read_errors = $&read_errors"
echo "wdog_pulses = $&npulse"
echo "wdog_peak_pct = $&wdn_peak"
if nfail = 0
  echo "eow_gap_ns = $&gap_min"
  echo "eow_gap_screen_ns = $&gap_screen"
  echo "g1_lead_ns = $&lead_min"
  let err = max(err_screen, err_normal)
  echo "wl_rail_error_mv = $&err"
  echo "wl_screen_error_mv = $&err_screen"
  echo "wl_normal_error_mv = $&err_normal"
end
.endc
.end
