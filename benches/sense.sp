sense: replica sense ratio from 1.1 to 48 uA at the RES pin
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2

.include $ROOT/benches/fixture.spice

* the blocks of the sense path, each loaded by its next stage (the comparator by ls_dn), and
* their logic through level shifters; ISNS passes an ammeter, and
* the cascode's well at X (7.06 x 8.58 um as drawn) has the kit's n-well junction capacitance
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

* strap set for each pin current, with its load capacitance
rstrap res 0 100k
cload res 0 {cload}

.control
* straps for 1.1 to 48 uA at 1.4 V; the ratio uses the pin current V(RES) / R
let worst = 0
foreach r 1272700 933300 700000 466700 280000 200000 140000 93330 70000 51850 40000 33330 29170
  alter rstrap $r
  op
  let ipin = v(res) / $r
  let ratio = i(vamm) * 16 / ipin - 1
  echo "strap $r ohm, pin $&ipin A: ratio error $&ratio"
  if abs(ratio) gt worst
    let worst = abs(ratio)
  end
end
let err_pct = worst * 100
echo "err_pct = $&err_pct"
.endc
.end
