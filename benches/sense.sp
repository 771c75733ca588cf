sense: replica sense ratio from 1.1 to 48 uA at the RES pin
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2

.include $ROOT/benches/fixture.spice

* the blocks of the sense path, each loaded by its next stage; ISNS passes an ammeter
venh enh_s 0 {vdd}
renh enh_s enh 1k
vbn_off bnoff 0 {vdd}
xbias vdd 0 ibias enh vbn vbnc vbp idref bias
xreg vdd 0 vref res pg vbn vbnc enh reg_ota
xcore vdd 0 pg res isr vbp enh sense_core
xdiv vdd 0 isr isns_d vbnc sense_div
vamm isns_c isns_d 0
xdac vdd 0 idref bnoff bnoff bnoff bnoff bnoff bnoff bnoff bnoff idac idac
xcmp vdd 0 idac isns_c vbn vbp enh cmpo icmp
ccmpo cmpo 0 10f

* pin current forced at RES, with the strap's load capacitance
ipin res 0 10u
cload res 0 {cload}

.control
let worst = 0
foreach ip 1.1u 1.5u 2u 3u 5u 7u 10u 15u 20u 27u 35u 42u 48u
  alter ipin dc = $ip
  op
  let ratio = i(vamm) * 16 / $ip - 1
  echo "pin $ip A: ratio error $&ratio"
  if abs(ratio) > worst
    let worst = abs(ratio)
  end
end
let err_pct = worst * 100
echo "err_pct = $&err_pct"
.endc
.end
