MagazineSRAM power: active power of the whole macro, alternating read and write at 10 MHz
* The whole transistor-level macro (sram_macro, included from the project's root; signoff
* supplies the models, temperature, .param vdd vboost vscreen and the listed blocks).
* Specification row: active power from VDD and VDDB, alternating read and write at 10 MHz,
* at most 40 uW at 1.0 V, typical, 27 C.
*
* Sequence: two idle edges (EN = 0) 20 ns apart after power-up, then one access every
* 100 ns (10 MHz), alternating write and read; each read reads the word just written, with
* checkerboard data alternating 0x55 / 0xAA, so every Q toggles at every read, and the
* address moves across rows and both words of a row:
*   k = 2  W A=0  D=0x55    k = 3  R A=0     (warm-up, not measured)
*   k = 4  W A=13 D=0xAA    k = 5  R A=13    (row 6, word 1)
*   k = 6  W A=22 D=0x55    k = 7  R A=22    (row 11, word 0)
*   k = 8  W A=31 D=0xAA    k = 9  R A=31    (row 15, word 1)
*   k = 10 W A=6  D=0x55    k = 11 R A=6     (row 3, word 0)
* Inputs change 50 ns before their edge. Q carries 10 fF on each bit.
* Each cycle's window runs from 10 ns before its edge to 90 ns after it; the measured span
* is the eight whole cycles k = 4 .. 11 (800 ns, four writes and four reads).
*
* Figures:
*   active_uw        average power from VDD plus VDDB over the measured span
*   vdd_uw, vddb_uw  the two parts of it
*   vdds_uw          average power from VDDS (screen rail, idle in normal mode), apart
*   energy_write_pj  energy from VDD plus VDDB in a write cycle, mean of the four writes
*   energy_read_pj   the same for the four reads (a cycle's energy includes its idle time)
*   read_errors      bits read wrong at the end of the four measured reads of 0x55 and
*                    0xAA (a bit not found counts as wrong)
*   wdog_pulses      rising edges of WDOG over the run (must be 0)
* When a measure fails, the power figures are not printed; power_note lines say which.

.include $ROOT/macro/sram_macro.sp
.include $ROOT/benches/pins.sp

.param tr = 0.1n
.param tend = 1050n

VDD  vdd  0 {vdd}
VDDB vddbi 0 {vdd+vboost}
VDDS vddsi 0 {vdd+vscreen}
XFB vddbi vddb supply_feed
XFS vddsi vdds supply_feed
* pin drivers on their own supply, which the power figures leave out
VDDP vddp 0 {vdd}
VSCR scri 0 0
* CLK: idle edges at 10 and 30 ns, access edges at 50 + (k-2)*100 ns, k = 2 .. 11; 2 ns high
VCLK clk1 0 pwl(0 0
+ 10n 0 10.1n {vdd} 12.1n {vdd} 12.2n 0
+ 30n 0 30.1n {vdd} 32.1n {vdd} 32.2n 0)
VCLKA clka 0 pulse(0 {vdd} 50n {tr} {tr} 2n 100n)
BCLK clki 0 v = max(v(clk1), v(clka))
* EN = 1 from k = 2 (edge 50 ns) on; inputs change 50 ns before each edge (at 0 for k = 2)
VEN  eni  0 pwl(0 0 40n 0 40.1n {vdd})
* WE: 1 for even k (writes at 50, 250, 450, 650, 850 ns), 0 for odd k
VWE  wei  0 pwl(0 0 40n 0 40.1n {vdd}
+ 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd}
+ 500n {vdd} 500.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd}
+ 900n {vdd} 900.1n 0)
* A: 0 (k 2, 3), 13 = 01101 (k 4, 5), 22 = 10110 (k 6, 7), 31 = 11111 (k 8, 9), 6 = 00110 (k 10, 11)
* address changes at 200, 400, 600, 800 ns
VA0  a0i  0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0)
VA1  a1i  0 pwl(0 0 400n 0 400.1n {vdd})
VA2  a2i  0 pwl(0 0 200n 0 200.1n {vdd})
VA3  a3i  0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0)
VA4  a4i  0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0)
* D: 0x55 (k 2, 3), 0xAA (4, 5), 0x55 (6, 7), 0xAA (8, 9), 0x55 (10, 11): even bits DE,
* odd bits DO
VDE  dei  0 pwl(0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0 800n 0 800.1n {vdd})
VDO  doi  0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0)
XPCK clki clkm vddp 0 pin_drv
XPEN eni en vddp 0 pin_drv
XPWE wei we vddp 0 pin_drv
XPSC scri scr vddp 0 pin_drv
* SLEEP held low: the macro stays awake
XPSL 0 slp vddp 0 pin_drv
XPA0 a0i a0 vddp 0 pin_drv
XPA1 a1i a1 vddp 0 pin_drv
XPA2 a2i a2 vddp 0 pin_drv
XPA3 a3i a3 vddp 0 pin_drv
XPA4 a4i a4 vddp 0 pin_drv
XPD0 dei d0 vddp 0 pin_drv
XPD1 doi d1 vddp 0 pin_drv
XPD2 dei d2 vddp 0 pin_drv
XPD3 doi d3 vddp 0 pin_drv
XPD4 dei d4 vddp 0 pin_drv
XPD5 doi d5 vddp 0 pin_drv
XPD6 dei d6 vddp 0 pin_drv
XPD7 doi d7 vddp 0 pin_drv
X1 vdd 0 vddb vdds clkm en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 scr
+ slp q0 q1 q2 q3 q4 q5 q6 q7 sram_macro
* 10 fF on each output, as in the read access row
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f

