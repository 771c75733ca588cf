idac cell bench
.include corner.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/idac.spice

.option method=gear reltol=1e-4 itl1=1000

vdd vdd 0 {vdd}

* feed both bias cells from a PMOS mirror of 1 uA
ibr pr 0 1u
xpr pr pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo1 ib1 pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo2 ib2 pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
cpr pr vdd 0.2p
cib1 ib1 0 0.2p
cib2 ib2 0 0.2p

* enable at 1 us, stop IDREF at 84 us
venh senh 0 pwl(0 0 1u 0 1.01u {vdd} 84u {vdd} 84.01u 0)
renh senh enh 1k

* bias cell and DAC, with ammeters on IDREF, the DAC supply and IDAC
xb1 vdd 0 ib1 enh vbn1 vbnc1 vbp1 idr1 bias
vidr idr1 idr1d 0
vddd vdd vddd 0
xd1 vddd 0 idr1d bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 out1 idac
vout out1 load 0

* step the code: 0 until 10 us, 7 until 28 us, then 14 24 41 65 100 152 255 for 8 us each,
* and 0 again at 84 us (bits are active low)
vbn7 sbn7 0 pwl(0 {vdd} 68.00u {vdd} 68.01u 0 84.00u 0 84.01u {vdd})
vbn6 sbn6 0 pwl(0 {vdd} 52.00u {vdd} 52.01u 0 68.00u 0 68.01u {vdd} 76.00u {vdd} 76.01u 0 84.00u 0 84.01u {vdd})
vbn5 sbn5 0 pwl(0 {vdd} 44.00u {vdd} 44.01u 0 52.00u 0 52.01u {vdd} 60.00u {vdd} 60.01u 0 68.00u 0 68.01u {vdd} 76.00u {vdd} 76.01u 0 84.00u 0 84.01u {vdd})
vbn4 sbn4 0 pwl(0 {vdd} 36.00u {vdd} 36.01u 0 44.00u 0 44.01u {vdd} 68.00u {vdd} 68.01u 0 84.00u 0 84.01u {vdd})
vbn3 sbn3 0 pwl(0 {vdd} 28.00u {vdd} 28.01u 0 52.00u 0 52.01u {vdd} 68.00u {vdd} 68.01u 0 84.00u 0 84.01u {vdd})
vbn2 sbn2 0 pwl(0 {vdd} 10.00u {vdd} 10.01u 0 36.00u 0 36.01u {vdd} 60.00u {vdd} 60.01u 0 68.00u 0 68.01u {vdd} 76.00u {vdd} 76.01u 0 84.00u 0 84.01u {vdd})
vbn1 sbn1 0 pwl(0 {vdd} 10.00u {vdd} 10.01u 0 36.00u 0 36.01u {vdd} 76.00u {vdd} 76.01u 0 84.00u 0 84.01u {vdd})
vbn0 sbn0 0 pwl(0 {vdd} 10.00u {vdd} 10.01u 0 28.00u 0 28.01u {vdd} 44.00u {vdd} 44.01u 0 60.00u 0 60.01u {vdd} 76.00u {vdd} 76.01u 0 84.00u 0 84.01u {vdd})
rbn7 sbn7 bn7 1k
rbn6 sbn6 bn6 1k
rbn5 sbn5 bn5 1k
rbn4 sbn4 bn4 1k
rbn3 sbn3 bn3 1k
rbn2 sbn2 bn2 1k
rbn1 sbn1 bn1 1k
rbn0 sbn0 bn0 1k

* load with the comparator input: an NMOS diode of four 2/20 units and 1 pF
cload load 0 1p
vdio load dio 0
xl1 dio dio 0 0 sg13_hv_nmos w=2u l=20u ng=1 m=1
xl2 dio dio 0 0 sg13_hv_nmos w=2u l=20u ng=1 m=1
xl3 dio dio 0 0 sg13_hv_nmos w=2u l=20u ng=1 m=1
xl4 dio dio 0 0 sg13_hv_nmos w=2u l=20u ng=1 m=1

* hold a second copy at code 152 for the output compliance sweep
venh2 senh2 0 {vdd}
renh2 senh2 enh2 1k
xb2 vdd 0 ib2 enh2 vbn2 vbnc2 vbp2 idr2 bias
vbnd7 cb7 0 0
vbnd6 cb6 0 {vdd}
vbnd5 cb5 0 {vdd}
vbnd4 cb4 0 0
vbnd3 cb3 0 0
vbnd2 cb2 0 {vdd}
vbnd1 cb1 0 {vdd}
vbnd0 cb0 0 {vdd}
rcb7 cb7 c7 1k
rcb6 cb6 c6 1k
rcb5 cb5 c5 1k
rcb4 cb4 c4 1k
rcb3 cb3 c3 1k
rcb2 cb2 c2 1k
rcb1 cb1 c1 1k
rcb0 cb0 c0 1k
xd2 vdd 0 idr2 c7 c6 c5 c4 c3 c2 c1 c0 out2 idac
vsw out2 0 0.85

