MagazineSRAM wm: pulsed write margins, write-1 time and hold SNM of one bitcell
* A write of the macro's sequence (review finding R6: both sweeps pulsed): G1 falls through
* the real column driver, then WWL rises through the real word-line driver rd_line on a rail
* VWL at the swept level, stays above 50% of VWL for exactly tpw, falls, and G1 rises again.
* The written state is judged about 10 ns later (Q against QB).
* WM1: Q preset to 0, WBL = VDD, bisection for the lowest VWL at which the write of 1
* succeeds; WM1 = VDDB - that level. WM0: Q preset to 1, VWL = VDDB, bisection for the
* highest WBL level at which the write of 0 succeeds; WM0 = that level.
* Records and curves go to the run folder; analysis/wm_post.py prints the figures.
.include "$ROOT/cells/sram_rowdec.sp"
.include "$ROOT/cells/sram_colctrl.sp"
.include "$ROOT/benches/pins.sp"

* Shortest WWL pulse (above 50% of its rail) that the macro must give at the cold corners.
* The replica write cell sets the pulse, and the array bench holds its shortest pulse at or
* above this value. It is longer than the 15 ns of the pulse budget: at 15 ns the nominal
* WM1 at ss_cold is 121 mV, under 100 mV once 3 sigma (about 11 mV) is taken off.
.param tpw = 18n

* Swept levels and switches, changed by alterparam below
.param wl = {vdd+vboost}
.param wb = {vdd}
.param q0 = 0
.param sqa = 1
.param sqbdc = 0
* WREN pulse that gives the WWL pulse tpw; corrected after each write
.param wen = {tpw}

* Write timing: G1 falls at 1 ns and WREN rises at 2.5 ns. G1's input rises tgap after WWL
* is below 10% of its rail (t_g1r, corrected after each write), so that G1 passes 10% of VDD
* no sooner after WWL than the macro's own G1 does after WLOFF at any corner: a written 0
* floats with its footer cut until then. The deck records the shortest such gap.
.param tgap = 3.3n
.param t_g1 = 1n
.param t_wen = 2.5n
.param t_g1r = {t_wen+wen+6n}

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd+vboost}
VWL  vwl  0 {wl}
VRWL rwl  0 0
VRBL rbl  0 {vdd}
VWBL wbl  0 {wb}
* tpw in ns, so that the records name the pulse asked for
VTPW tpwns 0 {tpw*1e9}
VTGAP tgapns 0 {tgap*1e9}

* G1 through the column driver (its input high pulls G1 low)
VG1I g1i 0 pwl(0 0 {t_g1} 0 {t_g1+0.1n} {vdd} {t_g1r} {vdd} {t_g1r+0.1n} 0)
XG1P g1i g1p vdd 0 pin_drv
XG1D g1p g1 vdd 0 col_drv
CG1  g1 0 15f

* WREN through the row decoder's enable buffers into one write line
VWRI wri 0 pwl(0 0 {t_wen} 0 {t_wen+0.1n} {vdd} {t_wen+wen} {vdd} {t_wen+wen+0.1n} 0)
XWRP wri wren vdd 0 pin_drv
XWB  wren wenb vdd 0 rd_inv wp=12 lp=0.15 wn=3
XWI  wenb weni vdd 0 rd_invl wp=12 lp=0.5 wn=2
* the 16 other write lines on WENB and WENI (gates about 30 and 20 fF), and the
* decoder-long wire of the macro's estimate (about 20 fF each)
CENB wenb 0 50f
CENI weni 0 40f
* line with its clamps off (CLAMP and CLAMPV low, as once the supplies are up)
XWL  0 weni wenb 0 0 wwl vdd vwl 0 rd_line wpd=6 wnd=2
CWWL wwl 0 15f

* Cell under test
XC wwl rwl g1 wbl rbl vdd 0 sram_bitcell

* Loads of the rest of its row and column: the gates of 15 access devices on WWL and of
* 15 footers on G1, as single devices with the channel on (the heavier case)
XLWA 0 wwl 0 0 sky130_fd_pr__nfet_01v8_lvt w={15*0.42} l=0.5
XLG1 0 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w={15*1.2} l=0.15

* Preset and loop break. SQ closes Q onto VFQ for the first 0.5 ns of a transient (preset
* to q0), and in DC when sqa = 1 (QB-inverter curve); SQB closes QB onto VFQB in DC when
* sqbdc = 1 (Q-inverter curve). Open, each switch is 1e14 ohm, about 10 fA on a node.
SQ   xc.q  fq  sq  0 swforce
SQB  xc.qb fqb sqb 0 swforce
VFQ  fq  0 {q0}
VFQB fqb 0 0
VSQ  sq  0 pwl(0 {sqa} 0.5n {sqa} 0.6n 0)
VSQB sqb 0 dc {sqbdc}
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e14


