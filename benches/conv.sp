conv: whole circuit, one strap a run, logic by d_cosim
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2
.csparam rstrap_c = {rstrap}
.param tclk=1u

* expected code from the strap: geometric midpoints between neighbouring E96 values
.param expected = {rstrap < 36.93k ? 7 : rstrap < 56.23k ? 6 : rstrap < 86.42k ? 5 : rstrap < 136.4k ? 4 : rstrap < 228.9k ? 3 : rstrap < 406.5k ? 2 : rstrap < 815.1k ? 1 : 0}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/whole.spice
.include $ROOT/benches/well.spice
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/strap_ctrl.vvp"]
.include $ROOT/benches/fixture.spice

* strap and its load
rstrap res 0 {rstrap}
cload res 0 {cload}

* expected code as a node, for the control section
vexp expected 0 {expected}

.save v(expected) v(done) v(code2) v(code1) v(code0) v(res) v(en) v(cmpl)

.control
* ngspice's default charge tolerance (1e-14 C) lets Newton's method fail at the fast ENH edge on
* some corners and netlists (the extracted core at ff_hot); 1e-15 C runs every one. An option set
* before a resume never reaches the running analysis, so one value holds for the whole run.
option chgtol=1e-15
stop when v(done) > 0.9
tran 0.2u 120u
meas tran t_en when v(en) = 0.5 rise=1
meas tran t_done when v(done) = 0.5 rise=1
let t_done_us = (t_done - t_en) * 1e6
let n = length(v(done)) - 1
let code = (v(code2)[n] gt 0.5) * 4 + (v(code1)[n] gt 0.5) * 2 + (v(code0)[n] gt 0.5)
let want = v(expected)[n]
let ok = (abs(code - want) lt 0.5) * (v(done)[n] gt 0.5)
echo "code = $&code"
echo "expected = $&want"
echo "t_done_us = $&t_done_us"
echo "ok = $&ok"

* highest current through the strap, for an open or a shorted pin
let ipin_peak_ua = vecmax(v(res)) / rstrap_c * 1e6
echo "ipin_peak_ua = $&ipin_peak_ua"
.endc
.end