.tran 0.5n {tend} 0 0.5n

.control
save v(vdd) v(vddbi) v(vddsi) i(vdd) i(vddb) i(vdds) v(x1.wdog)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
let tmp = 0.5*v(vdd)[0]
set half = "$&tmp"
let pdd = -v(vdd)*i(vdd)
let pdb = -v(vddbi)*i(vddb)
let pds = -v(vddsi)*i(vdds)
let pact = pdd + pdb
let nfail = 0

* ---- whole span: cycles k = 4 .. 11, edges 250 .. 950 ns ----
let tmp = -1e9
let ea = tmp
meas tran ea integ pact from=240n to=1040n
let edd = tmp
meas tran edd integ pdd from=240n to=1040n
let edb = tmp
meas tran edb integ pdb from=240n to=1040n
let eds = tmp
meas tran eds integ pds from=240n to=1040n
if ea < -1e8 | edd < -1e8 | edb < -1e8 | eds < -1e8
  echo "power_note: an integral over the span failed"
  let nfail = nfail + 1
end

* ---- per cycle: writes at k = 4, 6, 8, 10, reads at k = 5, 7, 9, 11 ----
let ew = 0
let er = 0
let rderr = 0
let k = 4
while k < 12
  let te = 50e-9 + (k - 2)*100e-9
  let t1 = te - 10e-9
  let t2 = te + 90e-9
  let tf = te + 89e-9
  set t1s = "$&t1"
  set t2s = "$&t2"
  set tfs = "$&tf"
  set kk = "$&k"
  let ec = -1e9
  meas tran ec integ pact from=$t1s to=$t2s
  if ec < -1e8
    echo "power_note: the energy of cycle k = $kk was not found"
    let nfail = nfail + 1
  end
* even k: write; odd k: read of the word written in the cycle before
  let kh = floor(k/2)
  if k - 2*kh < 0.5
    let ew = ew + ec
  else
    let er = er + ec
* data of this read: 0xAA when k/2 is even (k = 5, 9), else 0x55 (k = 7, 11); even bits
* are 0 in 0xAA
    let kq = floor(kh/2)
    let evenbits = 1
    if kh - 2*kq < 0.5
      let evenbits = 0
    end
    let b = 0
    while b < 8
      set bb = "$&b"
      let bh = floor(b/2)
      let want = evenbits
      if b - 2*bh > 0.5
        let want = 1 - evenbits
      end
      let qend = -99
      meas tran qend find v(q$bb) at=$tfs
      if qend < -50
        echo "power_note: Q$bb not found at the end of read k = $kk"
        let rderr = rderr + 1
      else
        if (qend > $half) ne want
          let rderr = rderr + 1
        end
      end
      let b = b + 1
    end
  end
  let k = k + 1
end

* ---- watchdog pulses over the whole run: rising edges of WDOG through 50% ----
* (counted on the saved vector, so that no measure is expected to fail)
let wdh = pos(v(x1.wdog) - $half)
let nwv = length(wdh)
let wdr = pos(wdh[1,nwv-1] - wdh[0,nwv-2] - 0.5)
let nwd = mean(wdr)*length(wdr)


echo "read_errors = $&rderr"
echo "wdog_pulses = $&nwd"
if nfail > 0
  echo "power_note: power figures withheld, $&nfail measures failed"
else
  let tmp = ea/800e-9*1e6
  echo "active_uw = $&tmp"
  let tmp = edd/800e-9*1e6
  echo "vdd_uw = $&tmp"
  let tmp = edb/800e-9*1e6
  echo "vddb_uw = $&tmp"
  let tmp = eds/800e-9*1e6
  echo "vdds_uw = $&tmp"
  let tmp = ew/4*1e12
  echo "energy_write_pj = $&tmp"
  let tmp = er/4*1e12
  echo "energy_read_pj = $&tmp"
end
.endc
.end
