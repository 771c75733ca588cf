sense_core cell bench
* set the corner here: MOS section, temperature and supply together
.include corner.spice
.param vref=1.4 cload=1p
.csparam vref={vref}
.option method=gear reltol=1e-4
.include ../../build/netlist/bias.spice
.include ../../build/netlist/sense_core.spice

* drive the supply and enable through source resistance, 50 ns edges
vdd vdds 0 {vdd}
rdd vdds vdd 1
vddc vdd vddc 0
venh enhs 0 dc {vdd} pwl(0 0 2u 0 2.05u {vdd} 30u {vdd} 30.05u 0)
renh enhs enh 1k

* feed the bias cell 1 uA from a bench PMOS mirror
ibr pr 0 1u
xpr pr pr vdds vdds sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo ibias pr vdds vdds sg13_hv_pmos w=4u l=20u ng=1 m=1
xb vdd 0 ibias enh vbn vbnc vbp idref bias
vid idref 0 2.0

* return VSS through an ammeter, so it reads the OTA current alone
xsc vddc vssc pg res isr vbp enh sense_core
vssc vssc 0 0

* set PG below VDD through the regulator's output resistance
vpg vdds pgs dc 0.8
rpg pgs pg 100k

* hold RES at VREF through a small resistor, with the strap capacitance
vres resb 0 {vref}
rres res resb 100
cres res 0 {cload}

* sink ISR at the divider's input voltage, with its 0.5 pF of mirror gates
visr isrb 0 1.0
risr isr isrb 1k
cisr isr 0 0.5p

* probe the sense loop (Tian) across RPR, from X to the gate of MI2; the
* probe reaches the cell's nets by their flattened names
vprb xsc.xg xsc.x dc 0 ac 0
iprb 0 xsc.x dc 0 ac 0
.nodeset v(xsc.x)={vref} v(xsc.gc)=0.8

.control
* keep the worst cases in the const plot, which every analysis sees
let worst = 0
let gmin = 10
let pm_low = 180
let pm_high = 180
let vsr = vref - 0.2
set vsr = "$&vsr"
set levels = ( 0.6 1.0 $vsr )
set tags = ( low mid high )

* sweep the pin current downwards at each ISR level; an upward sweep starts
* with no replica current, where X is undefined, and carries that solution on
foreach i 1 2 3
  set level = $levels[$i]
  set tag = $tags[$i]
  alter visr dc = $level
  dc vpg 1.8 0.3 -0.002
  let ipin = i(vres)
  let isr = i(visr)
  let err = 100*(8*isr/ipin - 1)
  let inside = (ipin ge 1.1u) & (ipin le 48u)
  let eabs = vecmax(abs(err)*inside)
  let gcm = vecmin(v(xsc.gc)*inside + 10*(1 - inside))
  let kcl = vecmax(abs(i(vddc) - ipin - isr - i(vssc))*inside)*1e12
  echo "isr_v_$tag = $level"
  echo "err_pct_isr_$tag = $&eabs"
  echo "gate_min_v_isr_$tag = $&gcm"
  echo "kcl_residual_pa_isr_$tag = $&kcl"
  if eabs > const.worst
    let const.worst = eabs
  end
  if gcm < const.gmin
    let const.gmin = gcm
  end
  if $i = 2
    meas dc err_1p1 find err when ipin=1.1u
    meas dc err_2 find err when ipin=2u
    meas dc err_5 find err when ipin=5u
    meas dc err_10 find err when ipin=10u
    meas dc err_20 find err when ipin=20u
    meas dc err_35 find err when ipin=35u
    meas dc err_48 find err when ipin=48u
    meas dc vsg_1p1 when ipin=1.1u
    meas dc vsg_48 when ipin=48u
    let iota = i(vddc) - ipin - isr
    meas dc iota_vdd find iota when ipin=10u
    meas dc iota_vss find i(vssc) when ipin=10u
    let dvx = 1000*(v(xsc.x) - v(res))
    meas dc dvx_mv_1p1 find dvx when ipin=1.1u
    meas dc dvx_mv_48 find dvx when ipin=48u
    set vsg_lo = "$&vsg_1p1"
    set vsg_hi = "$&vsg_48"
  end
end
let w = const.worst
let g = const.gmin
echo "err_pct = $&w"
echo "gate_min_v = $&g"
alter visr dc = 1.0

* break the loop at both ends of the range (low 1.1 uA, high 48 uA), with 1 pF
* and 100 pF on RES
set vsgs = ( $vsg_lo $vsg_lo $vsg_hi $vsg_hi )
set loads = ( 1p 100p 1p 100p )
set cases = ( low_1pf low_100pf high_1pf high_100pf )
foreach i 1 2 3 4
  set case = $cases[$i]
  alter vpg dc = $vsgs[$i]
  alter cres capacitance = $loads[$i]
  alter vprb acmag = 1
  alter iprb acmag = 0
  ac dec 20 10 10g
  set vplot = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 20 10 10g
  let tv = -{$vplot}.v(xsc.x)/{$vplot}.v(xsc.xg)
  let ti = -(1 + i(vprb))/i(vprb)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let a0db = db(tmag[0])
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  meas ac f180 when tph=-180
  meas ac t180 find tmag at=f180
  let pm = 180 + phu
  let gm = -db(t180)
  echo "sns_a0_db_$case = $&a0db"
  echo "sns_fu_hz_$case = $&fu"
  echo "sns_pm_deg_$case = $&pm"
  echo "sns_gm_db_$case = $&gm"
  if $i < 3
    if pm < const.pm_low
      let const.pm_low = pm
    end
  else
    if pm < const.pm_high
      let const.pm_high = pm
    end
  end
end
let p = const.pm_low
echo "sns_pm_deg_low = $&p"
let q = const.pm_high
echo "sns_pm_deg_high = $&q"
if q < p
  let p = q
end
echo "sns_pm_deg = $&p"

* enable at 2 us and disable at 30 us, at the low end of the range
alter vpg dc = $vsg_lo
alter cres capacitance = 100p
tran 10n 40u
let ratio = 8*i(visr)/i(vres)
meas tran ratio_on find ratio at=29u
let outside = (abs(ratio - 1) gt 0.01) | (time gt 29u)
meas tran t_sns_on when outside=0.5 fall=last
let t_on_us = (t_sns_on - 2.05e-6)*1e6
echo "sense_on_us = $&t_on_us"
meas tran iota_off find i(vssc) at=39u
meas tran isr_off find i(visr) at=39u
meas tran gate_off_v find v(xsc.gc) at=39u
.endc
.end