.control
* Numbers kept across runs are shell variables, since each run makes a new plot.
set wr_singlescale
set wr_vecnames
save v(wwl) v(g1) v(xc.q) v(xc.qb) v(vdd) v(vddb) v(tpwns) v(tgapns)
op
let tmp = v(vdd)
set vddv = "$&tmp"
let tmp = v(vddb)
set vddbv = "$&tmp"
let tmp = 0.5*v(vdd)
set half = "$&tmp"
let tmp = v(tpwns)
set tpwv = "$&tmp"
set wenv = "$&tmp"
let tmp = v(tpwns) + 8.5
set g1rv = "$&tmp"
let tmp = v(tgapns)
set gapv = "$&tmp"
let tmp = 0.1*v(vdd)
set g1lo = "$&tmp"
let tmp = 0.1*v(vddb)
set wwllo = "$&tmp"
set gapmin = 1e9
echo "vdd $vddv" > wm_records.txt
echo "vddb $vddbv" >> wm_records.txt
echo "tpw_ns $tpwv" >> wm_records.txt

* Each sweep is one loop. Stage 1: the nominal level; 2: a level beyond it when the nominal
* one fails, so that a negative margin is found; 3: the far end (VWL 0.3 V, WBL at VDD), which
* must fail; 4: the
* bisection, to a bracket of 2 mV. Every write is repeated with a corrected WREN pulse until
* the WWL pulse is within 30 ps of tpw (at most four times), with G1's rise moved to 1 ns
* after the WWL's fall; the records keep the pulse. At a VWL too low for the driver to give
* half the pulse (or that gives over twice it), the write is not repeated.

* ---------------- WM1: write 1, VWL swept, WBL = VDD, Q preset 0 ----------------
alterparam q0 = 0
alterparam wb = $vddv
set stage = 1
set hi = "$vddbv"
set lo = 0
while $stage < 5
  if $stage = 1
    set lev = "$vddbv"
  end
  if $stage = 2
    let tmp = $vddbv + 0.6
    set lev = "$&tmp"
  end
  if $stage = 3
    set lev = 0.3
  end
  if $stage = 4
    let tmp = ($hi + $lo)/2
    set lev = "$&tmp"
  end
  alterparam wl = $lev

* write with the pulse corrected
  set tries = 0
  while $tries < 4
    let tmp = $wenv*1e-9
    set wens = "$&tmp"
    alterparam wen = $wens
    let tmp = $g1rv*1e-9
    set g1rs = "$&tmp"
    alterparam t_g1r = $g1rs
    let tmp = $g1rv*1e-9 + 10e-9
    set tstop = "$&tmp"
    reset
    tran 10p $tstop 0 50p
    let n = length(time)
    let tmp = v(xc.q)[n-1]
    set qev = "$&tmp"
    let tmp = v(xc.qb)[n-1]
    set qbev = "$&tmp"
    if $stage = 1
      wrdata wm_write1.txt v(wwl) v(xc.q) v(xc.qb)
    end
    linearize v(wwl)
    let above = v(wwl) gt 0.5*$lev
    let pw = mean(above) * length(above) * (time[1] - time[0]) * 1e9
    set pwv = "$&pw"
    set usable = 0
    if pw > 0.5*$tpwv
      if pw < 2*$tpwv
        set usable = 1
      end
    end
    if $usable = 1
      let tmp = $wenv + $tpwv - pw
      set wenv = "$&tmp"
      let tmp = vecmax(time * (v(wwl) gt 0.1*$lev)) * 1e9 + $gapv
      set g1rv = "$&tmp"
    else
      set tries = 3
      let tmp = $wenv + 8.5
      set g1rv = "$&tmp"
    end
    let tmp = $tries + 1
    set tries = "$&tmp"
    if abs($tpwv - pw) < 0.03
      set tries = 4
    end
  end
  echo "wm1 $lev $qev $qbev $pwv" >> wm_records.txt
  set ok = 0
  if $qev - $qbev > $half
    set ok = 1
  end

