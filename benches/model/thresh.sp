model block thresh: the transistors' trips, whole analog at DC, as thresh (a wide search, then a fine one)
.param vref=1.4 cload=100p
.csparam vdd_c = {vdd}
.csparam vddl_c = {vddl}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* logic held through a gate's resistance: enabled, code set per sweep below
vena ena_s 0 {vddl}
rena ena_s ena 2k
.include $ROOT/benches/bits.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the drawn cascode's well at X: the kit's n-well junction capacitance (the extraction has none)
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
ccmpl cmpl 0 5f

* strap swept through each trip; the pin current is V(RES) / R
rstrap res 0 100k
cload res 0 {cload}

.control
* the seven threshold codes of strap_ctrl; a search from 0.3 to 3 times code x 0.25 uA of pin
* current (100 steps), then a fine one within 4 % of the strap found (200 steps); the trip is
* the pin current where CMP rises through VDD / 2
let codes = vector(7)
compose codes values 7 14 24 41 65 100 152
let half = vdd_c / 2
let k = 0
while k lt 7
  let c = codes[k]
  let level7 = floor(c / 128) % 2 * vddl_c
  let level6 = floor(c / 64) % 2 * vddl_c
  let level5 = floor(c / 32) % 2 * vddl_c
  let level4 = floor(c / 16) % 2 * vddl_c
  let level3 = floor(c / 8) % 2 * vddl_c
  let level2 = floor(c / 4) % 2 * vddl_c
  let level1 = floor(c / 2) % 2 * vddl_c
  let level0 = c % 2 * vddl_c
  alter vb7 dc = $&level7
  alter vb6 dc = $&level6
  alter vb5 dc = $&level5
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0

  * wide search
  let r_hi = 1.4 / (c * 0.25e-6 * 0.3)
  let r_lo = 1.4 / (c * 0.25e-6 * 3)
  let step = (r_lo - r_hi) / 100
  dc rstrap $&r_hi $&r_lo $&step
  let cmp = v(xana.xcmp.cmp)
  meas dc r_wide when cmp = half rise=1

  * fine search
  let r_hi = r_wide * 1.04
  let r_lo = r_wide / 1.04
  let step = (r_lo - r_hi) / 200
  dc rstrap $&r_hi $&r_lo $&step
  let cmp = v(xana.xcmp.cmp)
  meas dc r_trip when cmp = half rise=1
  meas dc v_trip find v(res) when cmp = half rise=1
  let n = k + 1
  let trip_ua = v_trip / r_trip * 1e6
  echo "trip{$&n}_ua = $&trip_ua"
  setplot const
  let k = k + 1
end
.endc
.end
