MagazineSRAM read: access time, strobe timing, keeper margin and output glitches of the whole macro
* The whole transistor-level macro (sram_macro, included from the project's root; signoff
* supplies the models, temperature, .param vdd vboost vscreen and the listed blocks).
* Row 15 (A[4:1] = 1111) is the read row: its word lines are the farthest from the decoder's
* inputs in the netlist order and its cells sit at the far end of every bitline (review R12).
*
* Sequence, one access a clock cycle (cycle tc: 20 ns at 1.0 V and 1.1 V, 40 ns at 0.9 V):
*   k = 0, 1  idle edges (EN = 0), as after power-up
*   k = 2     write word 31 = 0x00   (columns 1, 3, .. 15 of row 15)
*   k = 3     write word 30 = 0xFF   (columns 0, 2, .. 14 of row 15)
*   k = 4     read word 31  -> 0x00  (Q comes from its power-up state: not timed)
*   k = 5     read word 30  -> 0xFF  Q rises   (timed)
*   k = 6     read word 31  -> 0x00  Q falls   (timed)
*   k = 7     read word 31  -> 0x00  same value again: glitch check of zeros (R5)
*   k = 8     write word 31 = 0xFF
*   k = 9     read word 31  -> 0xFF  Q rises, same columns as k = 7 (timed)
*   k = 10    read word 31  -> 0xFF  same value again: glitch check of ones (R5)
* Inputs change half a cycle before their edge (set-up tc/2, at least 10 ns).
*
* Figures (times from the 50% points; word lines at 50% of VDDB):
*   access_ns        worst over reads 5, 6, 9 and bits 0..7 of CLK rising to the LAST 50%
*                    crossing of Q inside the cycle
*   read_errors      bits of reads 4, 5, 6, 7, 9, 10 whose Q is not the stored value at the
*                    end of the cycle
*   q_glitches       (bit, read) pairs of reads 7 and 10 where Q leaves its value by more
*                    than 10% of VDD at any time in the cycle
*   rwl_pulse_ns     longest RWL15 pulse (above 50%) over the reads
*   strobe_ns        longest CLK to STROBE rising over the reads
*   pchb_to_rwl_ns   shortest time PCHB is high before RWL15 rises (must be positive)
*   stage delays     longest over the reads: clk_to_act_ns, act_to_rden_ns, rden_to_rwl_ns,
*                    rwl_to_rdone_ns, rdone_to_strobe_ns; strobe_to_q_ns over reads 5, 6, 9
*   strobe_margin_ns keeper margin (R12): RDONE minus the latest real sense output SO of the
*                    read columns, shortest over the reads of zeros (4, 6, 7); positive
*                    means every real column trips before the replica column
*   keeper_false_trips  (column, read) pairs of the reads of ones (5, 9, 10) whose SO passes
*                    50% while the read word line is high (the keeper lost to leakage)
*   wdog_pulses      rising edges of WDOG over the run (must be 0)
*   read_failed_measures  measures that found no edge (0 in a valid run)
* When any measure fails, only read_failed_measures, read_errors (a Q not found counts as
* wrong) and wdog_pulses are printed; read_note lines say which measure failed.

.include $ROOT/macro/sram_macro.sp

.param tc = {vdd < 0.95 ? 40n : 20n}
.param t0 = 10n
* input switching times, half a cycle before edge k: s(k) = t0 + k*tc - tc/2
.param s2 = {t0 + 1.5*tc}
.param s3 = {t0 + 2.5*tc}
.param s4 = {t0 + 3.5*tc}
.param s5 = {t0 + 4.5*tc}
.param s6 = {t0 + 5.5*tc}
.param s8 = {t0 + 7.5*tc}
.param s9 = {t0 + 8.5*tc}
.param tend = {t0 + 11*tc}
.param tr = 0.1n

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd+vboost}
VDDS vdds 0 {vdd+vscreen}
VSCR scr  0 0
* CLK: rising edges at t0 + k*tc, 2 ns high (the macro is self-timed)
VCLK clk 0 pulse(0 {vdd} {t0} {tr} {tr} 2n {tc})
* EN = 1 from access k = 2 on
VEN  en  0 pwl(0 0 {s2} 0 {s2+tr} {vdd})
* WE = 1 for k = 2, 3 and 8
VWE  we  0 pwl(0 0 {s2} 0 {s2+tr} {vdd} {s4} {vdd} {s4+tr} 0 {s8} 0 {s8+tr} {vdd} {s9} {vdd} {s9+tr} 0)
* A0 = 0 for k = 3 and 5 (word 30), else 1 (word 31); A4..A1 = 1111 (row 15)
VA0  a0  0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0 {s4} 0 {s4+tr} {vdd} {s5} {vdd} {s5+tr} 0 {s6} 0 {s6+tr} {vdd})
VA1  a1  0 {vdd}
VA2  a2  0 {vdd}
VA3  a3  0 {vdd}
VA4  a4  0 {vdd}
* D = 0x00 for k = 2; 0xFF from k = 3 on (only writes take it)
VD   dd  0 pwl(0 0 {s3} 0 {s3+tr} {vdd})
X1 vdd 0 vddb vdds clk en we a0 a1 a2 a3 a4 dd dd dd dd dd dd dd dd scr
+ q0 q1 q2 q3 q4 q5 q6 q7 sram_macro
* 10 fF on each output (specification, read access row)
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f
* Stands for tc and t0 in the control block (exact values, as the deck computed them)
VTC ntc 0 {tc}
VT0 nt0 0 {t0}

