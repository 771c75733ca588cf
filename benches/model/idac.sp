model block idac: IDREF and the eight bit currents, idac fed by the bias block, into icmp's input
.param vref=1.4
.csparam vddl_c = {vddl}

.include $ROOT/benches/fixture.spice

* enable and the DAC bits up to VDD through ls_up, as strap_analog wires them
vena ena_s 0 {vddl}
rena ena_s ena 2k
xlsen vddl vdd 0 ena enh enhb ls_up
vd7 d7_s 0 0
vd6 d6_s 0 0
vd5 d5_s 0 0
vd4 d4_s 0 0
vd3 d3_s 0 0
vd2 d2_s 0 0
vd1 d1_s 0 0
vd0 d0_s 0 0
rd7 d7_s d7 2k
rd6 d6_s d6 2k
rd5 d5_s d5 2k
rd4 d4_s d4 2k
rd3 d3_s d3 2k
rd2 d2_s d2 2k
rd1 d1_s d1 2k
rd0 d0_s d0 2k
xls7 vddl vdd 0 d7 b7 bn7 ls_up
xls6 vddl vdd 0 d6 b6 bn6 ls_up
xls5 vddl vdd 0 d5 b5 bn5 ls_up
xls4 vddl vdd 0 d4 b4 bn4 ls_up
xls3 vddl vdd 0 d3 b3 bn3 ls_up
xls2 vddl vdd 0 d2 b2 bn2 ls_up
xls1 vddl vdd 0 d1 b1 bn1 ls_up
xls0 vddl vdd 0 d0 b0 bn0 ls_up

* bias block; IDREF and IDAC pass ammeters; IDAC into the comparator's input
xbias vdd 0 ibias enh vbn vbnc vbp idref_b bias
viref idref_d idref_b 0
xdac vdd 0 idref_d bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 idac_d idac
vdac idac_d idac_c 0
xcmp vdd 0 idac_c isns vbn vbp enh cmpo icmp
xlsdn vdd vddl 0 cmpo cmpl ls_dn
ccmpl cmpl 0 5f

* ISNS: the divider, fed about 1.6 uA from VDD through 1.5 MOhm (VDD less its input's diode drop)
rsrc vdd isr 1.5meg
xdiv vdd 0 isr isns vbnc sense_div

.control
* code 0, then one bit at a time; a bit's current is IDAC less the code-0 leakage
op
let i0_op = i(vdac)
let iref_op = i(viref)
set plot0 = $curplot
setplot const
let i0 = {$plot0}.i0_op
let iref = {$plot0}.iref_op
let idref_na = iref * 1e9
let leak_na = i0 * 1e9
echo "idref_na = $&idref_na"
echo "leak_na = $&leak_na"
let b = 0
foreach src vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
  alter $src dc = $&vddl_c
  op
  let w = (i(vdac) - i0) / i(viref)
  let bit_na = (i(vdac) - i0) * 1e9
  echo "bit{$&b}_na = $&bit_na"
  echo "bit{$&b}_weight = $&w"
  alter $src dc = 0
  setplot const
  let b = b + 1
end
.endc
.end
