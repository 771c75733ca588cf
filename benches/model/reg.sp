model block reg: V(RES) - VREF at every nominal strap, whole analog loading the regulator
.param vref=1.4 cload=100p

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* logic through a gate's resistance: enabled, DAC at the wait's code (152)
vena ena_s 0 {vddl}
rena ena_s ena 2k
.include $ROOT/benches/wait_code.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the drawn cascode's well at X: the kit's n-well junction capacitance (the extraction has none)
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
ccmpl cmpl 0 5f

rstrap res 0 107k
cload res 0 {cload}

.control
* each nominal strap: pin current and V(RES) - VREF at the pin
let k = 0
foreach r 1210000 549000 301000 174000 107000 69800 45300 30100
  let k = k + 1
  alter rstrap $r
  op
  let ipin_ua = v(res) / $r * 1e6
  let err_mv = (v(res) - v(vref)) * 1000
  echo "reg{$&k}_ua = $&ipin_ua"
  echo "reg{$&k}_mv = $&err_mv"
  setplot const
end
.endc
.end
