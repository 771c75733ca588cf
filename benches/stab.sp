stab: regulation loop and replica sense loop, loop gain and phase margin
.param vref=1.4 rstrap=1210000 cload=100p
* sense_loop = 0 leaves the sense loop out (half the run time): the load-box row of the
* regulation loop alone sets it; the specification's rows read both loops
.param sense_loop=1
.csparam sense_loop_c = {sense_loop}
.param vdd=3.3 vddl=1.2

.include $ROOT/benches/strap_probe.spice
.include $ROOT/benches/fixture.spice

* logic through a gate's resistance: enabled, DAC at the wait's code (152)
vena ena_s 0 {vddl}
rena ena_s ena 2k
.include $ROOT/benches/wait_code.spice
xana vdd vddl 0 vref ibias res resp ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_probe

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing); the extraction has none
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
rstrap res 0 {rstrap}
cload res 0 {cload}
ccmpl cmpl 0 5f

* regulation loop probe between RES and reg_ota's RES input (Tian's method)
vrprb resp res dc 0 ac 0
irprb 0 res dc 0 ac 0

* sense loop probe across the 30 ohm rsil between X and the sense OTA's input (Tian's method)
vprb xana.xcore.xg xana.xcore.x dc 0 ac 0
iprb 0 xana.xcore.x dc 0 ac 0

.control

* regulation loop: Tian's probe at reg_ota's RES input, voltage then current injection.
* (Driving VR and taking T = H / (1 - H), H = v(RES) / v(VR), read 42 deg where this reads 18 deg
* and a current step into RES rings with a decrement of 16 deg: the pair's gate capacitance and
* the detector couple VR and RES to other nodes near the crossover; doc/failures.md.)
alter vrprb acmag = 1
ac dec 40 10 100meg
set rvplot = $curplot
alter vrprb acmag = 0
alter irprb acmag = 1
ac dec 40 10 100meg
alter irprb acmag = 0
let rtv = -{$rvplot}.v(res) / {$rvplot}.v(resp)
let rti = -(1 + i(vrprb)) / i(vrprb)
let t = (rtv * rti - 1) / (rtv + rti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_reg when tdb = 0 fall=1
meas ac ph_reg find tph at=f_reg
* the margin is 180 deg plus the phase taken in (-360, 0]: the unwrapped phase can climb above 0
* where the loop has a zero below its poles, and a loop of the wrong sign starts at +180 deg
let ph_w = ph_reg - 360 * ceil(ph_reg / 360) * (ph_reg gt 0)
let reg_pm_deg = 180 + ph_w
let reg_fu_khz = f_reg / 1000
echo "reg_fu_khz = $&reg_fu_khz"
echo "reg_pm_deg = $&reg_pm_deg"

* operating point of the regulator's amplifier, from the AC analysis's own operating point
* (each ac computes one; a separate op would cost one more)
let gm1 = @n.xana.xreg.xmn1.nsg13_hv_nmos[gm]
* Rz is drawn as ten rsil segments
let rz = @n.xana.xreg.xrz1.nr1[r_ac] + @n.xana.xreg.xrz2.nr1[r_ac] + @n.xana.xreg.xrz3.nr1[r_ac]
let rz = rz + @n.xana.xreg.xrz4.nr1[r_ac] + @n.xana.xreg.xrz5.nr1[r_ac] + @n.xana.xreg.xrz6.nr1[r_ac]
let rz = rz + @n.xana.xreg.xrz7.nr1[r_ac] + @n.xana.xreg.xrz8.nr1[r_ac] + @n.xana.xreg.xrz9.nr1[r_ac]
let rz = rz + @n.xana.xreg.xrz10.nr1[r_ac]
let gm1_us = gm1 * 1e6
let rz_kohm = rz / 1000
let gm1_rz = gm1 * rz
echo "gm1_us = $&gm1_us"
echo "rz_kohm = $&rz_kohm"
echo "gm1_rz = $&gm1_rz"

* saturation margin, VDS - VDSAT, of the tail and the mirror's output side
* (the devices' own VDS: node vectors in this plot are small-signal)
let tail_sat_mv = (@n.xana.xreg.xmt1.nsg13_hv_nmos[vds] - @n.xana.xreg.xmt1.nsg13_hv_nmos[vdss]) * 1000
let mirror_sat_mv = (@n.xana.xreg.xmp4.nsg13_hv_pmos[vds] - @n.xana.xreg.xmp4.nsg13_hv_pmos[vdss]) * 1000
echo "tail_sat_mv = $&tail_sat_mv"
echo "mirror_sat_mv = $&mirror_sat_mv"

* the RES pull-down's leakage while the reader is on
let pd_leak_na = @n.xana.xreg.xmpdr.nsg13_hv_nmos[ids] * 1e9
echo "pd_leak_na = $&pd_leak_na"


* sense loop: voltage, then current injection at the probe
if sense_loop_c > 0
alter vprb acmag = 1
ac dec 40 10 10g
set vplot = $curplot
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 40 10 10g
let tv = -{$vplot}.v(xana.xcore.x) / {$vplot}.v(xana.xcore.xg)
let ti = -(1 + i(vprb)) / i(vprb)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tsm = mag(ts)
let tsph = 180 / pi * cph(ts)
meas ac f_sns when tsm = 1 fall=1
meas ac ph_sns find tsph at=f_sns
let sns_pm_deg = 180 + ph_sns - 360 * (tsph[0] gt 90)
let sns_fu_mhz = f_sns / 1e6
echo "sns_fu_mhz = $&sns_fu_mhz"
echo "sns_pm_deg = $&sns_pm_deg"
end
.endc
.end
