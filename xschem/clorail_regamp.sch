v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vc}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vreg}
C {opin.sym} -400 -440 0 0 {name=p5 lab=gate}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ff_en}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBIAS w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib diode, 1/40 of the tail, 3 fingers of 2 um} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MTAIL w=240u l=1u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 ib, 400 uA at 10 uA; 240/1 holds vdss under the tail's 0.26 V at ss, 1.14 V, 125 C, fingers of 5 um for the NMOS row} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=l15 lab=off}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MEN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {every bias off while en is low} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l17 lab=off}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MIN1 w=80u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, area against flicker; vfb reaches MIN1 over 139 um of Metal3 and an 18 um Metal2 riser, about 42 ohm; a vss guard ring encloses the pair} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=f1}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=vfb}
C {lab_pin.sym} 800 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MIN2 w=80u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l25 lab=f2}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=vc}
C {lab_pin.sym} 1060 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPS1 w=400u l=0.5u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding source, 13 x MBP1 (26 ib, 6 ib to each output branch); 400/0.5 keeps vdss at 0.19 V at 125 C, so MPS2 and MPC2 fit in the pass device's 0.44 V of source-gate voltage at ff, 1.26 V, 125 C} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 0 {name=l29 lab=f1}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=pb1}
C {lab_pin.sym} 1320 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l32 lab=vdd}
T {vdd reaches the folding sources over up to 107 um of the 1 um Metal1 rail, 14 ohm} 1600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPS2 w=400u l=0.5u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l33 lab=f2}
C {lab_pin.sym} 1540 0 0 0 {name=l34 lab=pb1}
C {lab_pin.sym} 1580 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPC1 w=80u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode keeps the input pair's poor ro off the output; 80/0.5 at 6 ib for a vdss of 0.18 V at 125 C, since a wider one lowers the f2 pole and the margin} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 30 0 0 {name=l37 lab=left}
C {lab_pin.sym} 1800 0 0 0 {name=l38 lab=pb2}
C {lab_pin.sym} 1840 -30 0 0 {name=l39 lab=f1}
C {lab_pin.sym} 1840 0 0 0 {name=l40 lab=vdd}
T {drives the gate port over about 115 um of Metal3, 30 ohm} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPC2 w=80u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l41 lab=gate}
C {lab_pin.sym} -20 260 0 0 {name=l42 lab=pb2}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=f2}
C {lab_pin.sym} 20 260 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNB1 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode mirror: a cascode on this side left saturation at 125 C, and the diode's drain only sets the mirror's offset; 40/1 at 6 ib} 560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 230 0 0 {name=l49 lab=left}
C {lab_pin.sym} 500 260 0 0 {name=l50 lab=left}
C {lab_pin.sym} 540 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MNC2 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 760 260 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 800 290 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 800 260 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNB2 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 1020 260 0 0 {name=l58 lab=left}
C {lab_pin.sym} 1060 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MBN1 w=12u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 ib bias legs, twice MBIAS} 1340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 230 0 0 {name=l61 lab=pb1}
C {lab_pin.sym} 1280 260 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 1320 290 0 0 {name=l63 lab=off}
C {lab_pin.sym} 1320 260 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MBP1 w=30.8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pb1 diode at 2 ib, 1/13 of a folding source} 1600 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 290 0 0 {name=l65 lab=pb1}
C {lab_pin.sym} 1540 260 0 0 {name=l66 lab=pb1}
C {lab_pin.sym} 1580 230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=MBN2 w=12u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l69 lab=pb2}
C {lab_pin.sym} 1800 260 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 1840 290 0 0 {name=l71 lab=off}
C {lab_pin.sym} 1840 260 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MBP2 w=5.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pb2 diode at 2 ib: leaves 0.13 V on the folding sources at -40 C and 0.22 V at 125 C, each just over their vdss, so that MPC2 keeps its own at ff, 1.26 V, 125 C} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 0 {name=l73 lab=pb2}
C {lab_pin.sym} -20 520 0 0 {name=l74 lab=pb2}
C {lab_pin.sym} 20 490 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MBP3 w=30.8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 240 520 0 0 {name=l78 lab=pb1}
C {lab_pin.sym} 280 490 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MBN3 w=1.2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nb diode: puts n2 between MNB2's vdss and the gate's lowest level (0.50 V) less MNC2's} 560 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 490 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 500 520 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 540 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=MOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass device off while en is low} 820 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 550 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 760 520 0 0 {name=l86 lab=en}
C {lab_pin.sym} 800 490 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 520 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MLAG w=30u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode lag resistor, 1.0 to 1.3 kOhm over the supply and temperature range; its gate on pb2 so that its conductance follows the bias current as the input pair's gm does, which holds the crossover; fingers of 7.5 um} 1080 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 550 0 0 {name=l89 lab=lag}
C {lab_pin.sym} 1020 520 0 0 {name=l90 lab=pb2}
C {lab_pin.sym} 1060 490 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MFFP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 0 {name=l93 lab=ffb}
C {lab_pin.sym} 1280 520 0 0 {name=l94 lab=ff_en}
C {lab_pin.sym} 1320 490 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 520 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MFFN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l97 lab=ffb}
C {lab_pin.sym} 1540 520 0 0 {name=l98 lab=ff_en}
C {lab_pin.sym} 1580 550 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 520 0 0 {name=MFFP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties cff to vdd while ff_en is high} 1860 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 550 0 0 {name=l101 lab=ffdrive}
C {lab_pin.sym} 1800 520 0 0 {name=l102 lab=ffb}
C {lab_pin.sym} 1840 490 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1840 520 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MFFN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l105 lab=ffdrive}
C {lab_pin.sym} -20 780 0 0 {name=l106 lab=ffb}
C {lab_pin.sym} 20 810 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=RFB1 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vfb = 0.75 vreg; drawn vreg reaches it over 191 um of 0.4 um Metal3, about 49 ohm at 103 mohm a square} 300 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 750 0 0 {name=l109 lab=vreg}
C {lab_pin.sym} 260 810 0 0 {name=l110 lab=vfb}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RFB2 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 0 {name=l111 lab=vfb}
C {lab_pin.sym} 520 810 0 0 {name=l112 lab=div1}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=RFB3 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 750 0 0 {name=l113 lab=div1}
C {lab_pin.sym} 780 810 0 0 {name=l114 lab=div2}
C {sg13g2_pr/rppd.sym} 1040 780 0 0 {name=RFB4 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 750 0 0 {name=l115 lab=div2}
C {lab_pin.sym} 1040 810 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 780 0 0 {name=CLEAD model=cap_cmim w=63.7u l=56.55u m=1 spiceprefix=X}
T {5.3 pF lead: the nmos decoupling carries up to 280 pF at fast and pulls the crossover down to it, and the upper feedforward capacitor loads vfb; as tall as the lag units; vreg on its bottom plate, about 43 ohm of Metal3 and Metal4 from the vreg port} 1340 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 750 0 0 {name=l117 lab=vfb}
C {lab_pin.sym} 1300 810 0 0 {name=l118 lab=vreg}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=CLAG1 model=cap_cmim w=56.55u l=56.55u m=1 spiceprefix=X}
T {lag zero near 10 MHz, 9.6 pF in two units within the largest MIM; gate on the top plates and lag on the bottom plates, about 28 ohm of Metal2 to Metal4 from MLAG's drain} 1600 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 750 0 0 {name=l119 lab=gate}
C {lab_pin.sym} 1560 810 0 0 {name=l120 lab=lag}
C {sg13g2_pr/cap_cmim.sym} 2080 780 0 0 {name=CLAG2 model=cap_cmim w=56.55u l=56.55u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l155 lab=gate}
C {lab_pin.sym} 2080 810 0 0 {name=l156 lab=lag}
C {sg13g2_pr/cap_cmim.sym} 1820 780 0 0 {name=CFF1 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
T {0.75 pF couples the supply into the divider's lower tap, to cancel ripple where the amplifier's gain falls; ffdrive on its bottom plate, about 15 ohm of wiring from MFFP2 and 49 ohm from MFFN2} 1860 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 750 0 0 {name=l121 lab=div2}
C {lab_pin.sym} 1820 810 0 0 {name=l122 lab=ffdrive}
C {sg13g2_pr/cap_cmim.sym} 2340 780 0 0 {name=CFF2 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
T {0.4 pF couples the supply into the upper tap to cancel what reaches vc through the input pair's drains, the filter's pmos switches and the pump; ffdrive on its bottom plate} 2380 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 750 0 0 {name=l157 lab=vfb}
C {lab_pin.sym} 2340 810 0 0 {name=l158 lab=ffdrive}
