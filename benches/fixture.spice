* bench fixture: supplies, reference and bias current with real output impedance

* supplies through their board resistance
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddl vddl_s 0 {vddl}
rvddl vddl_s vddl 1

* reference buffer output resistance; VREF draws no DC current
vref vref_s 0 {vref}
rvref vref_s vref 1k

* IBIAS: a cascoded PMOS mirror, so the pin has real compliance and 0.1 % accuracy
ibr pr 0 1u
xpr1 prc pr vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpr2 pr pr prc vdd sg13_hv_pmos w=1u l=20u ng=1 m=1
xpo1 poc prc vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo2 ibias pr poc vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
