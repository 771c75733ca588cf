reg: RES regulation over the straps, and the VREF pin while disabled
.param vref=1.4 rstrap=107000 cload=100p
.param vdd=3.3 vddl=1.2

.include $ROOT/netlist/strap_analog.spice
.include $ROOT/benches/fixture.spice

* logic through a gate's resistance: enabled, DAC at the first threshold code
vena ena_s 0 {vddl}
rena ena_s ena 2k
.include $ROOT/benches/code7.spice
xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing); the extraction has none
.include $ROOT/benches/well.spice
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4
rstrap res 0 {rstrap}
cload res 0 {cload}
ccmpl cmpl 0 5f

.control
* every strap at nominal and +-1 %
let worst = 0
foreach r 29799 30100 30401 44847 45300 45753 69102 69800 70498 105930 107000 108070 172260 174000 175740 297990 301000 304010 543510 549000 554490 1197900 1210000 1222100
  alter rstrap $r
  op
  let err = abs(v(res) - v(vref))
  if err gt worst
    let worst = err
  end
end
let err_abs_mv = worst * 1000
echo "err_abs_mv = $&err_abs_mv"

* offset at the 107 kOhm strap, signed, for the mismatch samples
alter rstrap 107000
op
let offset_mv = (v(res) - v(vref)) * 1000
echo "offset_mv = $&offset_mv"

* disabled: VREF must see no DC load
alter vena dc = 0
op
let iref_off_na = abs(i(vref)) * 1e9
echo "vref_off_na = $&iref_off_na"
.endc
.end
