idd: supply currents, whole circuit with its logic, 30.1 kOhm strap
.param vref=1.4 rstrap=30100 cload=100p
.param vdd=3.3 vddl=1.2
.param tclk=1u
.csparam rstrap_c = {rstrap}

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/whole.spice
.include $ROOT/benches/well.spice
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/strap_ctrl.vvp"]
.include $ROOT/benches/fixture.spice

rstrap res 0 {rstrap}
cload res 0 {cload}

.save v(done) v(en) v(res) i(vdd) i(vddl)

.control
* ngspice's default charge tolerance (1e-14 C) lets Newton's method fail at the fast ENH edge on
* some corners and netlists (the extracted core at ff_hot); 1e-15 C runs every one. An option set
* before a resume never reaches the running analysis, so one value holds for the whole run.
option chgtol=1e-15
tran 0.1u 150u
meas tran t_en when v(en) = 0.5 rise=1
meas tran t_done when v(done) = 0.5 rise=1

* VDD current less the strap's, from EN to DONE
let ivdd = -i(vdd)
let ires = v(res) / rstrap_c
meas tran ivdd_avg avg ivdd from=$&t_en to=$&t_done
meas tran ires_avg avg ires from=$&t_en to=$&t_done
let idd_ua = (ivdd_avg - ires_avg) * 1e6
echo "idd_ua = $&idd_ua"

* leakage after DONE, EN still high: from 30 us on, past the tail of the power-down, when
* RES and the regulator's Miller capacitor discharge (at tt RES decays with about 6 us and
* the tail averages 1.4 uA from VDD between 10 and 20 us after DONE)
let t1 = t_done + 30e-6
let t2 = t_done + 50e-6
let ivddl = -i(vddl)
meas tran ioff_vdd avg ivdd from=$&t1 to=$&t2
meas tran ioff_vddl avg ivddl from=$&t1 to=$&t2
let off_vdd_ua = ioff_vdd * 1e6
let off_vddl_ua = ioff_vddl * 1e6
echo "off_vdd_ua = $&off_vdd_ua"
echo "off_vddl_ua = $&off_vddl_ua"
.endc
.end
