MagazineSRAM por: power-up reset release and the controller's state as VDD ramps
.include "$ROOT/benches/pins.sp"

* Two controllers, each with its own sram_por, see VDD ramp from zero with CLK and SCREEN
* already high: one with EN = 1 (an access would start from a set access state), one with
* EN = 0 (an idle clock would load SCREEN). The pins' drivers sit on the same VDD, so the
* pins rise with it. The control block runs a 100 ns, 10 us and 1 ms ramp (state_errors),
* then a 10 us ramp, a fall to 0 V, 10 us off and a second ramp (cycle_errors).
.param tstart = 10n
.param tramp = 100n
.param toff = 0
.param tend = {tstart + tramp + 2u + cycle*(2*tramp + toff)}
.param cycle = 0

* VDD: up, then (cycle = 1) down, off for toff, and up again
VDD vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd}
+ {tstart+tramp+1u} {vdd} {tstart+2*tramp+1u} {vdd*(1-cycle)}
+ {tstart+2*tramp+1u+toff} {vdd*(1-cycle)} {tstart+3*tramp+1u+toff} {vdd})

* pin levels: high pins follow VDD, low pins sit at 0
VLO lo 0 0
XDCK vdd clk vdd 0 pin_drv
XDSC vdd scr vdd 0 pin_drv
XDE1 vdd en1 vdd 0 pin_drv
XDE0 lo en0 vdd 0 pin_drv
XDWE vdd we vdd 0 pin_drv
XDA lo a vdd 0 pin_drv
XDD lo d vdd 0 pin_drv

* half of VDD, for the release measure
BHALF half 0 V = v(vdd)/2

* the timing block's outputs at idle: both replica word lines sensed low, no done, no watchdog
XDRO vdd off vdd 0 pin_drv
XDRL lo nodone vdd 0 pin_drv

* controller with EN = 1
Xc1 clk en1 we a a a a a d d d d d d d d scr
+ nodone nodone nodone off off nodone
+ al10 al11 al12 al13 al14 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17
+ pchb1 rden1 wren1 gen1 strobe1 scrl1 act1 rst1 rstb1 vdd 0 sram_ctrl
Xp1 vdd rst1 rstb1 0 sram_por
CRST1 rst1 0 5f
CRSTB1 rstb1 0 5f

* controller with EN = 0
Xc0 clk en0 we a a a a a d d d d d d d d scr
+ nodone nodone nodone off off nodone
+ al00 al01 al02 al03 al04 dl00 dl01 dl02 dl03 dl04 dl05 dl06 dl07
+ pchb0 rden0 wren0 gen0 strobe0 scrl0 act0 rst0 rstb0 vdd 0 sram_ctrl
Xp0 vdd rst0 rstb0 0 sram_por
CRST0 rst0 0 5f
CRSTB0 rstb0 0 5f

* loads of the controller's outputs in the macro, lumped
CACT1 act1 0 50f
CACT0 act0 0 50f
CSCR1 scrl1 0 20f
CSCR0 scrl0 0 20f

* exact times for the control block
VTS nts 0 {tstart}
VTR ntr 0 {tramp}
VTO nto 0 {toff}

* The step is held to 20 ns at most: with 0.5 us steps in the 1 ms ramp, ngspice crossed
* the release at fs_cold in one 0.12 us step and settled the enable latch and the access
* state set, which a run at 10 ns steps does not show (doc/failures.md 57).
.tran {tramp/2000} {tend} 0 {min(tramp/2000, 20n)}

.control
save v(vdd) v(half) v(rst1) v(rst0) v(act1) v(act0) v(scrl1) v(scrl0) v(nts) v(ntr) v(nto)
let rel_min = 10
let rel_max = -1
let delay_max = -1e9
let state_errors = 0
let cycle_errors = 0
let run = 0
* ramp times (s) and whether VDD is cycled off and on
let ramps = vector(4)
compose ramps values 100e-9 10e-6 1e-3 10e-6
let cycles = vector(4)
compose cycles values 0 0 0 1
while run < 4
  let tr = ramps[run]
  let cy = cycles[run]
  let to = 10e-6*cy
  alterparam tramp = $&tr
  alterparam cycle = $&cy
  alterparam toff = $&to
  reset
  run
  let ts = v(nts)[0]
  let trp = v(ntr)[0]
  let tof = v(nto)[0]
  let vtop = vecmax(v(vdd))

* the last ramp: its start, and the time VDD is within 10% of its level
  let ton = ts
  if cy > 0
    let ton = ts + 2*trp + 1e-6 + tof
  end
  let tin = ton + 0.9*trp

* release: RST falls through half of VDD after the last ramp starts (a reset that never
* rose, or never fell, leaves the measure unfound and counts as an error)
  foreach side 1 0
    let trel = -1
    meas tran trel when v(rst{$side})=v(half) fall=last
    let vrel = -1
    meas tran vrel find v(vdd) at=$&trel
    let wrong = 0
    if trel < ton
      let wrong = 1
      echo "por run $&run controller $side: no release after the last ramp"
    else
      let delay = 1e9*(trel - tin)
      if cy = 0
        let rel_min = min(rel_min, vrel)
        let rel_max = max(rel_max, vrel)
        let delay_max = max(delay_max, delay)
      end

* the access state and SCREEN after the release: ACT and SCRL stay low
      let after = time gt trel
      let actmax = vecmax(v(act{$side})*after)
      let scrmax = vecmax(v(scrl{$side})*after)
      if actmax > 0.5*vtop
        let wrong = wrong + 1
      end
      if scrmax > 0.5*vtop
        let wrong = wrong + 1
      end
      echo "por run $&run controller $side: ramp $&trp cycled $&cy release at $&vrel V, $&delay ns after VDD within 10%, act_max $&actmax scrl_max $&scrmax"
    end
    if cy > 0
      let cycle_errors = cycle_errors + wrong
    else
      let state_errors = state_errors + wrong
    end
  end
  let run = run + 1
end
echo "release_min_v = $&rel_min"
echo "release_max_v = $&rel_max"
echo "release_delay_ns = $&delay_max"
echo "state_errors = $&state_errors"
echo "cycle_errors = $&cycle_errors"
.endc
.end
