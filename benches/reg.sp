reg: RES regulation over the straps, and the VREF pin while disabled
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* logic through a gate's resistance: enabled, DAC at the wait's code (152)
vena ena_s 0 {vddl}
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

.control
* every strap at nominal and +-1 %
* Sweep each strap's three values in one DC run: a sweep starts each point from the last
* solution, where a fresh operating point needs gmin stepping and takes three times as long.
let worst = 0
let offset_mv = 0
let ibias_v = 0
foreach r 30100 45300 69800 107000 174000 301000 549000 1210000
  let nominal = $r
  let low = $r * 0.99
  let high = $r * 1.01
  let step = $r * 0.01
  dc rstrap $&low $&high $&step
  if length(v(res)) ne 3
    echo "reg: the sweep around $r Ohm gave no three points"
    quit 1
  end
  let err = vecmax(abs(v(res) - v(vref)))
  if err gt worst
    let worst = err
  end

  * offset at the 107 kOhm strap, signed, for the mismatch samples
  if nominal eq 107000
    let offset_mv = (v(res)[1] - v(vref)[1]) * 1000
    let ibias_v = v(ibias)[1]
  end
end
let err_abs_mv = worst * 1000
echo "err_abs_mv = $&err_abs_mv"
echo "offset_mv = $&offset_mv"

* IBIAS pin voltage, the compliance a bias source must give
echo "ibias_v = $&ibias_v"

* disabled: VREF must see no DC load
alter vena dc = 0
op
let iref_off_na = abs(i(vref)) * 1e9
echo "vref_off_na = $&iref_off_na"
.endc
.end
