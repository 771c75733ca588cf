ls_up: levels, delay and the missing-VDDL case
.include corner.spice
.include ../../build/netlist/ls_up.spice
.include ../../build/netlist/ls_dn.spice
.option method=gear reltol=1e-4

* supplies ramp up; VDDL comes late in the first case and never in the second
vdd vdd 0 pwl(0 0 10u {vdd})
vl1 vddl1 0 pwl(0 0 20u 0 30u {vddl})
vl2 vddl2 0 0
* logic input through a gate's output resistance, 2 ns edges
va a0 0 pulse(0 {vddl} 40u 2n 2n 2u 4u)
ra a0 a 2k
ra2 a 0 1g
xdut vddl1 vdd 0 a y yb ls_up
xoff vddl2 vdd 0 0 y2 yb2 ls_up
* loads: a DAC switch gate and wire
cy y 0 50f
cyb yb 0 50f
cy2 y2 0 50f
cyb2 yb2 0 50f
* return path through ls_dn for its own check
xdn vdd vddl1 0 y yl ls_dn
cyl yl 0 10f

.meas tran t_up trig v(a) val='vddl/2' rise=1 targ v(y) val='vdd/2' rise=1
.meas tran t_dn trig v(a) val='vddl/2' fall=1 targ v(y) val='vdd/2' fall=1
.meas tran t_yl trig v(y) val='vdd/2' rise=1 targ v(yl) val='vddl/2' rise=1
.control
tran 5n 50u
meas tran y_before_vddl find v(y) at=15u
meas tran yb_before_vddl find v(yb) at=15u
meas tran y_no_vddl find v(y2) at=49u
meas tran yb_no_vddl find v(yb2) at=49u
meas tran idd_idle avg i(vdd) from=32u to=39u
.endc
.end
