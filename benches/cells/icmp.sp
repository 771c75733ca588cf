icmp: trip offset and decision time at the lowest and highest thresholds
.include corner.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/icmp.spice
.param idac=109.375n delta=11n
.option method=gear reltol=1e-4 gmin=1e-15 itl1=500 rshunt=1e12

* bias from the bias cell, IBIAS through a bench PMOS mirror
vdd vdd 0 {vdd}
ibr pr 0 1u
xpr pr pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo ibias pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
venh enh_s 0 {vdd}
renh enh_s enh 1k
xb vdd 0 ibias enh vbn vbnc vbp idref bias
vid idref 0 1.5

* IDAC sourced as the DAC would, with its output capacitance
iidac vdd idac {idac}
cidac idac 0 0.3p
* ISNS sunk as the divider would: first delta above IDAC, then delta below at 20 us
isns isns 0 pwl(0 {idac+delta} 20u {idac+delta} 20.01u {idac-delta})
cisns isns 0 0.3p
xdut vdd 0 idac isns vbn vbp enh cmpo icmp
* load: ls_dn's thick-oxide input
xload cmpl cmpo vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
cload cmpo 0 5f

.control
tran 10n 30u
meas tran cmpo_high find v(cmpo) at=19.9u
meas tran t_fall when v(cmpo)=1.65 fall=1
let decide_us = (t_fall - 20.01e-6) * 1e6
echo "decide_us = $&decide_us"
alterparam idac = 2.375u
alterparam delta = 240n
reset
tran 10n 30u
meas tran t_fall_hi when v(cmpo)=1.65 fall=1
let decide_hi_us = (t_fall_hi - 20.01e-6) * 1e6
echo "decide_hi_us = $&decide_hi_us"
.endc
.end
