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
T {pair 4/20: 80 um2 for 1.1 mV sigma, so a part at three sigma of offset keeps room under the RES window for the start-up's approach; I/gm 0.21 V a side at tt (1.65 uA, 7.7 uS)} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=NM}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=RES}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {mirror 4/12: 0.15 V into saturation at ff hot with 1.21M, where PG sits 0.6 V below VDD; its offset share 0.9 mV} 160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MP3 l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -180 0 0 {name=l10 lab=NM}
C {lab_pin.sym} 220 -150 0 1 {name=l11 lab=NM}
C {lab_pin.sym} 220 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MP4 l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=NM}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 420 -180 0 1 {name=l16 lab=VDD}
T {tail 3.3 uA, 6.6 times its own diode MB4: at W/L 66 it runs near weak inversion, so its VDSAT stays well below the 0.27 V of a VBN copy at ss cold} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT1 l=1u w=66u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=VBT}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
T {Cc 25 pF: slew 0.13 V/us at 3.3 uA} 960 -280 0 0 0.2 0.2 {}
T {Rz 220k rsil in ten segments as drawn, so benches see its distributed capacitance: LHP zero near the pass pole at 1.2 uA, TC follows 1/gm} 760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 240 -560 0 0 {name=RZ1 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -590 0 1 {name=l601 lab=PG}
C {lab_pin.sym} 240 -530 0 1 {name=l602 lab=Z1}
C {sg13g2_pr/rsil.sym} 310 -560 0 0 {name=RZ2 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 310 -590 0 1 {name=l603 lab=Z1}
C {lab_pin.sym} 310 -530 0 1 {name=l604 lab=Z2}
C {sg13g2_pr/rsil.sym} 380 -560 0 0 {name=RZ3 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -590 0 1 {name=l605 lab=Z2}
C {lab_pin.sym} 380 -530 0 1 {name=l606 lab=Z3}
C {sg13g2_pr/rsil.sym} 450 -560 0 0 {name=RZ4 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -590 0 1 {name=l607 lab=Z3}
C {lab_pin.sym} 450 -530 0 1 {name=l608 lab=Z4}
C {sg13g2_pr/rsil.sym} 520 -560 0 0 {name=RZ5 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -590 0 1 {name=l609 lab=Z4}
C {lab_pin.sym} 520 -530 0 1 {name=l610 lab=Z5}
C {sg13g2_pr/rsil.sym} 590 -560 0 0 {name=RZ6 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 590 -590 0 1 {name=l611 lab=Z5}
C {lab_pin.sym} 590 -530 0 1 {name=l612 lab=Z6}
C {sg13g2_pr/rsil.sym} 660 -560 0 0 {name=RZ7 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -590 0 1 {name=l613 lab=Z6}
C {lab_pin.sym} 660 -530 0 1 {name=l614 lab=Z7}
C {sg13g2_pr/rsil.sym} 730 -560 0 0 {name=RZ8 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 730 -590 0 1 {name=l615 lab=Z7}
C {lab_pin.sym} 730 -530 0 1 {name=l616 lab=Z8}
C {sg13g2_pr/rsil.sym} 800 -560 0 0 {name=RZ9 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -590 0 1 {name=l617 lab=Z8}
C {lab_pin.sym} 800 -530 0 1 {name=l618 lab=Z9}
C {sg13g2_pr/rsil.sym} 870 -560 0 0 {name=RZ10 w=0.5u l=1600u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 870 -590 0 1 {name=l619 lab=Z9}
C {lab_pin.sym} 870 -530 0 1 {name=l620 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 1000 -180 0 0 {name=CC model=cap_cmim w=129u l=129u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l31 lab=NZ}
C {lab_pin.sym} 1000 -150 0 1 {name=l32 lab=RES}
T {RC damper Cf 4.5 pF in series with Rf 76k, PG to RES: above the Rz Cc zero, Rz isolates PG from Cc and the pass stage with Rz around it rang near 1 MHz at light loads (17.5 deg by Tian's probe at 3 pF, 174k); through Cf and Rf PG follows RES there, 42 deg or more over the load box; a larger Cf slows the slew and overshoots at 1.21M, 100 pF, and a larger Rf costs margin at 174k} 1100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -180 0 0 {name=RF w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -210 0 1 {name=l701 lab=PG}
C {lab_pin.sym} 1200 -150 0 1 {name=l702 lab=NF}
C {sg13g2_pr/cap_cmim.sym} 1300 -180 0 0 {name=CF model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -210 0 1 {name=l703 lab=NF}
C {lab_pin.sym} 1300 -150 0 1 {name=l704 lab=RES}
C {sg13g2_pr/cap_cpara.sym} 1740 400 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1740 370 0 1 {name=l705 lab=NF}
C {lab_pin.sym} 1740 430 0 1 {name=l706 lab=VSS}
T {soft start: RSS stays on VREF and the switches sit at CSS, so enabling moves no switched charge through the VREF pin; while off RSS carries no current; switches 1/0.5, some kOhm against 267k} 800 -80 0 0 0.2 0.2 {}
T {RSS rppd 1040 sq, 267k into CSS 6 pF: tau 1.6 us at tt, 1.9 us at ss cold, so VR is ahead of RES while the slew path runs; enabling draws VREF/RSS, 4 to 6 uA, from VREF} 800 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSS w=0.5u l=520u model=rppd body=VSS spiceprefix=X b=0 m=1}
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
T {disable: PG to VDD through a weak MPU 0.5/2, so PG rises slower than MPDR pulls RES down and the step through Cc never lifts RES; minimum inverter for ENHB} 800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MPU l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {start-up follower 8/20, PG to RES: while PG crosses the pass threshold it returns the Miller current of the slew sink to RES, so RES stays above VSS; VGS below -0.5 V once RES is regulated} 1400 120 0 0 0.2 0.2 {}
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
T {slew path: a PMOS pair compares RES with VR and, while RES is more than about 0.4 V below VR, moves current from NZ into RES, discharging Cc past the input pair's limit; off in regulation} 1800 -420 0 0 0.3 0.3 {}
T {detector bias: one VBN unit, 1 uA} 1800 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -200 0 0 {name=MBN l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=l301 lab=DB}
C {lab_pin.sym} 1820 -200 0 0 {name=l302 lab=VBN}
C {lab_pin.sym} 1860 -170 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1860 -200 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -200 0 0 {name=MBP l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -230 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2020 -200 0 0 {name=l306 lab=DB}
C {lab_pin.sym} 2060 -170 0 1 {name=l307 lab=DB}
C {lab_pin.sym} 2060 -200 0 1 {name=l308 lab=VDD}
T {detector tail 1 uA, off with VBN at power-down} 2200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -200 0 0 {name=MDT l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2220 -200 0 0 {name=l310 lab=DB}
C {lab_pin.sym} 2260 -170 0 1 {name=l311 lab=DS}
C {lab_pin.sym} 2260 -200 0 1 {name=l312 lab=VDD}
T {degeneration 457k (rppd, 1800 sq): the RES side carries under half the tail at balance; the sink is off below 0.42 V of VR - RES and sinks 1 uA at 0.50 V, 4 uA at 0.83 V (DC at tt, PG held at 2.9 V), since a later hand-over or a stronger sink lets RES overshoot the window at 1.21M, 100 pF} 1800 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 0 0 0 {name=RD w=0.5u l=900u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -30 0 1 {name=l313 lab=DS}
C {lab_pin.sym} 1840 30 0 1 {name=l314 lab=DR}
T {PMOS pair, works from VR = RES = 0 at enable} 2000 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 0 0 0 {name=MDP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l315 lab=DR}
C {lab_pin.sym} 2020 0 0 0 {name=l316 lab=RES}
C {lab_pin.sym} 2060 30 0 1 {name=l317 lab=DA}
C {lab_pin.sym} 2060 0 0 1 {name=l318 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MDP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l319 lab=DS}
C {lab_pin.sym} 2220 0 0 0 {name=l320 lab=VR}
C {lab_pin.sym} 2260 30 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 2260 0 0 1 {name=l322 lab=VDD}
T {threshold 0.625 uA (2.5/20 against the 4/20 unit of 1 uA): only the RES side's excess reaches the diode; diode and sink sit on RES} 1800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 200 0 0 {name=MDO l=20u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 170 0 1 {name=l323 lab=DA}
C {lab_pin.sym} 1820 200 0 0 {name=l324 lab=VBN}
C {lab_pin.sym} 1860 230 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 1860 200 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 200 0 0 {name=MND l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 1 {name=l327 lab=DA}
C {lab_pin.sym} 2020 200 0 0 {name=l328 lab=DA}
C {lab_pin.sym} 2060 230 0 1 {name=l329 lab=RES}
C {lab_pin.sym} 2060 200 0 1 {name=l330 lab=VSS}
T {sink x12, 4.7 uA with RES at VSS, NZ into RES: the charge it takes off Cc returns to RES, so it never drags a light RES down, and at NZ its turn-off drops no step across Rz} 2200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 200 0 0 {name=MSK l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 1 {name=l331 lab=NZ}
C {lab_pin.sym} 2220 200 0 0 {name=l332 lab=DA}
C {lab_pin.sym} 2260 230 0 1 {name=l333 lab=RES}
C {lab_pin.sym} 2260 200 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 400 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1540 370 0 1 {name=l75 lab=DA}
C {lab_pin.sym} 1540 430 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 400 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 370 0 1 {name=l77 lab=DS}
C {lab_pin.sym} 1640 430 0 1 {name=l78 lab=VSS}
T {power-down: RES and TAIL to VSS on ENHB, so the PG step through Cc never lifts RES; MPDR 1/1 discharges 25 + 100 pF in under 10 us and leaks pA at ff hot with 1.4 V across it} 800 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=MPDR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l641 lab=RES}
C {lab_pin.sym} 820 580 0 0 {name=l642 lab=ENHB}
C {lab_pin.sym} 860 610 0 1 {name=l643 lab=VSS}
C {lab_pin.sym} 860 580 0 1 {name=l644 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 580 0 0 {name=MPDT l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l645 lab=TAIL}
C {lab_pin.sym} 1020 580 0 0 {name=l646 lab=ENHB}
C {lab_pin.sym} 1060 610 0 1 {name=l647 lab=VSS}
C {lab_pin.sym} 1060 580 0 1 {name=l648 lab=VSS}
T {tail bias: a half VBN unit feeds PMOS 4/20 diode and copy, which feed MB4 at 0.5 uA; off with VBN} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MB1 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l401 lab=BP}
C {lab_pin.sym} 180 900 0 0 {name=l402 lab=VBN}
C {lab_pin.sym} 220 930 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 760 0 0 {name=MB2 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 180 760 0 0 {name=l406 lab=BP}
C {lab_pin.sym} 220 790 0 1 {name=l407 lab=BP}
C {lab_pin.sym} 220 760 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 760 0 0 {name=MB3 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 380 760 0 0 {name=l410 lab=BP}
C {lab_pin.sym} 420 790 0 1 {name=l411 lab=VBT}
C {lab_pin.sym} 420 760 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MB4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l413 lab=VBT}
C {lab_pin.sym} 380 900 0 0 {name=l414 lab=VBT}
C {lab_pin.sym} 420 930 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l416 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 900 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 870 0 1 {name=l417 lab=VBT}
C {lab_pin.sym} 560 930 0 1 {name=l418 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 900 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l419 lab=BP}
C {lab_pin.sym} 660 930 0 1 {name=l420 lab=VSS}
