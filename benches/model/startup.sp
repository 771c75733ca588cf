model block startup: the rise of RES from ENA to ready, 30.1 kOhm and 1.21 MOhm with 100 pF, whole analog
.param vref=1.4 cload=100p
.csparam vddl_c = {vddl}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* ENA rises at 2 us with a gate's edge and resistance; DAC at the wait's code (152)
vena ena_s 0 pwl(0 0 2u 0 2.001u {vddl})
rena ena_s ena 2k
.include $ROOT/benches/wait_code.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the drawn cascode's well at X: the kit's n-well junction capacitance (the extraction has none)
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
ccmpl cmpl 0 5f

rstrap res 0 30100
cload res 0 {cload}

.save v(res) v(ena)

.control
* the rise of RES from ENA at VDDL / 2: the first times it reaches 10, 50, 90 and 99 % of its
* value at the end (130 us), and ready, the last time it is 3 mV from that value
let cload_pf = @cload[capacitance] * 1e12
echo "startup_cload_pf = $&cload_pf"
let k = 0
foreach r 30100 1210000
  let k = k + 1
  alter rstrap $r
  * ngspice's default charge tolerance (1e-14 C) lets Newton's method fail at the fast ENH edge
  * on some corners and netlists; 1e-18 C runs every corner, as in the startup bench
  option chgtol=1e-18
  tran 20n 130u
  let half = vddl_c / 2
  meas tran t_ena when v(ena) = half rise=1
  meas tran v_end find v(res) at=130u
  echo "startup{$&k}_ohm = $r"
  foreach pct 10 50 90 99
    let level = v_end * $pct / 100
    meas tran t_level when v(res) = $&level rise=1
    let level_us = (t_level - t_ena) * 1e6
    echo "startup{$&k}_f{$pct}_us = $&level_us"
  end
  let dev = abs(v(res) - v_end)
  meas tran t_last when dev = 0.003 fall=last
  let ready_us = (t_last - t_ena) * 1e6
  echo "startup{$&k}_us = $&ready_us"
  setplot const
end
.endc
.end
