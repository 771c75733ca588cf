* bench fixture: supplies, reference and bias current with real output impedance

* supplies through their board resistance
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddl vddl_s 0 {vddl}
rvddl vddl_s vddl 1

* reference buffer output resistance; VREF draws no DC current
vref vref_s 0 {vref}
rvref vref_s vref 1k

* IBIAS: a self-cascoded PMOS mirror of ibias (1 uA unless a run sets it), so the pin has real compliance and 0.1 % accuracy;
* it has its own supply, so VDD's current is the IP's alone
vbsup bsup 0 {vdd}
.param ibias=1u
ibr pr 0 {ibias}
xpr1 prc pr bsup bsup sg13_hv_pmos w=4u l=20u ng=1 m=1
xpr2 pr pr prc bsup sg13_hv_pmos w=1u l=20u ng=1 m=1
xpo1 poc pr bsup bsup sg13_hv_pmos w=4u l=20u ng=1 m=1
xpo2 ibias pr poc bsup sg13_hv_pmos w=1u l=20u ng=1 m=1