* next stage
  if $stage = 4
    if $ok = 1
      set hi = "$lev"
    else
      set lo = "$lev"
    end
    if $hi - $lo < 0.002
      set stage = 5
    end
  end
  if $stage = 3
    set lo = "$lev"
    if $ok = 1
      echo "wm_note: write of 1 succeeds with WWL at 0.3 V: preset or judging is broken"
      set stage = 5
    else
      set stage = 4
    end
  end
  if $stage = 2
    if $ok = 1
      set hi = "$lev"
      set lo = "$vddbv"
      set stage = 4
    else
      set stage = 5
    end
  end
  if $stage = 1
    if $ok = 1
      set stage = 3
    else
      set stage = 2
    end
  end
end

* ---------------- WM0: write 0, WBL swept, VWL = VDDB, Q preset 1 ----------------
alterparam q0 = $vddv
alterparam wl = $vddbv
set stage = 1
set lo = 0
set hi = "$vddv"
while $stage < 5
  if $stage = 1
    set lev = 0
  end
  if $stage = 2
    set lev = -0.3
  end
  if $stage = 3
    set lev = "$vddv"
  end
  if $stage = 4
    let tmp = ($hi + $lo)/2
    set lev = "$&tmp"
  end
  alterparam wb = $lev

* write with the pulse corrected
  set tries = 0
  while $tries < 4
    let tmp = $wenv*1e-9
    set wens = "$&tmp"
    alterparam wen = $wens
    let tmp = $g1rv*1e-9
    set g1rs = "$&tmp"
    alterparam t_g1r = $g1rs
    let tmp = $g1rv*1e-9 + 10e-9
    set tstop = "$&tmp"
    reset
    tran 10p $tstop 0 50p
    let n = length(time)
    let tmp = v(xc.q)[n-1]
    set qev = "$&tmp"
    let tmp = v(xc.qb)[n-1]
    set qbev = "$&tmp"
* WWL below 10% of VDDB to G1 above 10% of VDD, the footer's return
    let twoff = -1
    meas tran twoff when v(wwl)=$wwllo fall=last
    let tg1on = -1
    meas tran tg1on when v(g1)=$g1lo rise=last
    set gaplast = 1e9
    if twoff > 0 & tg1on > twoff
      let tmp = (tg1on - twoff)*1e9
      set gaplast = "$&tmp"
    end
    linearize v(wwl)
    let above = v(wwl) gt 0.5*$vddbv
    let pw = mean(above) * length(above) * (time[1] - time[0]) * 1e9
    set pwv = "$&pw"
    set usable = 0
    if pw > 0.5*$tpwv
      if pw < 2*$tpwv
        set usable = 1
      end
    end
    if $usable = 1
      let tmp = $wenv + $tpwv - pw
      set wenv = "$&tmp"
      let tmp = vecmax(time * (v(wwl) gt 0.1*$vddbv)) * 1e9 + $gapv
      set g1rv = "$&tmp"
    else
      set tries = 3
      let tmp = $wenv + 8.5
      set g1rv = "$&tmp"
    end
    let tmp = $tries + 1
    set tries = "$&tmp"
    if abs($tpwv - pw) < 0.03
      set tries = 4
    end
  end
  echo "wm0 $lev $qev $qbev $pwv" >> wm_records.txt
  if $gaplast < $gapmin
    set gapmin = "$gaplast"
  end
  set ok = 0
  if $qbev - $qev > $half
    set ok = 1
  end

* next stage
  if $stage = 4
    if $ok = 1
      set lo = "$lev"
    else
      set hi = "$lev"
    end
    if $hi - $lo < 0.002
      set stage = 5
    end
  end
  if $stage = 3
    if $ok = 1
      echo "wm_note: write of 0 succeeds with WBL at VDD: preset or judging is broken"
      set stage = 5
    else
      set stage = 4
    end
  end
  if $stage = 2
    if $ok = 1
      set lo = -0.3
      set hi = 0
      set stage = 4
    else
      set stage = 5
    end
  end
  if $stage = 1
    if $ok = 1
      set stage = 3
    else
      set stage = 2
    end
  end
end

* ---------------- hold butterfly: G1 = VDD, WWL = RWL = 0, WBL = VDD ----------------
alterparam wb = $vddv
alterparam q0 = 0
* Q-inverter (input QB, output Q, footer on): QB forced, Q free
alterparam sqa = 0
alterparam sqbdc = 1
reset
dc vfqb 0 $vddv 0.002
wrdata wm_qinv.txt v(xc.q)
* QB-inverter (input Q, output QB): Q forced, QB free
alterparam sqa = 1
alterparam sqbdc = 0
reset
dc vfq 0 $vddv 0.002
wrdata wm_qbinv.txt v(xc.qb)
echo "g1_gap_ns $gapmin" >> wm_records.txt
echo "wm_deck_done 1" >> wm_records.txt
.endc
.end
