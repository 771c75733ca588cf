model block icmp: ISNS-referred offset of the comparator at the seven threshold codes
.param vref=1.4 isr=0.2u
.csparam vdd_c = {vdd}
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

* bias, DAC and divider feed the comparator through ammeters; ls_dn loads CMPO
xbias vdd 0 ibias enh vbn vbnc vbp idref bias
xdac vdd 0 idref bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 idac_d idac
vdac idac_d idac_c 0
xcmp vdd 0 idac_c isns_c vbn vbp enh cmpo icmp
vsns isns_c isns_d 0
xdiv vdd 0 isr isns_d vbnc sense_div
xlsdn vdd vddl 0 cmpo cmpl ls_dn
ccmpl cmpl 0 5f

* ISR as the core's cascode gives it: a cascoded PMOS mirror of a swept reference, own supply
visup isup 0 {vdd}
iisr ir 0 {isr}
xir1 irc ir isup isup sg13_hv_pmos w=4u l=20u ng=1 m=1
xir2 ir ir irc isup sg13_hv_pmos w=1u l=20u ng=1 m=1
xio1 ioc ir isup isup sg13_hv_pmos w=4u l=20u ng=1 m=1
xio2 isr ir ioc isup sg13_hv_pmos w=1u l=20u ng=1 m=1

.control
* each threshold code: sweep ISR across the trip, read ISNS - IDAC where CMP crosses VDD / 2
let codes = vector(7)
compose codes values 7 14 24 41 65 100 152
let half = vdd_c / 2
let k = 0
while k lt 7
  let c = codes[k]
  let level7 = floor(c / 128) % 2 * vddl_c
  let level6 = floor(c / 64) % 2 * vddl_c
  let level5 = floor(c / 32) % 2 * vddl_c
  let level4 = floor(c / 16) % 2 * vddl_c
  let level3 = floor(c / 8) % 2 * vddl_c
  let level2 = floor(c / 4) % 2 * vddl_c
  let level1 = floor(c / 2) % 2 * vddl_c
  let level0 = c % 2 * vddl_c
  alter vd7 dc = $&level7
  alter vd6 dc = $&level6
  alter vd5 dc = $&level5
  alter vd4 dc = $&level4
  alter vd3 dc = $&level3
  alter vd2 dc = $&level2
  alter vd1 dc = $&level1
  alter vd0 dc = $&level0
  let i_lo = 2 * c * 15.625e-9 * 0.8
  let i_hi = 2 * c * 15.625e-9 * 1.25
  let step = (i_hi - i_lo) / 200
  dc iisr $&i_lo $&i_hi $&step
  let cmp = v(xcmp.cmp)
  meas dc i_sns find i(vsns) when cmp = half rise=1
  meas dc i_dac find i(vdac) when cmp = half rise=1
  let n = k + 1
  let off_na = (i_sns - i_dac) * 1e9
  let dac_na = i_dac * 1e9
  echo "cmp{$&n}_code = $&c"
  echo "cmp{$&n}_idac_na = $&dac_na"
  echo "cmp{$&n}_offset_na = $&off_na"
  setplot const
  let k = k + 1
end
.endc
.end
