sense_div: ratio and input headroom
.include corner.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/sense_div.spice
.param isr=1u

* bias from the bias cell, IBIAS from a bench PMOS mirror
vdd vdd 0 {vdd}
ibr pr 0 1u
xpr pr pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo ibias pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xb vdd 0 ibias vdd vbn vbnc vbp idref bias
vid idref 0 1.5

* input current as the sense cascode would source it; output into the comparator's PMOS diode level
iin vdd isr {isr}
vout vdd isns 1.3
xdut vdd 0 isr isns vbnc sense_div

.control
let ratio_worst = 0
let vin_max = 0
foreach cur 0.14u 0.22u 0.5u 1u 2u 4u 6u
  alterparam isr = $cur
  reset
  op
  let ratio = i(vout) * 2 / $cur - 1
  echo "isr $cur ratio_err_pct" $&ratio "vin" $&v(isr)
  if abs(ratio) > ratio_worst
    let ratio_worst = abs(ratio)
  end
  if v(isr) > vin_max
    let vin_max = v(isr)
  end
end
let err_pct = ratio_worst * 100
echo "err_pct = $&err_pct"
echo "vin_max = $&vin_max"
.endc
.end