.tran 0.1n {tend} 0 0.2n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) v(vddb) v(ntc) v(nt0)
save v(x1.act) v(x1.rden) v(x1.rwl15) v(x1.rdone) v(x1.strobe) v(x1.pchb) v(x1.wdog)
save v(x1.xrd.so0) v(x1.xrd.so1) v(x1.xrd.so2) v(x1.xrd.so3) v(x1.xrd.so4) v(x1.xrd.so5)
save v(x1.xrd.so6) v(x1.xrd.so7) v(x1.xrd.so8) v(x1.xrd.so9) v(x1.xrd.so10) v(x1.xrd.so11)
save v(x1.xrd.so12) v(x1.xrd.so13) v(x1.xrd.so14) v(x1.xrd.so15)
run
let tmp = v(vdd)[0]
set vddv = "$&tmp"
let tmp = 0.5*v(vdd)[0]
set half = "$&tmp"
let tmp = 0.1*v(vdd)[0]
set lo10 = "$&tmp"
let tmp = 0.9*v(vdd)[0]
set hi90 = "$&tmp"
let tmp = 0.5*v(vddb)[0]
set halfb = "$&tmp"
let tcv = v(ntc)[0]
let t0v = v(nt0)[0]
* failed measures (none may fail in a valid run)
let nfail = 0

* ---- per read: k, expected data (1 = 0xFF), timed (1 = Q changes), same-value check ----
* reads: 4 (0, -), 5 (1, timed), 6 (0, timed), 7 (0, glitch), 9 (1, timed), 10 (1, glitch)
let rdk   = vector(6)
let rdk[0] = 4
let rdk[1] = 5
let rdk[2] = 6
let rdk[3] = 7
let rdk[4] = 9
let rdk[5] = 10
let rdd   = vector(6)
let rdd[0] = 0
let rdd[1] = 1
let rdd[2] = 0
let rdd[3] = 0
let rdd[4] = 1
let rdd[5] = 1
let rdt   = vector(6)
let rdt[0] = 0
let rdt[1] = 1
let rdt[2] = 1
let rdt[3] = 0
let rdt[4] = 1
let rdt[5] = 0
let rdg   = vector(6)
let rdg[0] = 0
let rdg[1] = 0
let rdg[2] = 0
let rdg[3] = 1
let rdg[4] = 0
let rdg[5] = 1
* A0 of each read: 1 = word 31 (odd columns), 0 = word 30 (even columns)
let rda   = vector(6)
let rda[0] = 1
let rda[1] = 0
let rda[2] = 1
let rda[3] = 1
let rda[4] = 1
let rda[5] = 1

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

let i = 0
while i < 6
  let te = t0v + rdk[i]*tcv
  let tclk = te + 0.05e-9
  let t2 = te + tcv
  let tf = t2 - 0.5e-9
  set t1s = "$&te"
  set t2s = "$&t2"
  set tfs = "$&tf"
  let kv = rdk[i]
  set kk = "$&kv"
* ---- control chain ----
  let tact = -1
  meas tran tact when v(x1.act)=$half rise=1 from=$t1s to=$t2s
  let trden = -1
  meas tran trden when v(x1.rden)=$half rise=1 from=$t1s to=$t2s
  let tpchb = -1
  meas tran tpchb when v(x1.pchb)=$half rise=1 from=$t1s to=$t2s
  let trwl = -1
  meas tran trwl when v(x1.rwl15)=$halfb rise=1 from=$t1s to=$t2s
  let trwlf = -1
  meas tran trwlf when v(x1.rwl15)=$halfb fall=1 from=$t1s to=$t2s
  let trdone = -1
  meas tran trdone when v(x1.rdone)=$half rise=1 from=$t1s to=$t2s
  let tstb = -1
  meas tran tstb when v(x1.strobe)=$half rise=1 from=$t1s to=$t2s
  if tact < 0 | trden < 0 | tpchb < 0 | trwl < 0 | trwlf < 0 | trdone < 0 | tstb < 0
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
* ---- outputs, bit by bit ----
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
      if tq < 0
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
* the column of bit b that this read selects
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

* ---- watchdog pulses over the whole run: rising edges of WDOG through 50% ----
* (counted on the saved vector, so that no measure is expected to fail)
let wdh = pos(v(x1.wdog) - $half)
let nwv = length(wdh)
let wdr = pos(wdh[1,nwv-1] - wdh[0,nwv-2] - 0.5)
let nwd = mean(wdr)*length(wdr)

* ---- figures ----
* read_errors and wdog_pulses stand on their own; every other figure is printed only when
* no measure of the run failed (a failed measure could hide the worst bit).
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
  let tmp = smargin*1e9
  echo "strobe_margin_ns = $&tmp"
end
.endc
.end
