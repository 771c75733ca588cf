v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {idac: 8-bit binary-weighted PMOS current DAC, LSB IDREF/64} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=IDREF}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=BN7}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=BN6}
C {ipin.sym} 0 -280 0 0 {name=p6 lab=BN5}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=BN4}
C {ipin.sym} 0 -240 0 0 {name=p8 lab=BN3}
C {ipin.sym} 0 -220 0 0 {name=p9 lab=BN2}
C {ipin.sym} 0 -200 0 0 {name=p10 lab=BN1}
C {ipin.sym} 0 -180 0 0 {name=p11 lab=BN0}
C {opin.sym} 0 -160 0 0 {name=p12 lab=IDAC}
T {reference diode, 64 units of 0.5/10, IDREF/64 a unit} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MR l=10u w=0.5u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=VG}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=VDD}
T {dummy switch, always on, copies a bit switch drop} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MSR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l27 lab=VG}
C {lab_pin.sym} 180 150 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 220 150 0 1 {name=l30 lab=VDD}
T {cascode diode, 64 units, biases every bit cascode} 160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MCR l=2u w=0.5u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=NR}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=IDREF}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=IDREF}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=VDD}
T {2^b units of 0.5/10, 5 um2 for 1 % at code 7, light gate line for 1 us settling} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MU7 l=10u w=0.5u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l40 lab=VG}
C {lab_pin.sym} 520 30 0 1 {name=l41 lab=ND7}
C {lab_pin.sym} 520 0 0 1 {name=l42 lab=VDD}
T {one 0.5/0.5 switch a bit, about 30 mV drop at 2 uA} 460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=MS7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l45 lab=ND7}
C {lab_pin.sym} 480 150 0 0 {name=l46 lab=BN7}
C {lab_pin.sym} 520 180 0 1 {name=l47 lab=NS7}
C {lab_pin.sym} 520 150 0 1 {name=l48 lab=VDD}
T {cascode, 2^b units of 0.5/2, same density as MCR} 460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MC7 l=2u w=0.5u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l51 lab=NS7}
C {lab_pin.sym} 480 300 0 0 {name=l52 lab=IDREF}
C {lab_pin.sym} 520 330 0 1 {name=l53 lab=IDAC}
C {lab_pin.sym} 520 300 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MU6 l=10u w=0.5u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l57 lab=VG}
C {lab_pin.sym} 780 30 0 1 {name=l58 lab=ND6}
C {lab_pin.sym} 780 0 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 150 0 0 {name=MS6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 1 {name=l61 lab=ND6}
C {lab_pin.sym} 740 150 0 0 {name=l62 lab=BN6}
C {lab_pin.sym} 780 180 0 1 {name=l63 lab=NS6}
C {lab_pin.sym} 780 150 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 300 0 0 {name=MC6 l=2u w=0.5u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 270 0 1 {name=l66 lab=NS6}
C {lab_pin.sym} 740 300 0 0 {name=l67 lab=IDREF}
C {lab_pin.sym} 780 330 0 1 {name=l68 lab=IDAC}
C {lab_pin.sym} 780 300 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=MU5 l=10u w=0.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1000 0 0 0 {name=l72 lab=VG}
C {lab_pin.sym} 1040 30 0 1 {name=l73 lab=ND5}
C {lab_pin.sym} 1040 0 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 150 0 0 {name=MS5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l76 lab=ND5}
C {lab_pin.sym} 1000 150 0 0 {name=l77 lab=BN5}
C {lab_pin.sym} 1040 180 0 1 {name=l78 lab=NS5}
C {lab_pin.sym} 1040 150 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 300 0 0 {name=MC5 l=2u w=0.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 270 0 1 {name=l81 lab=NS5}
C {lab_pin.sym} 1000 300 0 0 {name=l82 lab=IDREF}
C {lab_pin.sym} 1040 330 0 1 {name=l83 lab=IDAC}
C {lab_pin.sym} 1040 300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MU4 l=10u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l87 lab=VG}
C {lab_pin.sym} 1300 30 0 1 {name=l88 lab=ND4}
C {lab_pin.sym} 1300 0 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 150 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 120 0 1 {name=l91 lab=ND4}
C {lab_pin.sym} 1260 150 0 0 {name=l92 lab=BN4}
C {lab_pin.sym} 1300 180 0 1 {name=l93 lab=NS4}
C {lab_pin.sym} 1300 150 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MC4 l=2u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l96 lab=NS4}
C {lab_pin.sym} 1260 300 0 0 {name=l97 lab=IDREF}
C {lab_pin.sym} 1300 330 0 1 {name=l98 lab=IDAC}
C {lab_pin.sym} 1300 300 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 0 0 0 {name=MU3 l=10u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 1560 30 0 1 {name=l103 lab=ND3}
C {lab_pin.sym} 1560 0 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 150 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 120 0 1 {name=l106 lab=ND3}
C {lab_pin.sym} 1520 150 0 0 {name=l107 lab=BN3}
C {lab_pin.sym} 1560 180 0 1 {name=l108 lab=NS3}
C {lab_pin.sym} 1560 150 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 300 0 0 {name=MC3 l=2u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 270 0 1 {name=l111 lab=NS3}
C {lab_pin.sym} 1520 300 0 0 {name=l112 lab=IDREF}
C {lab_pin.sym} 1560 330 0 1 {name=l113 lab=IDAC}
C {lab_pin.sym} 1560 300 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MU2 l=10u w=0.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l117 lab=VG}
C {lab_pin.sym} 1820 30 0 1 {name=l118 lab=ND2}
C {lab_pin.sym} 1820 0 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 150 0 0 {name=MS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l121 lab=ND2}
C {lab_pin.sym} 1780 150 0 0 {name=l122 lab=BN2}
C {lab_pin.sym} 1820 180 0 1 {name=l123 lab=NS2}
C {lab_pin.sym} 1820 150 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MC2 l=2u w=0.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l126 lab=NS2}
C {lab_pin.sym} 1780 300 0 0 {name=l127 lab=IDREF}
C {lab_pin.sym} 1820 330 0 1 {name=l128 lab=IDAC}
C {lab_pin.sym} 1820 300 0 1 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 0 0 0 {name=MU1 l=10u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2040 0 0 0 {name=l132 lab=VG}
C {lab_pin.sym} 2080 30 0 1 {name=l133 lab=ND1}
C {lab_pin.sym} 2080 0 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 150 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 120 0 1 {name=l136 lab=ND1}
C {lab_pin.sym} 2040 150 0 0 {name=l137 lab=BN1}
C {lab_pin.sym} 2080 180 0 1 {name=l138 lab=NS1}
C {lab_pin.sym} 2080 150 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 300 0 0 {name=MC1 l=2u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 270 0 1 {name=l141 lab=NS1}
C {lab_pin.sym} 2040 300 0 0 {name=l142 lab=IDREF}
C {lab_pin.sym} 2080 330 0 1 {name=l143 lab=IDAC}
C {lab_pin.sym} 2080 300 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 0 0 0 {name=MU0 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 2300 0 0 0 {name=l147 lab=VG}
C {lab_pin.sym} 2340 30 0 1 {name=l148 lab=ND0}
C {lab_pin.sym} 2340 0 0 1 {name=l149 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 150 0 0 {name=MS0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 120 0 1 {name=l151 lab=ND0}
C {lab_pin.sym} 2300 150 0 0 {name=l152 lab=BN0}
C {lab_pin.sym} 2340 180 0 1 {name=l153 lab=NS0}
C {lab_pin.sym} 2340 150 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 300 0 0 {name=MC0 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 270 0 1 {name=l156 lab=NS0}
C {lab_pin.sym} 2300 300 0 0 {name=l157 lab=IDREF}
C {lab_pin.sym} 2340 330 0 1 {name=l158 lab=IDAC}
C {lab_pin.sym} 2340 300 0 1 {name=l159 lab=VDD}
T {estimated wire loads, gate lines over the VDD well} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CWG model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l162 lab=VG}
C {lab_pin.sym} 200 530 0 1 {name=l163 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 320 500 0 0 {name=CWC model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l165 lab=IDREF}
C {lab_pin.sym} 320 530 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 440 500 0 0 {name=CWO model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=l168 lab=IDAC}
C {lab_pin.sym} 440 530 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 500 0 0 {name=CWD7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 560 470 0 1 {name=l171 lab=ND7}
C {lab_pin.sym} 560 530 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 680 500 0 0 {name=CWD6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l174 lab=ND6}
C {lab_pin.sym} 680 530 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CWD5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l177 lab=ND5}
C {lab_pin.sym} 800 530 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 920 500 0 0 {name=CWD4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l180 lab=ND4}
C {lab_pin.sym} 920 530 0 1 {name=l181 lab=VDD}
