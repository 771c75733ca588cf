v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: cascoded mirrors from IBIAS, enable by ENH} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -300 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=ENH}
C {opin.sym} 0 -260 0 0 {name=p5 lab=VBN}
C {opin.sym} 0 -240 0 0 {name=p6 lab=VBNC}
C {opin.sym} 0 -220 0 0 {name=p7 lab=VBP}
C {iopin.sym} 0 -200 0 0 {name=p8 lab=IDREF}
T {IBIAS switch, wide so that its drop stays small} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ENH}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {input cascode, short: only its VGS matters} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNC0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=NB0}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {unit mirror device 4/20: 80 um2 for 0.5 % matching at 1 uA} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN0 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=NB0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {VBP branch: unit copy, no cascode, so VBP never waits on VBNC} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN1 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {PMOS unit 4/20, diode gives VBP} 360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP1 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
T {VBNC: PMOS unit copy into a 1/20 diode, VGS + about 0.3 V} 560 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP2 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VBNC}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MNC2 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=VBNC}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=VSS}
T {IDREF: cascoded unit copy, 1 uA for the DAC} 760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNC3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=IDREF}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=NB3}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN3 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=NB3}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
T {enable: ENHB, then NMOS gates to VSS and VBP to VDD} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MPI l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l42 lab=ENH}
C {lab_pin.sym} 220 530 0 1 {name=l43 lab=ENHB}
C {lab_pin.sym} 220 500 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNI l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=ENHB}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=ENH}
C {lab_pin.sym} 220 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MPD1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=ENHB}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MPD2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=VBNC}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=ENHB}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MPU1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=ENH}
C {lab_pin.sym} 820 530 0 1 {name=l59 lab=VBP}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=VDD}
T {estimated wire loads} 960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 1000 530 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l63 lab=VBNC}
C {lab_pin.sym} 1100 530 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l65 lab=VBP}
C {lab_pin.sym} 1200 530 0 1 {name=l66 lab=VDD}
