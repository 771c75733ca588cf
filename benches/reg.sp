reg: RES regulation over the straps, and the VREF pin while disabled
.param vref=1.4 cload=100p
.param vdd=3.3 vddl=1.2

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* logic through a gate's resistance: enabled, DAC at the wait's code (152)
vena ena_s 0 {vddl}
rena ena_s ena 2k
.include $ROOT/benches/wait_code.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing); the extraction has none
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
* The strap: Ohm's law on the value that VSEL picks, each nominal strap at -1 %, nominal and +1 %,
* so that one DC sweep of VSEL (0 to 23) steps through all 24 and each starts from the last
* solution; a fresh operating point needs gmin stepping and costs as much as a hundred such steps.
vsel sel 0 0
bstrap res 0 i = v(res) / pwl(v(sel), 0, 29799, 1, 30100, 2, 30401, 3, 44847, 4, 45300, 5, 45753,
+ 6, 69102, 7, 69800, 8, 70498, 9, 105930, 10, 107000, 11, 108070, 12, 172260, 13, 174000,
+ 14, 175740, 15, 297990, 16, 301000, 17, 304010, 18, 543510, 19, 549000, 20, 554490,
+ 21, 1197900, 22, 1210000, 23, 1222100)
cload res 0 {cload}
ccmpl cmpl 0 5f

.control
* every strap at nominal and +-1 %, in one sweep
dc vsel 0 23 1
if length(v(res)) ne 24
  echo "reg: the sweep over the straps gave no 24 points"
  quit 1
end
let err_abs_mv = vecmax(abs(v(res) - v(vref))) * 1000
echo "err_abs_mv = $&err_abs_mv"

* offset at the 107 kOhm strap (point 10), signed, for the mismatch samples
let offset_mv = (v(res)[10] - v(vref)[10]) * 1000
echo "offset_mv = $&offset_mv"

* IBIAS pin voltage, the compliance a bias source must give
let ibias_v = v(ibias)[10]
echo "ibias_v = $&ibias_v"

* disabled: VREF must see no DC load
alter vena dc = 0
op
let iref_off_na = abs(i(vref)) * 1e9
echo "vref_off_na = $&iref_off_na"
.endc
.end
