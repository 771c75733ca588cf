reg_ota standalone bench
.include corner.spice
.param vref=1.4 rstrap=1.21meg cload=100p

.include ../../build/netlist/bias.spice
.include ../../build/netlist/reg_ota.spice

* supply through its wiring resistance
vsup vdds 0 {vdd}
rsup vdds vdd 2
cdec vdd 0 100p

* IBIAS from a PMOS mirror, so the pin has real compliance
ibr pr 0 1u
xpr pr pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo ibn pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
vib ibn ibias 0

* reference through 1 kOhm, ammeter at the pin
vrefs vrefs 0 dc {vref} ac 1
rref vrefs vrefa 1k
viref vrefa vref 0

* enable: high for the DC and AC runs, a 20 ns edge at 2 us in the transient
venh enhs 0 dc {vdd} pwl(0 0 2u 0 2.02u {vdd})
renh enhs enh 1k

* blocks
xbias vdd 0 ibias enh vbn vbnc vbp idref bias
vidd vdd vddo 0
xota vddo 0 vref res pg vbn vbnc enh reg_ota

* pass array: 8 units on RES, the replica drain held near RES
xpa1 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa2 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa3 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa4 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa5 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa6 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa7 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xpa8 res pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
xrep rep pg vdd vdd sg13_hv_pmos w=8u l=10u ng=1 m=1
vrep repa 0 {vref}
rrep repa rep 1k

* strap and pin load, ammeter at the pin
vpin res resx 0
rs resx 0 {rstrap}
cl resx 0 {cload}

* RES forcing for the output swing check, open unless altered
vforce forcea 0 {vref}
rforce forcea res 1e12

* bias cell loads: the VBP gate of a unit PMOS, IDREF from a PMOS diode
xlbp lbp vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
vlbp lbp 0 1.4
xlid idref idref vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1

.option method=gear gmin=1e-15
.save v(res) v(pg) v(vref) v(xota.vr) i(vpin) i(viref) i(vidd)

.control
let vrefn = 1.4
option reltol=1e-5

* operating point at 30.1 kOhm
alter rs = 30.1k
op
let idd_ota_ua = i(vidd)*1e6
let pg_r30k1_v = v(pg)
echo "idd_ota_ua = $&idd_ota_ua"
echo "pg_r30k1_v = $&pg_r30k1_v"

* static error: 8 straps, nominal and 1 % either way, both VREF ends
set errmax = 0
foreach rn 30.1k 45.3k 69.8k 107k 174k 301k 549k 1210k
  foreach tol 0.99 1.0 1.01
    foreach vr 1.386 1.414
      let rv = $rn*$tol
      alter rs = $&rv
      alter vrefs dc = $vr
      op
      let e = abs(v(res) - $vr)
      if e > $errmax
        set errmax = "$&e"
      end
    end
  end
end
let err_abs_mv = $errmax*1000
echo "err_abs_mv = $&err_abs_mv"
alter vrefs dc = 1.4

* output swing: RES forced 0.2 V either side of VREF
alter rforce = 10
alter vforce dc = 1.6
op
let pg_hi_v = v(pg)
echo "pg_hi_v = $&pg_hi_v"
alter vforce dc = 1.2
op
let pg_lo_v = v(pg)
echo "pg_lo_v = $&pg_lo_v"
alter rforce = 1e12

* loop gain: the pair sees the same gm from RES and from VR, so T = H/(1 - H)
set rl = ( 30.1k 30.1k 1.21meg 1.21meg )
set cl = ( 1p 100p 1p 100p )
set tl = ( r30k1_c1p r30k1_c100p r1m21_c1p r1m21_c100p )
foreach i 1 2 3 4
  alter rs = $rl[$i]
  alter cl = $cl[$i]
  ac dec 50 10 100meg
  let h = v(res)/v(xota.vr)
  let lg = h/(1 - h)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac fu when lgdb=0 fall=1
  meas ac phu find lgph when lgdb=0 fall=1
  meas ac a0 find lgdb at=10
  meas ac f180 when lgph=-180 fall=1
  meas ac gmargin find lgdb at=f180
  let gm_db = -gmargin
  echo "reg_gm_db_$tl[$i] = $&gm_db"
  let pm = 180 + phu
  let fukhz = fu/1000
  echo "reg_pm_deg_$tl[$i] = $&pm"
  echo "reg_fu_khz_$tl[$i] = $&fukhz"
  echo "reg_a0_db_$tl[$i] = $&a0"
end

* start-up from ENH at 2 us, 100 pF
* reltol 1e-4 stalls the ENH edge here
option reltol=5e-4
alter cl = 100p
set tl = ( r30k1 r1m21 )
set rl = ( 30.1k 1.21meg )
foreach i 1 2
  alter rs = $rl[$i]
  tran 20n 120u 0 20n
  let err = v(res) - vrefn
  let ten = 2u
  let after = time gt ten
  let peak_mv = vecmax(err - 10*(1 - after))*1000
  let bad14 = abs(err) gt 0.014
  let settle_us = (vecmax(bad14*time) - ten)*1e6
  let ires = v(res)/$rl[$i]
  let bad3 = (abs(err) gt 0.003) or (abs(i(vpin) - ires) gt 0.02*abs(ires))
  let ready_us = (vecmax(bad3*time) - ten)*1e6
  meas tran iref_dis find i(viref) at=1.5u
  meas tran idd_dis find i(vidd) at=1.5u
  let iref_pa = iref_dis*1e12
  let idd_dis_na = idd_dis*1e9
  echo "peak_mv_$tl[$i] = $&peak_mv"
  echo "settle_us_$tl[$i] = $&settle_us"
  echo "ready_us_$tl[$i] = $&ready_us"
  echo "iref_dis_pa_$tl[$i] = $&iref_pa"
  echo "idd_ota_dis_na_$tl[$i] = $&idd_dis_na"
end
.endc
.end
