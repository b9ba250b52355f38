MagazineSRAM wm: pulsed write margins (WM0, WM1), write-1 time and hold SNM of one sram_bitcell
* One sram_bitcell with ideal sources. signoff supplies the models, temperature, seed,
* .param vdd vboost vscreen, and the cell; this deck includes neither.
*
* Write sequence of the macro (architecture, Timing; review finding R6: both sweeps pulsed):
*   G1 falls VDD -> 0 in 100 ps; 1 ns after G1 is low, WWL rises to its level (100 ps edge),
*   stays for tpw (WWL above 50%), falls (100 ps); 1 ns after WWL is low G1 rises back to
*   VDD; about 10 ns later the written state is judged (Q against QB).
*   RWL = 0 and RBL = VDD throughout.
* WM1 (write 1, word-line sweep): Q preset to 0, WBL = VDD; bisection for the lowest WWL level
*   at which the pulsed write of 1 succeeds. WM1 = VDDB - that level.
* WM0 (write 0, bitline sweep): Q preset to 1, WWL at VDDB; bisection for the highest WBL
*   level at which the pulsed write of 0 succeeds. WM0 = that level.
* A write succeeds when, at the end, the written side leads by more than VDD/2.
* Bisection stops at a bracket of 2 mV or less.
* write1_ns: WWL 50% rising to QB below 0.1 VDD, write of 1 at WWL = VDDB.
* Hold SNM: G1 = VDD, WWL = RWL = 0; the loop of the cell itself is broken by forcing Q (or
*   QB) through a closed switch from an ideal source, so both curves come from the same
*   instance (and the same mismatch draw) as the writes.
* The deck writes records and curves to its run folder; analysis/wm_post.py (run after it)
* computes and prints write_margin_mv, wm0_mv, wm1_mv, hold_snm_mv and write1_ns.

* tpw stands for the macro's write pulse (WWL above 50%) at this corner; it is to be set
* from the macro's measured pulse.
.param tpw = 10n
* Swept levels (changed by alterparam in the control block below).
.param wl = {vdd+vboost}
.param wb = {vdd}
.param q0 = 0
.param sqa = 1
.param sqbdc = 0

VDD   vdd  0 {vdd}
VDDB  vddb 0 {vdd+vboost}
VRWL  rwl  0 0
VRBL  rbl  0 {vdd}
VWBL  wbl  0 {wb}
* G1: low from 1.1 ns to 1 ns after WWL is fully low.
VG1   g1   0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.1n 0 {3.2n+tpw} 0 {3.3n+tpw} {vdd})
* WWL: rises at 2.1 ns (1 ns after G1 is low), 50% to 50% width tpw.
VWWL  wwl  0 dc 0 pwl(0 0 2.1n 0 2.2n {wl} {2.1n+tpw} {wl} {2.2n+tpw} 0)
* Stands for tpw in ns, so that the records name the pulse that was simulated.
VTPW  tpwns 0 {tpw*1e9}

XC wwl rwl g1 wbl rbl vdd 0 sram_bitcell

* Preset and loop break. SQ closes Q onto VFQ: in the transient for the first 0.5 ns only
* (preset of the stored value q0), in DC when sqa = 1 (QB-inverter curve). SQB closes QB
* onto VFQB in DC when sqbdc = 1 (Q-inverter curve); it is open in every transient.
* Open, each switch is 1e14 ohm: at most about 10 fA on a storage node.
SQ   xc.q  fq  sq  0 swforce
SQB  xc.qb fqb sqb 0 swforce
VFQ  fq  0 {q0}
VFQB fqb 0 0
VSQ  sq  0 pwl(0 {sqa} 0.5n {sqa} 0.6n 0)
VSQB sqb 0 dc {sqbdc}
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e14

.tran 10p {tpw+13.5n}

.control
* Numbers kept across runs are shell variables (set), since each run makes a new plot.
set wr_singlescale
set wr_vecnames
save v(wwl) v(g1) v(xc.q) v(xc.qb) v(vdd) v(vddb) v(tpwns)
op
let tmp = v(vdd)
set vddv = "$&tmp"
let tmp = v(vddb)
set vddbv = "$&tmp"
let tmp = v(tpwns)
set tpwv = "$&tmp"
let tmp = 0.5*v(vdd)
set half = "$&tmp"
echo "vdd $vddv" > wm_records.txt
echo "vddb $vddbv" >> wm_records.txt
echo "tpw_ns $tpwv" >> wm_records.txt

