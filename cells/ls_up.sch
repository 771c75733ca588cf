v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls_up} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDDL}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=A}
C {opin.sym} 0 -320 0 0 {name=p5 lab=Y}
C {opin.sym} 0 -300 0 0 {name=p6 lab=YB}
T {input complement on VDDL} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=AB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {pull-downs 8/0.5 beat the latch at VDDL 1.08 V, ss cold} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNA l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNB l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=X}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=VSS}
T {weak cross-coupled loads, W/L 1/8} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPX l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPXB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=X}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VDD}
T {VDDL detector: DET rides up with VDD at power-up and latches high until VDDL turns MND on} 0 380 0 0 0.25 0.25 {}
T {strong: flips the latch at VDDL 1.08 V} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MND l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=DET}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=VDDL}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
T {weak keeper, off once DET is low} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MPD l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=DETB}
C {lab_pin.sym} 20 480 0 1 {name=l31 lab=DET}
C {lab_pin.sym} 20 450 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=MPI l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 450 0 0 {name=l34 lab=DET}
C {lab_pin.sym} 420 480 0 1 {name=l35 lab=DETB}
C {lab_pin.sym} 420 450 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNI l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=DETB}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=DET}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=VSS}
T {couples DET to VDD at power-up} 820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CPU model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 800 530 0 1 {name=l42 lab=DET}
T {forces Y low, YB high without VDDL} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=DET}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l46 lab=VSS}
T {output buffers: YB then Y} 0 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 850 0 0 {name=MPO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 850 0 0 {name=l48 lab=X}
C {lab_pin.sym} 20 880 0 1 {name=l49 lab=YB}
C {lab_pin.sym} 20 850 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1050 0 0 {name=MNO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l51 lab=YB}
C {lab_pin.sym} -20 1050 0 0 {name=l52 lab=X}
C {lab_pin.sym} 20 1080 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 1050 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 850 0 0 {name=MPO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 380 850 0 0 {name=l56 lab=YB}
C {lab_pin.sym} 420 880 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 420 850 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1050 0 0 {name=MNO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 380 1050 0 0 {name=l60 lab=YB}
C {lab_pin.sym} 420 1080 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 420 1050 0 1 {name=l62 lab=VSS}
T {estimated wire loads} 800 780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l63 lab=X}
C {lab_pin.sym} 800 930 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l65 lab=XB}
C {lab_pin.sym} 900 930 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l67 lab=Y}
C {lab_pin.sym} 1000 930 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 900 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l69 lab=YB}
C {lab_pin.sym} 1100 930 0 1 {name=l70 lab=VSS}
