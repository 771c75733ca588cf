v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense_div} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=ISR}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=ISNS}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=VBNC}
T {input side: two units, low-voltage cascode diode} 0 -120 0 0 0.25 0.25 {}
T {cascode 12/2: small VGS, keeps NI at VBNC - VGS} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCI1 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ISR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MCI2 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ISR}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=NI}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {unit 12/12: 144 um2 for matching at 70 nA, VGS below 1.17 V at 3 uA} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MI1 l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=NI}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ISR}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MI2 l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=NI}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=ISR}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {output side: one unit, ISNS = ISR / 2} 800 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MCO l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=ISNS}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBNC}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=NO}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MO l=12u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=NO}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=ISR}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VSS}
T {estimated wire loads} 1200 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=ISR}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l27 lab=NI}
C {lab_pin.sym} 1300 30 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l29 lab=NO}
C {lab_pin.sym} 1400 30 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l31 lab=ISNS}
C {lab_pin.sym} 1500 30 0 1 {name=l32 lab=VSS}
