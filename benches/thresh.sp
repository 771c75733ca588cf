thresh: pin-referred trip current of each threshold code, whole analog at DC
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2

.csparam vdd_c = {vdd}
.csparam vddl_c = {vddl}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* logic held through a gate's resistance: enabled, code set per sweep below
vena ena_s 0 {vddl}
rena ena_s ena 2k
.include $ROOT/benches/bits.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing); the extraction has none
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
ccmpl cmpl 0 5f

* strap swept through each trip; the pin current is V(RES) / R
rstrap res 0 100k
cload res 0 {cload}

.control
* the seven threshold codes, and a window of pin current around each trip
let codes = vector(7)
compose codes values 7 14 24 41 65 100 152
let k = 0
while k lt 7
  let c = codes[k]
  let bit = 0
  while bit lt 8
    let level = floor(c / 2^bit) % 2 * vddl_c
    if bit = 0
      alter vb0 dc = $&level
    end
    if bit = 1
      alter vb1 dc = $&level
    end
    if bit = 2
      alter vb2 dc = $&level
    end
    if bit = 3
      alter vb3 dc = $&level
    end
    if bit = 4
      alter vb4 dc = $&level
    end
    if bit = 5
      alter vb5 dc = $&level
    end
    if bit = 6
      alter vb6 dc = $&level
    end
    if bit = 7
      alter vb7 dc = $&level
    end
    let bit = bit + 1
  end
  let r_hi = 1.4 / (c * 0.25e-6 * 0.6)
  let r_lo = 1.4 / (c * 0.25e-6 * 1.6)
  let step = (r_lo - r_hi) / 300
  dc rstrap $&r_hi $&r_lo $&step
  let cmp = v(xana.xcmp.cmp)
  let half = vdd_c / 2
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
