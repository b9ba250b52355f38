MagazineSRAM ramp: word lines, rail current and well bias while VDD, VDDB and VDDS ramp in each order
.include "$ROOT/benches/pins.sp"

* ramp start of each supply; the control block below sets them for each of the six orders
.param tvdd = 50n
.param tvddb = 450n
.param tvdds = 850n
.param tramp = 100n
.param tend = 1250n

* supplies
VDD vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
VDDB vddb_src 0 pwl(0 0 {tvddb} 0 {tvddb+tramp} {vdd+vboost})
VDDS vdds_src 0 pwl(0 0 {tvdds} 0 {tvdds+tramp} {vdd+vscreen})
XFB vddb_src vddb supply_feed
XFS vdds_src vdds supply_feed

* idle inputs as the control block holds them after power-up, through its drivers
VLO lo 0 0
XDA1 lo a1 vdd 0 pin_drv
XDA2 lo a2 vdd 0 pin_drv
XDA3 lo a3 vdd 0 pin_drv
XDA4 lo a4 vdd 0 pin_drv
XDRD lo rden vdd 0 pin_drv
XDWR lo wren vdd 0 pin_drv
XDSC lo scr vdd 0 pin_drv

XROW a1 a2 a3 a4 rden wren scr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr wwlr vdd vddb vdds 0 sram_rowdec

* the array as the word lines' load; its bitlines and footer lines idle at VDD
XARR wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 sram_array

.tran 1n {tend} 0 2n

.control
save v(vdd) v(vddb) v(vdds) v(xrow.vwl) v(xrow.vwell) v(xrow.vsup) i(vddb) i(vdds)
save v(rwlr) v(wwlr)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
save v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
save v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
let wl_max = -1
let rail_max = -1
let bias_max = -1
let order = 0
* ramp starts (ns) of VDD, VDDB, VDDS for the six orders
let starts = vector(18)
compose starts values 50 450 850  50 850 450  450 50 850  850 50 450  450 850 50  850 450 50
while order < 6
  let s1 = starts[3*order]*1e-9
  let s2 = starts[3*order+1]*1e-9
  let s3 = starts[3*order+2]*1e-9
  alterparam tvdd = $&s1
  alterparam tvddb = $&s2
  alterparam tvdds = $&s3
  reset
  run

* highest word line over the run
  let wl = max(v(rwlr), v(wwlr))
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wl = max(wl, max(v(rwl{$r}), v(wwl{$r})))
  end
  let top = vecmax(wl)

* steady current between the boosted rails: VDDS's supply with two supplies up, before the third ramps
  meas tran ids avg i(vdds) from=750n to=840n
  meas tran idb avg i(vddb) from=750n to=840n
  let rail = max(abs(ids), abs(idb)) * 1e6

* forward bias of a p+ diffusion against its n-well: the VDDS header and the VWELL switches
* (VDDS, VDDB, VWL, VSUP in the well VWELL), and the VDDB header's drain VWL in the well VDDB
  let bias = max(max(v(vdds), v(vddb)), max(v(xrow.vwl), v(xrow.vsup))) - v(xrow.vwell)
  let bias = vecmax(max(bias, v(xrow.vwl) - v(vddb)))
  echo "ramp order $&order: wl_max_v $&top rail_ua $&rail vdds_ua $&ids vddb_ua $&idb well_bias_v $&bias"
  let wl_max = max(wl_max, top)
  let rail_max = max(rail_max, rail)
  let bias_max = max(bias_max, bias)
  let order = order + 1
end
echo "wl_max_v = $&wl_max"
echo "rail_ua = $&rail_max"
echo "well_bias_v = $&bias_max"
.endc
.end
