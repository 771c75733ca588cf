startup: RES from EN and back off, regulator + sense + load, DAC at the wait's code (152)
.param vref=1.4 rstrap=1210000 cload=100p
.param vdd=3.3 vddl=1.2
.csparam rstrap_c = {rstrap}
.csparam cload_c = {cload}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* ENA rises at 2 us and falls at 102 us with a gate's edge and resistance; dac = 152 throughout
vena ena_s 0 pwl(0 0 2u 0 2.001u {vddl} 102u {vddl} 102.001u 0)
rena ena_s ena 2k
.include $ROOT/benches/wait_code.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing); the extraction has none
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
rstrap res 0 {rstrap}
cload res 0 {cload}
ccmpl cmpl 0 5f

.save v(res) v(vref) v(ena) v(xana.enh) v(vdd) v(xana.pg) v(xana.isr) v(xana.xcore.x) v(xana.xcore.gc)
+ v(xana.xreg.tail)

.control
* ngspice's default charge tolerance (1e-14 C) lets Newton's method fail at the fast ENH edge on
* some corners and netlists; at ff_hot this bench also stops at 1e-15 and 1e-17 C with 1 pF, and
* 1e-18 C runs every corner. An option set before a resume never reaches the running analysis,
* so one value holds for the whole run.
option chgtol=1e-18
tran 20n 122u
let t_en = 2.001e-6
let t_off = 102e-6

* the start-up figures read EN high alone
let on = time lt t_off
let err = v(res) - v(vref)
let aerr = abs(err) * on
let ipin = v(res) / rstrap_c + cload_c * deriv(v(res))
let cerr = abs(cload_c * deriv(v(res))) / (abs(v(res)) / rstrap_c + 1e-15)

* highest RES above VREF after EN
meas tran peak max err from=2.001e-6 to=101.9e-6
let peak_mv = peak * 1000
echo "peak_mv = $&peak_mv"

* last time RES left the 14 mV window; no figure unless it ends inside
meas tran a_end find aerr at=101.9e-6
meas tran t_out when aerr = 0.014 fall=last
if a_end lt 0.014
  let settle_us = (t_out - t_en) * 1e6
  echo "settle_us = $&settle_us"
end

* ready: within 3 mV and pin current within 2 % of V(RES)/R from then on
let bad = (aerr gt 0.003) + (cerr * on gt 0.02)
let flag = bad gt 0
meas tran f_end find flag at=101.9e-6
meas tran t_bad when flag = 0.5 fall=last
if f_end lt 0.5
  let ready_us = (t_bad - t_en) * 1e6
  echo "ready_us = $&ready_us"
end

* furthest any core node goes below VSS or above VDD, start-up and power-down alike
let rail = 0
foreach node res xana.pg xana.isr xana.xcore.x xana.xcore.gc xana.xreg.tail
  let below = -vecmin(v($node))
  let above = vecmax(v($node) - v(vdd))
  if below gt rail
    let rail = below
  end
  if above gt rail
    let rail = above
  end
end
let rail_mv = rail * 1000
echo "rail_mv = $&rail_mv"

* highest RES above VREF after ENA falls
meas tran kick max err from=102e-6 to=122e-6
let pd_mv = kick * 1000
echo "pd_mv = $&pd_mv"

* last time RES came down through 50 mV after ENA fell; no figure unless it ends below
let high = v(res) gt 0.05
meas tran h_end find high at=122e-6
if h_end lt 0.5
  meas tran t_high when high = 0.5 fall=last from=102e-6
  let pd_low_us = (t_high - t_off - 1e-9) * 1e6
  echo "pd_low_us = $&pd_low_us"
end

* RES and ENA against time, for the datasheet's start-up curve (make datasheet)
set wr_singlescale
set wr_vecnames
wrdata startup_res.txt v(res) v(vref) v(ena)
.endc
.end
