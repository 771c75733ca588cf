v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense_core: pass array, replica and sense loop} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=PG}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=RES}
C {opin.sym} 0 -260 0 0 {name=p5 lab=ISR}
C {ipin.sym} 0 -240 0 0 {name=p6 lab=VBP}
C {ipin.sym} 0 -220 0 0 {name=p7 lab=ENH}
T {pass device: 8 fixed units 8/10 in parallel, the outer ring of the 3 x 3} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPA1 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=RES}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPA2 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=RES}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPA3 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=RES}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPA4 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=RES}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPA5 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l18 lab=RES}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPA6 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l22 lab=RES}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPA7 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l26 lab=RES}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPA8 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l30 lab=RES}
C {lab_pin.sym} 1580 0 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=VDD}
T {replica: the centre unit, identical to the pass units} 1760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MREP l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l34 lab=X}
C {lab_pin.sym} 1780 0 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=VDD}
T {tail: one VBP unit, 1 uA sets a 2 MHz loop} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MT1 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=VDD}
T {pair 8/2: offset moves the ratio 1.5 ppm/mV, own well at TAIL for headroom} 360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MI1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 420 230 0 1 {name=l42 lab=NM}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=RES}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MI2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=GC}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=XG}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=TAIL}
T {loop-gain probe break, carries no DC current} 960 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 200 0 0 {name=RPR w=0.5u l=1u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l49 lab=X}
C {lab_pin.sym} 1000 230 0 1 {name=l50 lab=XG}
T {mirror load 2/4: output reaches 0.2 V} 160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l51 lab=NM}
C {lab_pin.sym} 220 430 0 1 {name=l52 lab=NS}
C {lab_pin.sym} 180 400 0 0 {name=l53 lab=NM}
C {lab_pin.sym} 220 400 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l55 lab=GC}
C {lab_pin.sym} 420 430 0 1 {name=l56 lab=NS}
C {lab_pin.sym} 380 400 0 0 {name=l57 lab=NM}
C {lab_pin.sym} 420 400 0 1 {name=l58 lab=VSS}
T {enable: opens the OTA path to VSS} 560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l59 lab=NS}
C {lab_pin.sym} 620 430 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l61 lab=ENH}
C {lab_pin.sym} 620 400 0 1 {name=l62 lab=VSS}
T {disabled: GC held at VSS, so its release lifts X instead of kicking it below VSS} 960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MPD l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l63 lab=GC}
C {lab_pin.sym} 1020 430 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 1020 400 0 1 {name=l66 lab=VSS}
T {minimum inverter for ENB} 1100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 400 0 0 {name=MEP l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1160 430 0 1 {name=l84 lab=ENB}
C {lab_pin.sym} 1120 400 0 0 {name=l85 lab=ENH}
C {lab_pin.sym} 1160 400 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 400 0 0 {name=MEN l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l87 lab=ENB}
C {lab_pin.sym} 1260 430 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l89 lab=ENH}
C {lab_pin.sym} 1260 400 0 1 {name=l90 lab=VSS}
T {cascode 20/1 in its own well at X: saturated at VSD 0.2 V, gate above 0.5 V} 1360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MCAS l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l67 lab=X}
C {lab_pin.sym} 1420 430 0 1 {name=l68 lab=ISR}
C {lab_pin.sym} 1380 400 0 0 {name=l69 lab=GC}
C {lab_pin.sym} 1420 400 0 1 {name=l70 lab=X}
T {600 fF: dominant pole, 73 deg at 0.14 uA a unit} 1760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l71 lab=GC}
C {lab_pin.sym} 1800 430 0 1 {name=l72 lab=VSS}
