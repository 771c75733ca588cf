model block sense: ISNS / I(RES) from 1.1 to 48 uA at the RES pin, the sense path loaded by icmp
.param vref=1.4 cload=100p

.include $ROOT/benches/fixture.spice

* bias, regulator, drawn core with its well at X, divider, and the comparator as ISNS's load;
* ISNS passes an ammeter; the enable and the DAC bits (all off) come up to VDD through ls_up,
* as strap_analog wires them, from logic levels through a gate's resistance
.include $ROOT/benches/sense_logic.spice
xbias vdd 0 ibias enh vbn vbnc vbp idref bias
xreg vdd 0 vref res pg vbn vbnc enh reg_ota
xcore vdd 0 pg res isr vbp enh sense_core
.include $ROOT/benches/well.spice
dwellarea 0 xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xcore.x well_edge area=1e-10 pj=14.4
xdiv vdd 0 isr isns_d vbnc sense_div
vamm isns_c isns_d 0
xdac vdd 0 idref bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 idac idac
xcmp vdd 0 idac isns_c vbn vbp enh cmpo icmp
xlsdn vdd vddl 0 cmpo cmpl ls_dn
ccmpl cmpl 0 5f

rstrap res 0 100k
cload res 0 {cload}

.control
* straps for 1.1 to 48 uA at 1.4 V; the ratio uses the pin current V(RES) / R
let k = 0
foreach r 1272700 933300 700000 466700 280000 200000 140000 93330 70000 51850 40000 33330 29170
  let k = k + 1
  alter rstrap $r
  op
  let ipin_ua = v(res) / $r * 1e6
  let ratio = i(vamm) / (v(res) / $r)
  echo "sense{$&k}_ua = $&ipin_ua"
  echo "sense{$&k}_ratio = $&ratio"
  setplot const
end
.endc
.end