.save i(vout) i(vdio) i(vidr) i(vddd) i(vsw) v(load) v(xd1.vg) v(vdd) v(out2)

.control
set lsb = 15.625e-9

* run the code sequence
tran 10n 100u
let iref = -i(vidr)
meas tran idref find iref at=75.9u
meas tran i0 find i(vout) at=9.9u
meas tran i7 find i(vout) at=27.9u
meas tran i14 find i(vout) at=35.9u
meas tran i24 find i(vout) at=43.9u
meas tran i41 find i(vout) at=51.9u
meas tran i65 find i(vout) at=59.9u
meas tran i100 find i(vout) at=67.9u
meas tran i152 find i(vout) at=75.9u
meas tran i255 find i(vout) at=83.9u
meas tran vload7 find v(load) at=27.9u
meas tran vload152 find v(load) at=75.9u

* find the last exit from a 1 % band around the final current
let e14 = abs(i(vout) / i14 - 1)
meas tran t14 when e14=0.01 cross=last from=28u to=35.9u
let d14 = abs(i(vdio) / i14 - 1)
meas tran td14 when d14=0.01 cross=last from=28u to=35.9u
let e152 = abs(i(vout) / i152 - 1)
meas tran t152 when e152=0.01 cross=last from=68u to=75.9u
let d152 = abs(i(vdio) / i152 - 1)
meas tran td152 when d152=0.01 cross=last from=68u to=75.9u

* read the DAC supply current and the reference gate 16 us after IDREF stops
let idd = i(vddd)
meas tran ioff find idd at=99.9u
meas tran vgoff find v(xd1.vg) at=99.9u
meas tran vddoff find v(vdd) at=99.9u

* print the figures
let lsbm = idref / 64
let idref_na = idref * 1e9
echo "idref_na = $&idref_na"
let emax = 0
let emaxd = 0
foreach c 7 14 24 41 65 100 152
  let ratio = i$c / ($c * $lsb)
  echo "ratio_$c = $&ratio"
  let ea = abs(ratio - 1) * 100
  let ed = abs(i$c / ($c * lsbm) - 1) * 100
  if ea > emax
    let emax = ea
  end
  if ed > emaxd
    let emaxd = ed
  end
end
let ratio = i255 / (255 * $lsb)
echo "ratio_255 = $&ratio"
let ratio = i0 / $lsb
echo "ratio_0_lsb = $&ratio"
echo "err_max_pct = $&emax"
echo "err_max_vs_idref_pct = $&emaxd"
let leak_na = i0 * 1e9
echo "leak_code0_na = $&leak_na"
let s14 = (t14 - 28.01e-6) * 1e6
let s152 = (t152 - 68.01e-6) * 1e6
let sd14 = (td14 - 28.01e-6) * 1e6
let sd152 = (td152 - 68.01e-6) * 1e6
echo "settle_7_14_us = $&s14"
echo "settle_100_152_us = $&s152"
echo "settle_diode_7_14_us = $&sd14"
echo "settle_diode_100_152_us = $&sd152"
echo "vload_code7_v = $&vload7"
echo "vload_code152_v = $&vload152"
let ioff_na = ioff * 1e9
let vgoff_mv = (vddoff - vgoff) * 1e3
echo "idd_off_na = $&ioff_na"
echo "vg_off_below_vdd_mv = $&vgoff_mv"

* sweep IDAC at code 152 and find the window within 1 % of the current at 0.85 V
dc vsw 0 3.6 0.005
let r152 = i(vsw) / (152 * $lsb)
meas dc rmid find r152 at=0.85
let dev = abs(r152 / rmid - 1)
meas dc vmax when dev=0.01 cross=1 from=0.85
let vs = v(out2)
let vmin = 0.85
let k = length(vs) - 1
while k >= 0
  if vs[k] < 0.85
    if dev[k] < 0.01
      let vmin = vs[k]
    else
      break
    end
  end
  let k = k - 1
end
meas dc r0 find r152 at=0
meas dc r05 find r152 at=0.5
meas dc r12 find r152 at=1.2
echo "idac_vmin_v = $&vmin"
echo "idac_vmax_v = $&vmax"
echo "ratio_152_at_0v = $&r0"
echo "ratio_152_at_0v5 = $&r05"
echo "ratio_152_at_1v2 = $&r12"
.endc
.end
