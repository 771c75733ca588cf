v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reg_ota: pin regulator amplifier with soft start} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=VREF}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=RES}
C {opin.sym} 0 -260 0 0 {name=p5 lab=PG}
C {ipin.sym} 0 -240 0 0 {name=p6 lab=VBN}
C {ipin.sym} 0 -220 0 0 {name=p7 lab=VBNC}
C {ipin.sym} 0 -200 0 0 {name=p8 lab=ENH}
T {pair 2/10: 20 um2 for 2.2 mV sigma, I/gm 0.19 V a side, tail node 0.3 V} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=NM}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=RES}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {mirror 4/20: 80 um2, its offset share 0.7 mV} 160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MP3 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -180 0 0 {name=l10 lab=NM}
C {lab_pin.sym} 220 -150 0 1 {name=l11 lab=NM}
C {lab_pin.sym} 220 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MP4 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=NM}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 420 -180 0 1 {name=l16 lab=VDD}
T {tail 3 x unit from VBN: 3 uA, no cascode room at VREF 1.386 V} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT1 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MT2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MT3 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
T {Cc 25 pF: slew 0.12 V/us at 3 uA} 960 -280 0 0 0.2 0.2 {}
T {Rz 200k rsil: LHP zero near the pass pole at 1.2 uA, TC follows 1/gm} 760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 -180 0 0 {name=RZ w=0.5u l=14571u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -210 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 840 -150 0 1 {name=l30 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 1000 -180 0 0 {name=CC model=cap_cmim w=129u l=129u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l31 lab=NZ}
C {lab_pin.sym} 1000 -150 0 1 {name=l32 lab=RES}
T {soft start: RSS stays on VREF and the switches sit at CSS, so enabling moves no switched charge through the VREF pin; while off RSS carries no current; switches 1/0.5, some kOhm against 668k} 800 -80 0 0 0.2 0.2 {}
T {RSS rppd 2570 sq, 668k into CSS 6 pF: tau 4.0 us at tt, 4.8 us at ss cold, 3.3 us at ff hot (rhigh spread it to 7.1 us)} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l33 lab=VS}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=ENH}
C {lab_pin.sym} 860 30 0 1 {name=l35 lab=VR}
C {lab_pin.sym} 860 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MSP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l37 lab=VS}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=ENHB}
C {lab_pin.sym} 1060 30 0 1 {name=l39 lab=VR}
C {lab_pin.sym} 1060 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSS w=0.5u l=1300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l41 lab=VREF}
C {lab_pin.sym} 1200 30 0 1 {name=l42 lab=VS}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CSS model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l43 lab=VR}
C {lab_pin.sym} 1360 30 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MSC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 lab=VR}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=ENHB}
C {lab_pin.sym} 1520 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l48 lab=VSS}
T {disable: PG to VDD, minimum inverter for ENHB} 800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=ENH}
C {lab_pin.sym} 860 230 0 1 {name=l51 lab=PG}
C {lab_pin.sym} 860 200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MIP l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=ENH}
C {lab_pin.sym} 1060 230 0 1 {name=l55 lab=ENHB}
C {lab_pin.sym} 1060 200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 200 0 0 {name=MIN l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l57 lab=ENHB}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=ENH}
C {lab_pin.sym} 1260 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l60 lab=VSS}
T {start-up follower 8/20, PG to RES: while PG crosses the pass threshold it carries the Miller current that the strap would, so RES stays above VSS; VGS below -0.5 V once RES is regulated} 1400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MST l=20u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l201 lab=PG}
C {lab_pin.sym} 1460 230 0 1 {name=l202 lab=RES}
C {lab_pin.sym} 1420 200 0 0 {name=l203 lab=VBN}
C {lab_pin.sym} 1460 200 0 1 {name=l204 lab=VSS}
T {estimated wire loads} 800 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 840 430 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 400 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l63 lab=NM}
C {lab_pin.sym} 940 430 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} 1040 430 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 400 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l67 lab=NZ}
C {lab_pin.sym} 1140 430 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 400 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=l69 lab=VR}
C {lab_pin.sym} 1240 430 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l71 lab=VS}
C {lab_pin.sym} 1340 430 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 370 0 1 {name=l73 lab=ENHB}
C {lab_pin.sym} 1440 430 0 1 {name=l74 lab=VSS}
