bias: bias voltages, IDREF and enable
.include corner.spice
.include ../../build/netlist/bias.spice
.option method=gear reltol=1e-4 gmin=1e-15 itl1=500 rshunt=1e12

* IBIAS through a bench PMOS mirror with real compliance; ENH rises at 1 us and falls at 30 us
vdd vdd 0 {vdd}
ibr pr 0 1u
xpr pr pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo ibn pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
vib ibn ibias 0
* the mirror nodes carry their wiring, which also keeps the time step sane at the ENH edge
cpr pr vdd 0.2p
cibn ibn 0 0.2p
venh enh_s 0 pwl(0 0 1u 0 1.02u {vdd} 30u {vdd} 30.02u 0)
renh enh_s enh 1k
xb vdd 0 ibias enh vbn vbnc vbp idref bias

* loads: a PMOS unit on VBP, a cascoded NMOS unit copy, IDREF into the DAC's diode level
xl1 lp vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
vlp lp 0 1.4
xl2 l2 vbnc n2 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xl3 n2 vbn 0 0 sg13_hv_nmos w=4u l=20u ng=1 m=1
vl2 vdd l2 0
vid idref 0 2.0

.control
tran 0.1u 40u
meas tran vbn_on find v(vbn) at=25u
meas tran vbnc_on find v(vbnc) at=25u
meas tran vbp_on find v(vbp) at=25u
meas tran idref_ua find i(vid) at=25u
meas tran ivbp_ua find i(vlp) at=25u
meas tran ivbn_ua find i(vl2) at=25u
meas tran t_on when v(vbnc)=1.0 rise=1
meas tran idd_on find i(vdd) at=25u
meas tran idd_off find i(vdd) at=39u
meas tran vbn_off find v(vbn) at=39u
meas tran vbp_off find v(vbp) at=39u
.endc
.end
