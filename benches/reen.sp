reen: whole circuit, a conversion, EN low for ten_low shortly after DONE, then a second one
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2
.param tclk=1u
.param ten_low=10u
.csparam ten_low_c = {ten_low}
.csparam vddl_c = {vddl}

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
* run the first conversion to DONE
* ngspice's default charge tolerance (1e-14 C) lets Newton's method fail at the fast ENH edge on
* some corners and netlists (the extracted core at ff_hot); 1e-15 C runs every one. An option set
* before a resume never reaches the running analysis, so one value holds for the whole run.
option chgtol=1e-15
stop when v(done) > 0.9
tran 0.2u 300u
let n = length(v(done)) - 1
let t_first = time[n]
let code_first = (v(code2)[n] gt 0.5) * 4 + (v(code1)[n] gt 0.5) * 2 + (v(code0)[n] gt 0.5)
let want = v(expected)[n]
let ok_first = (abs(code_first - want) lt 0.5) * (v(done)[n] gt 0.5)
echo "first code = $&code_first"

* Take EN low 1.2 us after DONE and raise it ten_low later, by editing the EN source of
* whole.spice ahead of the simulation time. The 1.2 us keeps EN's edges clear of CLK's.
let t_fall = t_first + 1.2e-6
let t_fell = t_fall + 2e-9
let t_rise = t_fell + ten_low_c
let t_rose = t_rise + 2e-9
alter @ven[pwl] = [ 0 0 2.2e-6 0 2.202e-6 $&vddl_c $&t_fall $&vddl_c $&t_fell 0 $&t_rise 0 $&t_rose $&vddl_c ]

* run on past EN's second rise, while DONE is low, then to the second DONE
delete all
stop when time > $&t_rose
resume
delete all
stop when v(done) > 0.9
resume
let n = length(v(done)) - 1
let code_second = (v(code2)[n] gt 0.5) * 4 + (v(code1)[n] gt 0.5) * 2 + (v(code0)[n] gt 0.5)
let ok_second = (abs(code_second - want) lt 0.5) * (v(done)[n] gt 0.5)
echo "second code = $&code_second"
echo "expected = $&want"

* time the second conversion; both edges must exist, so DONE fell while EN was low
meas tran t_en2 when v(en) = 0.5 rise=2
meas tran t_done2 when v(done) = 0.5 rise=2
let t_done2_us = (t_done2 - t_en2) * 1e6
let reen_ok = ok_first * ok_second
echo "t_done2_us = $&t_done2_us"
echo "reen_ok = $&reen_ok"
.endc
.end
