v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_dn} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VDDL}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=A}
C {opin.sym} 0 -320 0 0 {name=p5 lab=Y}
T {thick-oxide input on VDDL: A may reach VDD} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=N1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {core inverter restores the sense, sees VDDL only} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=VSS}