* ---------------- WM1: write 1, WWL level swept, WBL = VDD, Q preset 0 ----------------
alterparam q0 = 0
alterparam wb = $vddv
* nominal: WWL = VDDB (also the waveform for write1_ns)
alterparam wl = $vddbv
reset
run
wrdata wm_write1.txt v(wwl) v(xc.q) v(xc.qb)
let n = length(time)
let qe = v(xc.q)[n-1]
let qbe = v(xc.qb)[n-1]
echo "wm1 $vddbv $&qe $&qbe" >> wm_records.txt
set hi = "$vddbv"
set lo = 0
set hiok = 0
if qe - qbe > $half
  set hiok = 1
else
* fails at VDDB: try 0.6 V above it, so that a negative margin is found, not clipped
  let tmp = $vddbv + 0.6
  set hi = "$&tmp"
  set lo = "$vddbv"
  alterparam wl = $hi
  reset
  run
  let n = length(time)
  let qe = v(xc.q)[n-1]
  let qbe = v(xc.qb)[n-1]
  echo "wm1 $hi $&qe $&qbe" >> wm_records.txt
  if qe - qbe > $half
    set hiok = 1
  end
end
set look = 0
if $hiok > 0
  alterparam wl = 0
  reset
  run
  let n = length(time)
  let qe = v(xc.q)[n-1]
  let qbe = v(xc.qb)[n-1]
  echo "wm1 0 $&qe $&qbe" >> wm_records.txt
  if qe - qbe > $half
    echo "wm_note: write of 1 succeeds with WWL at 0 V: preset or judging is broken"
  else
    set look = 1
  end
end
if $hiok * $look > 0
  let gap = $hi - $lo
  while gap > 0.002
    let tmp = ($hi + $lo)/2
    set mid = "$&tmp"
    alterparam wl = $mid
    reset
    run
    let n = length(time)
    let qe = v(xc.q)[n-1]
    let qbe = v(xc.qb)[n-1]
    echo "wm1 $mid $&qe $&qbe" >> wm_records.txt
    if qe - qbe > $half
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    let gap = $hi - $lo
  end
end

* ---------------- WM0: write 0, WBL level swept, WWL = VDDB, Q preset 1 ----------------
alterparam q0 = $vddv
alterparam wl = $vddbv
set lo = 0
set hi = "$vddv"
alterparam wb = 0
reset
run
let n = length(time)
let qe = v(xc.q)[n-1]
let qbe = v(xc.qb)[n-1]
echo "wm0 0 $&qe $&qbe" >> wm_records.txt
set took = 0
if qbe - qe > $half
  set took = 1
else
* fails even with WBL at 0: try 0.3 V below ground, so that a negative margin is found
  set lo = -0.3
  set hi = 0
  alterparam wb = $lo
  reset
  run
  let n = length(time)
  let qe = v(xc.q)[n-1]
  let qbe = v(xc.qb)[n-1]
  echo "wm0 $lo $&qe $&qbe" >> wm_records.txt
  if qbe - qe > $half
    set took = 1
  end
end
set hifail = 0
if $took > 0
  alterparam wb = $vddv
  reset
  run
  let n = length(time)
  let qe = v(xc.q)[n-1]
  let qbe = v(xc.qb)[n-1]
  echo "wm0 $vddv $&qe $&qbe" >> wm_records.txt
  if qbe - qe > $half
    echo "wm_note: write of 0 succeeds with WBL at VDD: preset or judging is broken"
  else
    set hifail = 1
  end
end
if $took * $hifail > 0
  let gap = $hi - $lo
  while gap > 0.002
    let tmp = ($hi + $lo)/2
    set mid = "$&tmp"
    alterparam wb = $mid
    reset
    run
    let n = length(time)
    let qe = v(xc.q)[n-1]
    let qbe = v(xc.qb)[n-1]
    echo "wm0 $mid $&qe $&qbe" >> wm_records.txt
    if qbe - qe > $half
      set lo = "$mid"
    else
      set hi = "$mid"
    end
    let gap = $hi - $lo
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
echo "wm_deck_done 1" >> wm_records.txt
.endc
.end
