v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vreg}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=band0}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=band2}
C {opin.sym} -400 -320 0 0 {name=p8 lab=osc}
C {opin.sym} -400 -280 0 0 {name=p9 lab=oscb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPASS w=320u l=0.13u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {140 mV dropout at 1.14 V, slow} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vreg}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MDEC1 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
T {decoupling, gate on vreg: 9 rows of 72 fingers of 11 by 3 um, 21,384 um2 of gate
at least 246, 231 and 261 pF over vreg 0.55 to 1.0 V at typ, slow and fast (osc_decap deck),
where the 32 MIM units of 65 um gave 203, 223 and 183 pF
3 um length puts the channel's corner near 2.3 GHz, above the ring's highest frequency
11 um fingers give banks of three rows with every point within 20 um of a substrate tap
72 fingers span the ring row
about 0.1 ohm in series from the drawn straps, stripes and vias, beside the channel's 0.28 ohm
gate leakage 3.2 uA at typ and 23.5 uA at fast and 125 C, drawn from the ring's supply} 300 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l404 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l405 lab=vreg}
C {lab_pin.sym} 280 30 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l407 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MDEC2 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l408 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l409 lab=vreg}
C {lab_pin.sym} 540 30 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MDEC3 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l412 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l413 lab=vreg}
C {lab_pin.sym} 800 30 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l415 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MDEC4 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l416 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l417 lab=vreg}
C {lab_pin.sym} 1060 30 0 0 {name=l418 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MDEC5 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l420 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l421 lab=vreg}
C {lab_pin.sym} 1320 30 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MDEC6 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l425 lab=vreg}
C {lab_pin.sym} 1580 30 0 0 {name=l426 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MDEC7 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l428 lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l429 lab=vreg}
C {lab_pin.sym} 1840 30 0 0 {name=l430 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l431 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MDEC8 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l432 lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l433 lab=vreg}
C {lab_pin.sym} 2100 30 0 0 {name=l434 lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l435 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MDEC9 w=792u l=3u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l437 lab=vreg}
C {lab_pin.sym} 2360 30 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l439 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPR1 w=80u l=0.26u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x min L against flicker, 2 to 4 mA} 300 190 0 0 0.2 0.2 {}
T {each stage drives its node over one Via2 cut and 79 to 107 um of 0.6 um Metal3, 23 to 27 ohm estimated from the drawing, which the capacitance-only extraction leaves out} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 290 0 0 {name=l30 lab=ring2}
C {lab_pin.sym} 240 260 0 0 {name=l31 lab=ring1}
C {lab_pin.sym} 280 230 0 0 {name=l32 lab=vreg}
C {lab_pin.sym} 280 260 0 0 {name=l33 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNR1 w=40u l=0.26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos width for equal edges} 560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 230 0 0 {name=l34 lab=ring2}
C {lab_pin.sym} 500 260 0 0 {name=l35 lab=ring1}
C {lab_pin.sym} 540 290 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MPR2 w=80u l=0.26u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l38 lab=ring3}
C {lab_pin.sym} 760 260 0 0 {name=l39 lab=ring2}
C {lab_pin.sym} 800 230 0 0 {name=l40 lab=vreg}
C {lab_pin.sym} 800 260 0 0 {name=l41 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNR2 w=40u l=0.26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l42 lab=ring3}
C {lab_pin.sym} 1020 260 0 0 {name=l43 lab=ring2}
C {lab_pin.sym} 1060 290 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MPR3 w=80u l=0.26u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l46 lab=ring1}
C {lab_pin.sym} 1280 260 0 0 {name=l47 lab=ring3}
C {lab_pin.sym} 1320 230 0 0 {name=l48 lab=vreg}
C {lab_pin.sym} 1320 260 0 0 {name=l49 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MNR3 w=40u l=0.26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l50 lab=ring1}
C {lab_pin.sym} 1540 260 0 0 {name=l51 lab=ring3}
C {lab_pin.sym} 1580 290 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1580 260 0 0 {name=l53 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 260 0 0 {name=CFIX1 model=cap_cmim w=12.6u l=28u m=1 spiceprefix=X}
T {sets the top of band 0, 530 fF, with the drawn wiring near the estimated wire load it replaces} 1860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 230 0 0 {name=l54 lab=ring1}
C {lab_pin.sym} 1820 290 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CB11 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
T {band unit, 254 fF, puts the slowest band 10% under 300 MHz at fast on the extracted ring} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 0 {name=l56 lab=ring1}
C {lab_pin.sym} 0 550 0 0 {name=l57 lab=sw10}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MSW10 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0 (MSW10, MSW20, MSW30): on-resistance 51.1 ohm at typ, 70.2 at slow (operating point, gate at vdd, drain 1 mV)
about 7.6 ohm more in series from the drawn contacts, strips, 2x3 Via1, 3x15 Via2 to Via4 stack, Metal5 riser
and vss rail, 11.5 at the kit's high-end values, which the capacitance-only extraction leaves out
with one 255 fF unit (280 at slow): 14.9 ps at typ, 22.9 at slow, under a tenth of a stage's share of band 1's period
width doubles with each bit, so every bit has about the same rc} 300 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 490 0 0 {name=l58 lab=sw10}
C {lab_pin.sym} 240 520 0 0 {name=l59 lab=band0}
C {lab_pin.sym} 280 550 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=CB12 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l64 lab=ring1}
C {lab_pin.sym} 780 550 0 0 {name=l65 lab=sw11}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CB13 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l66 lab=ring1}
C {lab_pin.sym} 1040 550 0 0 {name=l67 lab=sw11}
T {bit 1 (MSW11, MSW21, MSW31): on-resistance 25.5 ohm at typ, 35.1 at slow
about 5.5 ohm more in series from the drawn geometry (2x5 Via1), 8.3 at the kit's high-end values
with two units: 15.8 ps at typ, 24.3 at slow} 1340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MSW11 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l68 lab=sw11}
C {lab_pin.sym} 1280 520 0 0 {name=l69 lab=band1}
C {lab_pin.sym} 1320 550 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1320 520 0 0 {name=l71 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 520 0 0 {name=CB14 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l74 lab=ring1}
C {lab_pin.sym} 1820 550 0 0 {name=l75 lab=sw12}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CB15 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l76 lab=ring1}
C {lab_pin.sym} 0 810 0 0 {name=l77 lab=sw12}
C {sg13g2_pr/cap_cmim.sym} 260 780 0 0 {name=CB16 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l78 lab=ring1}
C {lab_pin.sym} 260 810 0 0 {name=l79 lab=sw12}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=CB17 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l80 lab=ring1}
C {lab_pin.sym} 520 810 0 0 {name=l81 lab=sw12}
T {bit 2 (MSW12, MSW22, MSW32): on-resistance 12.8 ohm at typ, 17.5 at slow
about 4.0 ohm more in series from the drawn geometry (2x9 Via1), 6.0 at the kit's high-end values
with four units: 17.0 ps at typ, 26.4 at slow} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=MSW12 w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l82 lab=sw12}
C {lab_pin.sym} 760 780 0 0 {name=l83 lab=band2}
C {lab_pin.sym} 800 810 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1300 750 0 0 {name=l88 lab=ring1}
C {lab_pin.sym} 1300 810 0 0 {name=l89 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=CFIX2 model=cap_cmim w=12.6u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l90 lab=ring2}
C {lab_pin.sym} 1560 810 0 0 {name=l91 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 780 0 0 {name=CB21 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l92 lab=ring2}
C {lab_pin.sym} 1820 810 0 0 {name=l93 lab=sw20}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MSW20 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l94 lab=sw20}
C {lab_pin.sym} -20 1040 0 0 {name=l95 lab=band0}
C {lab_pin.sym} 20 1070 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1040 0 0 {name=CB22 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l100 lab=ring2}
C {lab_pin.sym} 520 1070 0 0 {name=l101 lab=sw21}
C {sg13g2_pr/cap_cmim.sym} 780 1040 0 0 {name=CB23 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l102 lab=ring2}
C {lab_pin.sym} 780 1070 0 0 {name=l103 lab=sw21}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MSW21 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l104 lab=sw21}
C {lab_pin.sym} 1020 1040 0 0 {name=l105 lab=band1}
C {lab_pin.sym} 1060 1070 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1060 1040 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1040 0 0 {name=CB24 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 0 {name=l110 lab=ring2}
C {lab_pin.sym} 1560 1070 0 0 {name=l111 lab=sw22}
C {sg13g2_pr/cap_cmim.sym} 1820 1040 0 0 {name=CB25 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l112 lab=ring2}
C {lab_pin.sym} 1820 1070 0 0 {name=l113 lab=sw22}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CB26 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l114 lab=ring2}
C {lab_pin.sym} 0 1330 0 0 {name=l115 lab=sw22}
C {sg13g2_pr/cap_cmim.sym} 260 1300 0 0 {name=CB27 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l116 lab=ring2}
C {lab_pin.sym} 260 1330 0 0 {name=l117 lab=sw22}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MSW22 w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l118 lab=sw22}
C {lab_pin.sym} 500 1300 0 0 {name=l119 lab=band2}
C {lab_pin.sym} 540 1330 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 540 1300 0 0 {name=l121 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=CFIX3 model=cap_cmim w=12.6u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l126 lab=ring3}
C {lab_pin.sym} 1300 1330 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1300 0 0 {name=CB31 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l128 lab=ring3}
C {lab_pin.sym} 1560 1330 0 0 {name=l129 lab=sw30}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1300 0 0 {name=MSW30 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 0 {name=l130 lab=sw30}
C {lab_pin.sym} 1800 1300 0 0 {name=l131 lab=band0}
C {lab_pin.sym} 1840 1330 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1840 1300 0 0 {name=l133 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1560 0 0 {name=CB32 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1530 0 0 {name=l136 lab=ring3}
C {lab_pin.sym} 260 1590 0 0 {name=l137 lab=sw31}
C {sg13g2_pr/cap_cmim.sym} 520 1560 0 0 {name=CB33 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l138 lab=ring3}
C {lab_pin.sym} 520 1590 0 0 {name=l139 lab=sw31}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1560 0 0 {name=MSW31 w=24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l140 lab=sw31}
C {lab_pin.sym} 760 1560 0 0 {name=l141 lab=band1}
C {lab_pin.sym} 800 1590 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 800 1560 0 0 {name=l143 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1560 0 0 {name=CB34 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l146 lab=ring3}
C {lab_pin.sym} 1300 1590 0 0 {name=l147 lab=sw32}
C {sg13g2_pr/cap_cmim.sym} 1560 1560 0 0 {name=CB35 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1530 0 0 {name=l148 lab=ring3}
C {lab_pin.sym} 1560 1590 0 0 {name=l149 lab=sw32}
C {sg13g2_pr/cap_cmim.sym} 1820 1560 0 0 {name=CB36 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l150 lab=ring3}
C {lab_pin.sym} 1820 1590 0 0 {name=l151 lab=sw32}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CB37 model=cap_cmim w=12.2u l=13.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l152 lab=ring3}
C {lab_pin.sym} 0 1850 0 0 {name=l153 lab=sw32}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1820 0 0 {name=MSW32 w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1790 0 0 {name=l154 lab=sw32}
C {lab_pin.sym} 240 1820 0 0 {name=l155 lab=band2}
C {lab_pin.sym} 280 1850 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 280 1820 0 0 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=MPT1 w=1.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pmos centres the duty cycle} 1080 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1850 0 0 {name=l162 lab=tap}
C {lab_pin.sym} 1020 1820 0 0 {name=l163 lab=ring1}
C {lab_pin.sym} 1060 1790 0 0 {name=l164 lab=vreg}
C {lab_pin.sym} 1060 1820 0 0 {name=l165 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1820 0 0 {name=MNT1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1790 0 0 {name=l166 lab=tap}
C {lab_pin.sym} 1280 1820 0 0 {name=l167 lab=ring1}
C {lab_pin.sym} 1320 1850 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1320 1820 0 0 {name=l169 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1820 0 0 {name=MPT2 w=1.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal loading of every ring node} 1600 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1850 0 0 {name=l170 lab=dummy2}
C {lab_pin.sym} 1540 1820 0 0 {name=l171 lab=ring2}
C {lab_pin.sym} 1580 1790 0 0 {name=l172 lab=vreg}
C {lab_pin.sym} 1580 1820 0 0 {name=l173 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1820 0 0 {name=MNT2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1790 0 0 {name=l174 lab=dummy2}
C {lab_pin.sym} 1800 1820 0 0 {name=l175 lab=ring2}
C {lab_pin.sym} 1840 1850 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1840 1820 0 0 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2080 0 0 {name=MPT3 w=1.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2110 0 0 {name=l180 lab=dummy3}
C {lab_pin.sym} 240 2080 0 0 {name=l181 lab=ring3}
C {lab_pin.sym} 280 2050 0 0 {name=l182 lab=vreg}
C {lab_pin.sym} 280 2080 0 0 {name=l183 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=MNT3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l184 lab=dummy3}
C {lab_pin.sym} 500 2080 0 0 {name=l185 lab=ring3}
C {lab_pin.sym} 540 2110 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 540 2080 0 0 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2080 0 0 {name=MPA1 w=1.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l190 lab=split}
C {lab_pin.sym} 1020 2080 0 0 {name=l191 lab=tap}
C {lab_pin.sym} 1060 2050 0 0 {name=l192 lab=vreg}
C {lab_pin.sym} 1060 2080 0 0 {name=l193 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2080 0 0 {name=MNA1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2050 0 0 {name=l194 lab=split}
C {lab_pin.sym} 1280 2080 0 0 {name=l195 lab=tap}
C {lab_pin.sym} 1320 2110 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1320 2080 0 0 {name=l197 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2080 0 0 {name=MPA2 w=1.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2110 0 0 {name=l198 lab=osc}
C {lab_pin.sym} 1540 2080 0 0 {name=l199 lab=split}
C {lab_pin.sym} 1580 2050 0 0 {name=l200 lab=vreg}
C {lab_pin.sym} 1580 2080 0 0 {name=l201 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2080 0 0 {name=MNA2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2050 0 0 {name=l202 lab=osc}
C {lab_pin.sym} 1800 2080 0 0 {name=l203 lab=split}
C {lab_pin.sym} 1840 2110 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1840 2080 0 0 {name=l205 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNG w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, matches one inverter delay} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 0 {name=l206 lab=pass}
C {lab_pin.sym} -20 2340 0 0 {name=l207 lab=vreg}
C {lab_pin.sym} 20 2370 0 0 {name=l208 lab=tap}
C {lab_pin.sym} 20 2340 0 0 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2340 0 0 {name=MPG w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l210 lab=pass}
C {lab_pin.sym} 240 2340 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 280 2310 0 0 {name=l212 lab=tap}
C {lab_pin.sym} 280 2340 0 0 {name=l213 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2340 0 0 {name=MPB2 w=1.65u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l214 lab=oscb}
C {lab_pin.sym} 500 2340 0 0 {name=l215 lab=pass}
C {lab_pin.sym} 540 2310 0 0 {name=l216 lab=vreg}
C {lab_pin.sym} 540 2340 0 0 {name=l217 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2340 0 0 {name=MNB2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2310 0 0 {name=l218 lab=oscb}
C {lab_pin.sym} 760 2340 0 0 {name=l219 lab=pass}
C {lab_pin.sym} 800 2370 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 800 2340 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2340 0 0 {name=MPX1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak latch aligns osc and oscb} 1080 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 2370 0 0 {name=l222 lab=oscb}
C {lab_pin.sym} 1020 2340 0 0 {name=l223 lab=osc}
C {lab_pin.sym} 1060 2310 0 0 {name=l224 lab=vreg}
C {lab_pin.sym} 1060 2340 0 0 {name=l225 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2340 0 0 {name=MNX1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2310 0 0 {name=l226 lab=oscb}
C {lab_pin.sym} 1280 2340 0 0 {name=l227 lab=osc}
C {lab_pin.sym} 1320 2370 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 1320 2340 0 0 {name=l229 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2340 0 0 {name=MPX2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 0 {name=l230 lab=osc}
C {lab_pin.sym} 1540 2340 0 0 {name=l231 lab=oscb}
C {lab_pin.sym} 1580 2310 0 0 {name=l232 lab=vreg}
C {lab_pin.sym} 1580 2340 0 0 {name=l233 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2340 0 0 {name=MNX2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2310 0 0 {name=l234 lab=osc}
C {lab_pin.sym} 1800 2340 0 0 {name=l235 lab=oscb}
C {lab_pin.sym} 1840 2370 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1840 2340 0 0 {name=l237 lab=vss}
