tdyn: decisions in time, each threshold stepped down from the one above at the strap bounds
.param vref=1.4 rstrap=100000 cload=100p
.param vdd=3.3 vddl=1.2
.param step=3 tclk=0.952u
.csparam vddl_c = {vddl}
.csparam step_c = {step}
.csparam tclk_c = {tclk}
.csparam vref_c = {vref}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* DAC bits through a gate's resistance, each stepping at 1 us in a 2 ns edge; the control section
* writes each source's levels before and after the step into its pwl
vb0 d0s 0 pwl(0 0 1u 0 1.002u 0)
vb1 d1s 0 pwl(0 0 1u 0 1.002u 0)
vb2 d2s 0 pwl(0 0 1u 0 1.002u 0)
vb3 d3s 0 pwl(0 0 1u 0 1.002u 0)
vb4 d4s 0 pwl(0 0 1u 0 1.002u 0)
vb5 d5s 0 pwl(0 0 1u 0 1.002u 0)
vb6 d6s 0 pwl(0 0 1u 0 1.002u 0)
vb7 d7s 0 pwl(0 0 1u 0 1.002u 0)
rd0 d0s d0 2k
rd1 d1s d1 2k
rd2 d2s d2 2k
rd3 d3s d3 2k
rd4 d4s d4 2k
rd5 d5s d5 2k
rd6 d6s d6 2k
rd7 d7s d7 2k
vena ena_s 0 {vddl}
rena ena_s ena 2k
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing); the extraction has none
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
rstrap res 0 {rstrap}
cload res 0 {cload}
* CMPL loaded by the synchroniser's first flop
ccmpl cmpl 0 5f

.save v(cmpl) v(res)

.control
* codes, and the pin currents at the strap bounds on either side of each threshold (uA)
let codes = vector(8)
compose codes values 0 7 14 24 41 65 100 152
compose below values 0 1.1921 2.6274 4.7921 8.2898 13.4806 20.6651 31.8416
compose above values 0 2.4743 4.5130 7.8070 12.6955 19.4615 29.9871 45.1301

* decide STEP clocks of the fast CLK after the step, as the sequencer samples CMPL
let t_decide = 1e-6 + step_c * tclk_c
let t_stop = t_decide + 0.35e-6
let wrong = 0
let slowest = 0
let i = 7
while i gt 0
  * step the DAC down from the threshold above; threshold 7's code is applied from the start
  let from = codes[i]
  if i lt 7
    let from = codes[i + 1]
  end
  let to = codes[i]
  * the sources and the strap are altered in place: a reset would rebuild the whole circuit
  let bit = 0
  while bit lt 8
    let la = floor(from / 2^bit) % 2 * vddl_c
    let lb = floor(to / 2^bit) % 2 * vddl_c
    alter @vb{$&bit}[pwl] = [ 0 $&la 1e-6 $&la 1.002e-6 $&lb ]
    let bit = bit + 1
  end
  let side = 0
  while side lt 2
    * set the strap for the bound current: below must read 0 at the decision, above 1
    if side eq 0
      let ipin = below[i] * 1e-6
    else
      let ipin = above[i] * 1e-6
    end
    let r = vref_c / ipin
    alter rstrap = $&r
    tran 20n $&t_stop
    meas tran cmpl_at find v(cmpl) at=$&t_decide
    let got = cmpl_at gt (vddl_c / 2)
    if got ne side
      let wrong = wrong + 1
      echo "threshold $&i, pin $&ipin A: CMPL $&cmpl_at V at the decision, wrong"
    end

    * time the rise above the threshold, the side that flips after a step
    if (side eq 1) and (i ne 7)
      let half = vddl_c / 2
      meas tran t_cross when v(cmpl) = half rise=last
      let rise_us = (t_cross - 1e-6) * 1e6
      echo "threshold $&i above: CMPL rises $&rise_us us after the step"
      if rise_us gt slowest
        let slowest = rise_us
      end
    end
    setplot const
    let side = side + 1
  end
  let i = i - 1
end
let tdyn_ok = wrong eq 0
echo "decide_us = $&slowest"
echo "tdyn_ok = $&tdyn_ok"
.endc
.end
