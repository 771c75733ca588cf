startup: RES from EN, regulator + sense + load, DAC at the first threshold code
.param vref=1.4 rstrap=1210000 cload=100p
.param vdd=3.3 vddl=1.2
.csparam rstrap_c = {rstrap}
.csparam cload_c = {cload}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* ENA rises at 2 us with a gate's edge and resistance; dac = 7 from the start
vena ena_s 0 pwl(0 0 2u 0 2.001u {vddl})
rena ena_s ena 2k
vdon don 0 {vddl}
vdoff doff 0 0
xana vdd vddl 0 vref ibias res ena doff doff doff doff doff don don don cmpl strap_analog
rstrap res 0 {rstrap}
cload res 0 {cload}
ccmpl cmpl 0 5f

.save v(res) v(vref) v(ena) v(xana.enh)

.control
tran 20n 102u
let t_en = 2.001e-6
let err = v(res) - v(vref)
let aerr = abs(err)
let ipin = v(res) / rstrap_c + cload_c * deriv(v(res))
let cerr = abs(cload_c * deriv(v(res))) / (abs(v(res)) / rstrap_c + 1e-15)

* highest RES above VREF after EN
meas tran peak max err from=2.001e-6 to=102e-6
let peak_mv = peak * 1000
echo "peak_mv = $&peak_mv"

* last time RES left the 14 mV window; no figure unless it ends inside
let n = length(aerr) - 1
meas tran t_out when aerr = 0.014 fall=last
if aerr[n] lt 0.014
  let settle_us = (t_out - t_en) * 1e6
  echo "settle_us = $&settle_us"
end

* ready: within 3 mV and pin current within 2 % of V(RES)/R from then on
let bad = (aerr gt 0.003) + (cerr gt 0.02)
let flag = bad gt 0
meas tran t_bad when flag = 0.5 fall=last
if flag[n] lt 0.5
  let ready_us = (t_bad - t_en) * 1e6
  echo "ready_us = $&ready_us"
end
.endc
.end
