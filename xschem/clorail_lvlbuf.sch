v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p_vreg lab=vreg}
C {ipin.sym} -400 -480 0 0 {name=p_osc lab=osc}
C {ipin.sym} -400 -440 0 0 {name=p_oscb lab=oscb}
C {ipin.sym} -400 -400 0 0 {name=p_ib lab=ib}
C {opin.sym} -400 -360 0 0 {name=p_clk_pll lab=clk_pll}
T {vreg is not used, because osc and oscb are ac coupled} -360 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCA model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=couple_a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=osc}
T {6 fF keeps the osc load near 4 fF, bottom plate on the driven side} 40 -60 0 0 0.2 0.2 {}
T {drawn: about 40 ohm of single via cuts and straps from the top plate to MP1A and MN1A, 0.3 ps with 6 fF} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1A w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=first_a}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=couple_a}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
T {small, it idles at its trip point} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MN1A w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=first_a}
C {lab_pin.sym} 180 160 0 0 {name=l8 lab=couple_a}
C {lab_pin.sym} 220 190 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MRA w=0.15u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l11 lab=first_a}
C {lab_pin.sym} 180 -250 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -220 0 0 {name=l13 lab=couple_a}
C {lab_pin.sym} 220 -250 0 0 {name=l14 lab=vss}
T {0.1 to 0.4 Mohm over corners, sets the bias only} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2A w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=second_a}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=first_a}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=vdd}
T {taper of two} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN2A w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=second_a}
C {lab_pin.sym} 380 160 0 0 {name=l20 lab=first_a}
C {lab_pin.sym} 420 190 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPXA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=second_a}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=second_b}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l26 lab=vdd}
T {half strength, aligns the edges without latching} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MNXA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l27 lab=second_a}
C {lab_pin.sym} 380 560 0 0 {name=l28 lab=second_b}
C {lab_pin.sym} 420 590 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 560 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3A w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=third_a}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=second_a}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=vdd}
T {taper of two} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MN3A w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l35 lab=third_a}
C {lab_pin.sym} 580 160 0 0 {name=l36 lab=second_a}
C {lab_pin.sym} 620 190 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPYA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=third_a}
C {lab_pin.sym} 580 400 0 0 {name=l40 lab=third_b}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=vdd}
T {half strength, second alignment} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MNYA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l43 lab=third_a}
C {lab_pin.sym} 580 560 0 0 {name=l44 lab=third_b}
C {lab_pin.sym} 620 590 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 560 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP4A w=10u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l47 lab=clk_pll}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=third_a}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l50 lab=vdd}
T {wide p evens the output edges} 840 -60 0 0 0.2 0.2 {}
T {drawn: about 13 ohm from the drains to the clk_pll row (Metal2 riser, one Via2 cut), under 1 ps with 50 fF} 840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN4A w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l51 lab=clk_pll}
C {lab_pin.sym} 780 160 0 0 {name=l52 lab=third_a}
C {lab_pin.sym} 820 190 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l54 lab=vss}
T {drives the divider and 30 fF} 840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CCB model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l55 lab=couple_b}
C {lab_pin.sym} 1400 30 0 0 {name=l56 lab=oscb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1B w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l57 lab=first_b}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=couple_b}
C {lab_pin.sym} 1620 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MN1B w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l61 lab=first_b}
C {lab_pin.sym} 1580 160 0 0 {name=l62 lab=couple_b}
C {lab_pin.sym} 1620 190 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 160 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MRB w=0.15u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l65 lab=first_b}
C {lab_pin.sym} 1580 -250 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 -220 0 0 {name=l67 lab=couple_b}
C {lab_pin.sym} 1620 -250 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2B w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l69 lab=second_b}
C {lab_pin.sym} 1780 0 0 0 {name=l70 lab=first_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MN2B w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l73 lab=second_b}
C {lab_pin.sym} 1780 160 0 0 {name=l74 lab=first_b}
C {lab_pin.sym} 1820 190 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1820 160 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPXB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l77 lab=second_b}
C {lab_pin.sym} 1780 400 0 0 {name=l78 lab=second_a}
C {lab_pin.sym} 1820 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=MNXB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l81 lab=second_b}
C {lab_pin.sym} 1780 560 0 0 {name=l82 lab=second_a}
C {lab_pin.sym} 1820 590 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 560 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3B w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l85 lab=third_b}
C {lab_pin.sym} 1980 0 0 0 {name=l86 lab=second_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MN3B w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l89 lab=third_b}
C {lab_pin.sym} 1980 160 0 0 {name=l90 lab=second_b}
C {lab_pin.sym} 2020 190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 160 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPYB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l93 lab=third_b}
C {lab_pin.sym} 1980 400 0 0 {name=l94 lab=third_a}
C {lab_pin.sym} 2020 370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MNYB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l97 lab=third_b}
C {lab_pin.sym} 1980 560 0 0 {name=l98 lab=third_a}
C {lab_pin.sym} 2020 590 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP4B w=10u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l101 lab=spare}
C {lab_pin.sym} 2180 0 0 0 {name=l102 lab=third_b}
C {lab_pin.sym} 2220 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=MN4B w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l105 lab=spare}
C {lab_pin.sym} 2180 160 0 0 {name=l106 lab=third_b}
C {lab_pin.sym} 2220 190 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2220 160 0 0 {name=l108 lab=vss}
T {dummy, equal load on third_b} 2240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNIB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l109 lab=ib}
C {lab_pin.sym} 2980 0 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 3020 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l112 lab=vss}
T {sinks ib, no bias is used} 3040 -60 0 0 0.2 0.2 {}
