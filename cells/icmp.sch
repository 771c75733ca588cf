v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {icmp} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=IDAC}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=ISNS}
C {ipin.sym} 0 -320 0 0 {name=p5 lab=VBN}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=VBP}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=ENH}
C {opin.sym} 0 -260 0 0 {name=p8 lab=CMPO}
T {opposed mirrors: IDAC sinks at CMP, ISNS sources at CMP} 0 -140 0 0 0.25 0.25 {}
T {4/20: 80 um2 for 2.2 % sigma at 109 nA, light for a 3 us decision} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MND l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IDAC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IDAC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNC l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=CMP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IDAC}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {4/20: 1.4 % sigma at 109 nA} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPD l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ISNS}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=ISNS}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPC l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=ISNS}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=CMP}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VDD}
T {current-limited inverter, 1 uA units from VBP and VBN} 800 -140 0 0 0.25 0.25 {}
T {limits the crowbar to 1 uA} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPL l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=NP}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {small gate: CMP node stays light} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPI l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=NP}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=CMP}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=CMPB}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=CMPB}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=CMP}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=NN}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNL l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l29 lab=NN}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=VSS}
T {swing limit: CMP clamped to VM, the threshold of a replica of the limited inverter} 1600 -140 0 0 0.25 0.25 {}
T {replica of MPL..MNL, input tied to output} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPLR l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=NPR}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MPIR l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=NPR}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=VM}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=VM}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MNIR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=VM}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=VM}
C {lab_pin.sym} 1620 430 0 1 {name=l43 lab=NNR}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNLR l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l45 lab=NNR}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1620 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l48 lab=VSS}
T {anti-parallel diodes: CMP swings about 0.5 V each side of VM} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MCN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l49 lab=CMP}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=CMP}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=VM}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MCP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l53 lab=VM}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=CMP}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=CMP}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=VDD}
T {restoring inverter: CMPO high when ISNS > IDAC} 1200 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPO l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=CMPB}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=CMPO}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l61 lab=CMPO}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=CMPB}
C {lab_pin.sym} 1220 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l64 lab=VSS}
T {ENH low: CMP and CMPB clamped to VSS, nothing floats into ls_dn} 0 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MPE l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 650 0 0 {name=l66 lab=ENH}
C {lab_pin.sym} 20 680 0 1 {name=l67 lab=ENHB}
C {lab_pin.sym} 20 650 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=MNE l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l69 lab=ENHB}
C {lab_pin.sym} -20 850 0 0 {name=l70 lab=ENH}
C {lab_pin.sym} 20 880 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=VSS}
T {small clamps, little load on CMP} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 650 0 0 {name=MNK1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l73 lab=CMP}
C {lab_pin.sym} 380 650 0 0 {name=l74 lab=ENHB}
C {lab_pin.sym} 420 680 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 650 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 850 0 0 {name=MNK2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l77 lab=CMPB}
C {lab_pin.sym} 380 850 0 0 {name=l78 lab=ENHB}
C {lab_pin.sym} 420 880 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 850 0 1 {name=l80 lab=VSS}
T {estimated wire loads} 1200 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 620 0 1 {name=l81 lab=IDAC}
C {lab_pin.sym} 1200 680 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 650 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 620 0 1 {name=l83 lab=ISNS}
C {lab_pin.sym} 1300 680 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 650 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 620 0 1 {name=l85 lab=CMP}
C {lab_pin.sym} 1400 680 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 650 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 620 0 1 {name=l87 lab=CMPB}
C {lab_pin.sym} 1500 680 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 650 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l89 lab=CMPO}
C {lab_pin.sym} 1600 680 0 1 {name=l90 lab=VSS}
