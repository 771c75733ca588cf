core: replica ratio of the sense core alone, RES held at VREF, pass current swept by PG
.param vref=1.4
.param vdd=3.3 vddl=1.2
.csparam vdd_c = {vdd}

* supply and enable through their source resistance
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
venh enh_s 0 {vdd}
renh enh_s enh 1k

* VBP from a PMOS unit carrying 1 uA, as the bias cell makes it
ivbp vbp 0 1u
xvbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1

* RES held at VREF through 10 ohm, the pass current read in the source; PG through 1 kOhm
vres res_s 0 {vref}
rres res res_s 10
vpg pg_s 0 {vdd}
rpg pg_s pg 1k

xcore vdd 0 pg res isr vbp enh sense_core

* ISR through an ammeter into a copy of the divider's input, VBNC from a 1 uA diode
vamm isr isr_d 0
xci1 isr_d vbnc ni 0 sg13_hv_nmos w=12u l=2u ng=1 m=1
xci2 isr_d vbnc ni 0 sg13_hv_nmos w=12u l=2u ng=1 m=1
xmi1 ni isr_d 0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1
xmi2 ni isr_d 0 0 sg13_hv_nmos w=12u l=12u ng=1 m=1
ivbnc vdd vbnc 1u
xvbnc vbnc vbnc 0 0 sg13_hv_nmos w=1u l=20u ng=1 m=1

* the cascode's well at X to the substrate, drawn 7.06 x 8.58 um: the kit's n-well junction capacitance
.include $ROOT/benches/well.spice
dwellarea 0 xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xcore.x well_edge area=1e-10 pj=14.4

.nodeset v(xcore.x)={vref} v(xcore.gc)=0.5

.control
* sweep from high pass current to low, so X is defined at the start
let pg_top = vdd_c - 0.2
dc vpg 0.6 $&pg_top 0.005
let ipass = i(vres)
let iisr = i(vamm)

* worst ratio error over 1.1 to 48 uA; no figure unless the sweep spans the whole range
let inside = (ipass ge 1.1e-6) * (ipass le 48e-6)
let safe = ipass * inside + (1 - inside)
let err = abs(8 * iisr / safe - 1) * inside
let low = vecmin(ipass)
let high = vecmax(ipass)
echo "pass current from $&low to $&high A"
if low le 1.1e-6
  if high ge 48e-6
    let ratio_err_pct = vecmax(err) * 100
    echo "ratio_err_pct = $&ratio_err_pct"
  end
end
.endc
.end
