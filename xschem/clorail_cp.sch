v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=up}
C {ipin.sym} -400 90 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 180 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 210 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 240 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=trim2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=trim3}
C {ipin.sym} -400 330 0 0 {name=p12 lab=ib}
C {iopin.sym} -400 360 0 0 {name=p13 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes the 10 uA bias} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MNTAIL w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 uA buffer tail} 190 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNPB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA to the pmos tail} 350 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPPB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPTAIL w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference amplifier tail} 670 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=rtail}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RDIV1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vref is vdd/4} 30 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=div1}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=RDIV2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 230 0 0 {name=l23 lab=div1}
C {lab_pin.sym} 100 290 0 0 {name=l24 lab=div2}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=RDIV3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l25 lab=div2}
C {lab_pin.sym} 200 290 0 0 {name=l26 lab=vref}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RDIV4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 300 290 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MPA w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair for a 0.3 v input} 430 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=rtail}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 420 290 0 0 {name=l31 lab=oa}
C {lab_pin.sym} 420 260 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 260 0 0 {name=MPB w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l33 lab=rtail}
C {lab_pin.sym} 540 260 0 0 {name=l34 lab=xref}
C {lab_pin.sym} 580 290 0 0 {name=l35 lab=ogate}
C {lab_pin.sym} 580 260 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vgs near ogate for low offset} 750 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 230 0 0 {name=l37 lab=oa}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=oa}
C {lab_pin.sym} 740 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=MNBL w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l41 lab=ogate}
C {lab_pin.sym} 860 260 0 0 {name=l42 lab=oa}
C {lab_pin.sym} 900 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 260 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=CC model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {dominant pole} 1070 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 230 0 0 {name=l45 lab=ogate}
C {lab_pin.sym} 1040 290 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 260 0 0 {name=MNP w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for low vgs} 1170 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 230 0 0 {name=l47 lab=pref}
C {lab_pin.sym} 1120 260 0 0 {name=l48 lab=ogate}
C {lab_pin.sym} 1160 290 0 0 {name=l49 lab=xref}
C {lab_pin.sym} 1160 260 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RREF1 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {12 units of the filter r; about 31 ohm of strap from xref to mnp, 0.16% of the chain} 30 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 0 {name=l51 lab=xref}
C {lab_pin.sym} 0 550 0 0 {name=l52 lab=rref1}
C {sg13g2_pr/rppd.sym} 100 520 0 0 {name=RREF2 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 490 0 0 {name=l53 lab=rref1}
C {lab_pin.sym} 100 550 0 0 {name=l54 lab=rref2}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=RREF3 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 0 {name=l55 lab=rref2}
C {lab_pin.sym} 200 550 0 0 {name=l56 lab=rref3}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=RREF4 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l57 lab=rref3}
C {lab_pin.sym} 300 550 0 0 {name=l58 lab=rref4}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=RREF5 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 490 0 0 {name=l59 lab=rref4}
C {lab_pin.sym} 400 550 0 0 {name=l60 lab=rref5}
C {sg13g2_pr/rppd.sym} 500 520 0 0 {name=RREF6 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 490 0 0 {name=l61 lab=rref5}
C {lab_pin.sym} 500 550 0 0 {name=l62 lab=rref6}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=RREF7 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 0 {name=l63 lab=rref6}
C {lab_pin.sym} 600 550 0 0 {name=l64 lab=rref7}
C {sg13g2_pr/rppd.sym} 700 520 0 0 {name=RREF8 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 490 0 0 {name=l65 lab=rref7}
C {lab_pin.sym} 700 550 0 0 {name=l66 lab=rref8}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=RREF9 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 0 {name=l67 lab=rref8}
C {lab_pin.sym} 800 550 0 0 {name=l68 lab=rref9}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=RREF10 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l69 lab=rref9}
C {lab_pin.sym} 900 550 0 0 {name=l70 lab=rref10}
C {sg13g2_pr/rppd.sym} 1000 520 0 0 {name=RREF11 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 490 0 0 {name=l71 lab=rref10}
C {lab_pin.sym} 1000 550 0 0 {name=l72 lab=rref11}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=RREF12 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 490 0 0 {name=l73 lab=rref11}
C {lab_pin.sym} 1100 550 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPR w=70u l=4u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
T {35 unit fingers put code 8 at 12.7 ua} 30 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l76 lab=pref}
C {lab_pin.sym} 20 810 0 0 {name=l77 lab=pref}
C {lab_pin.sym} 20 780 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 780 0 0 {name=MPBASE w=26u l=4u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {13 units always on, 0.46 to 1.46 of code 8 over the codes} 190 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 140 780 0 0 {name=l80 lab=pref}
C {lab_pin.sym} 180 810 0 0 {name=l81 lab=tsum}
C {lab_pin.sym} 180 780 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MPTRIM0 w=4u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l84 lab=gbit0}
C {lab_pin.sym} 340 810 0 0 {name=l85 lab=tsum}
C {lab_pin.sym} 340 780 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 780 0 0 {name=MPTRIM1 w=8u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 460 780 0 0 {name=l88 lab=gbit1}
C {lab_pin.sym} 500 810 0 0 {name=l89 lab=tsum}
C {lab_pin.sym} 500 780 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPTRIM2 w=16u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l92 lab=gbit2}
C {lab_pin.sym} 660 810 0 0 {name=l93 lab=tsum}
C {lab_pin.sym} 660 780 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MPTRIM3 w=32u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 780 780 0 0 {name=l96 lab=gbit3}
C {lab_pin.sym} 820 810 0 0 {name=l97 lab=tsum}
C {lab_pin.sym} 820 780 0 0 {name=l98 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1040 0 0 {name=xtrimb0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1040 0 0 {name=l99 lab=trim0}
C {lab_pin.sym} 40 1040 0 0 {name=l100 lab=trimb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=MNGATE0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate switching keeps drops out of the mirror} 290 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1010 0 0 {name=l101 lab=gbit0}
C {lab_pin.sym} 240 1040 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 280 1070 0 0 {name=l103 lab=pref}
C {lab_pin.sym} 280 1040 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MPGATE0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l105 lab=pref}
C {lab_pin.sym} 400 1040 0 0 {name=l106 lab=trimb0}
C {lab_pin.sym} 440 1070 0 0 {name=l107 lab=gbit0}
C {lab_pin.sym} 440 1040 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1040 0 0 {name=MPOFF0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 560 1040 0 0 {name=l110 lab=trim0}
C {lab_pin.sym} 600 1070 0 0 {name=l111 lab=gbit0}
C {lab_pin.sym} 600 1040 0 0 {name=l112 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 740 1040 0 0 {name=xtrimb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 700 1040 0 0 {name=l113 lab=trim1}
C {lab_pin.sym} 780 1040 0 0 {name=l114 lab=trimb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MNGATE1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 0 {name=l115 lab=gbit1}
C {lab_pin.sym} 980 1040 0 0 {name=l116 lab=trim1}
C {lab_pin.sym} 1020 1070 0 0 {name=l117 lab=pref}
C {lab_pin.sym} 1020 1040 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1040 0 0 {name=MPGATE1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1010 0 0 {name=l119 lab=pref}
C {lab_pin.sym} 1140 1040 0 0 {name=l120 lab=trimb1}
C {lab_pin.sym} 1180 1070 0 0 {name=l121 lab=gbit1}
C {lab_pin.sym} 1180 1040 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1040 0 0 {name=MPOFF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1010 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1300 1040 0 0 {name=l124 lab=trim1}
C {lab_pin.sym} 1340 1070 0 0 {name=l125 lab=gbit1}
C {lab_pin.sym} 1340 1040 0 0 {name=l126 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1480 1040 0 0 {name=xtrimb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1040 0 0 {name=l127 lab=trim2}
C {lab_pin.sym} 1520 1040 0 0 {name=l128 lab=trimb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1040 0 0 {name=MNGATE2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1010 0 0 {name=l129 lab=gbit2}
C {lab_pin.sym} 1720 1040 0 0 {name=l130 lab=trim2}
C {lab_pin.sym} 1760 1070 0 0 {name=l131 lab=pref}
C {lab_pin.sym} 1760 1040 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1040 0 0 {name=MPGATE2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l133 lab=pref}
C {lab_pin.sym} 1880 1040 0 0 {name=l134 lab=trimb2}
C {lab_pin.sym} 1920 1070 0 0 {name=l135 lab=gbit2}
C {lab_pin.sym} 1920 1040 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1040 0 0 {name=MPOFF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1010 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2040 1040 0 0 {name=l138 lab=trim2}
C {lab_pin.sym} 2080 1070 0 0 {name=l139 lab=gbit2}
C {lab_pin.sym} 2080 1040 0 0 {name=l140 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2220 1040 0 0 {name=xtrimb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2180 1040 0 0 {name=l141 lab=trim3}
C {lab_pin.sym} 2260 1040 0 0 {name=l142 lab=trimb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNGATE3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l143 lab=gbit3}
C {lab_pin.sym} -20 1300 0 0 {name=l144 lab=trim3}
C {lab_pin.sym} 20 1330 0 0 {name=l145 lab=pref}
C {lab_pin.sym} 20 1300 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1300 0 0 {name=MPGATE3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 0 {name=l147 lab=pref}
C {lab_pin.sym} 140 1300 0 0 {name=l148 lab=trimb3}
C {lab_pin.sym} 180 1330 0 0 {name=l149 lab=gbit3}
C {lab_pin.sym} 180 1300 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=MPOFF3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 300 1300 0 0 {name=l152 lab=trim3}
C {lab_pin.sym} 340 1330 0 0 {name=l153 lab=gbit3}
C {lab_pin.sym} 340 1300 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNS w=6u l=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of the trimmed current, 12.7 ua at code 8 and 0.46 to 1.46 of it over the codes} 30 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 0 {name=l155 lab=tsum}
C {lab_pin.sym} -20 1560 0 0 {name=l156 lab=tsum}
C {lab_pin.sym} 20 1590 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1560 0 0 {name=MND w=6u l=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down source; 12 um length keeps up and down within 3.5% over the window at codes 1 to 12; about 30 ohm of pd strap, most of it single vias} 190 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1530 0 0 {name=l159 lab=pd}
C {lab_pin.sym} 140 1560 0 0 {name=l160 lab=tsum}
C {lab_pin.sym} 180 1590 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 180 1560 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MNC w=6u l=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feeds the up mirror} 350 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1530 0 0 {name=l163 lab=pmir}
C {lab_pin.sym} 300 1560 0 0 {name=l164 lab=tsum}
C {lab_pin.sym} 340 1590 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 340 1560 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1560 0 0 {name=MPS w=24u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the up mirror at the pump's current, low vdsat for 0.75 v at 1.14 v} 510 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1530 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 460 1560 0 0 {name=l168 lab=pmir}
C {lab_pin.sym} 500 1590 0 0 {name=l169 lab=pmir}
C {lab_pin.sym} 500 1560 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=MPU w=24u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up source; about 30 ohm of pu strap, most of it single vias} 670 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 1530 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 620 1560 0 0 {name=l172 lab=pmir}
C {lab_pin.sym} 660 1590 0 0 {name=l173 lab=pu}
C {lab_pin.sym} 660 1560 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MSUP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min l, small injection; about 22 ohm of strap from its drain to out, as for the down switch} 30 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 0 {name=l175 lab=pu}
C {lab_pin.sym} -20 1820 0 0 {name=l176 lab=gupout}
C {lab_pin.sym} 20 1850 0 0 {name=l177 lab=out}
C {lab_pin.sym} 20 1820 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1820 0 0 {name=MSUPDUMP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy branch} 190 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1790 0 0 {name=l179 lab=pu}
C {lab_pin.sym} 140 1820 0 0 {name=l180 lab=gupdump}
C {lab_pin.sym} 180 1850 0 0 {name=l181 lab=dump}
C {lab_pin.sym} 180 1820 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MSDN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 22 ohm of strap from its drain to out, as for the up switch} 350 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 1790 0 0 {name=l183 lab=out}
C {lab_pin.sym} 300 1820 0 0 {name=l184 lab=gdnout}
C {lab_pin.sym} 340 1850 0 0 {name=l185 lab=pd}
C {lab_pin.sym} 340 1820 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1820 0 0 {name=MSDNDUMP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1790 0 0 {name=l187 lab=dump}
C {lab_pin.sym} 460 1820 0 0 {name=l188 lab=gdndump}
C {lab_pin.sym} 500 1850 0 0 {name=l189 lab=pd}
C {lab_pin.sym} 500 1820 0 0 {name=l190 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2080 0 0 {name=xholdb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2080 0 0 {name=l191 lab=hold}
C {lab_pin.sym} 40 2080 0 0 {name=l192 lab=holdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2080 0 0 {name=MNgupout w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold opens every gate path} 290 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 2050 0 0 {name=l193 lab=gupout}
C {lab_pin.sym} 240 2080 0 0 {name=l194 lab=holdb}
C {lab_pin.sym} 280 2110 0 0 {name=l195 lab=upb}
C {lab_pin.sym} 280 2080 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=MPgupout w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 0 {name=l197 lab=upb}
C {lab_pin.sym} 400 2080 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 440 2110 0 0 {name=l199 lab=gupout}
C {lab_pin.sym} 440 2080 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2080 0 0 {name=MPULLgupout w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2050 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 560 2080 0 0 {name=l202 lab=holdb}
C {lab_pin.sym} 600 2110 0 0 {name=l203 lab=gupout}
C {lab_pin.sym} 600 2080 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2080 0 0 {name=MNgupdump w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2050 0 0 {name=l205 lab=gupdump}
C {lab_pin.sym} 720 2080 0 0 {name=l206 lab=holdb}
C {lab_pin.sym} 760 2110 0 0 {name=l207 lab=up}
C {lab_pin.sym} 760 2080 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MPgupdump w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l209 lab=up}
C {lab_pin.sym} 880 2080 0 0 {name=l210 lab=hold}
C {lab_pin.sym} 920 2110 0 0 {name=l211 lab=gupdump}
C {lab_pin.sym} 920 2080 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2080 0 0 {name=MPULLgupdump w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2050 0 0 {name=l213 lab=gupdump}
C {lab_pin.sym} 1040 2080 0 0 {name=l214 lab=hold}
C {lab_pin.sym} 1080 2110 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1080 2080 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2080 0 0 {name=MNgdnout w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2050 0 0 {name=l217 lab=gdnout}
C {lab_pin.sym} 1200 2080 0 0 {name=l218 lab=holdb}
C {lab_pin.sym} 1240 2110 0 0 {name=l219 lab=dn}
C {lab_pin.sym} 1240 2080 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2080 0 0 {name=MPgdnout w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 2050 0 0 {name=l221 lab=dn}
C {lab_pin.sym} 1360 2080 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 1400 2110 0 0 {name=l223 lab=gdnout}
C {lab_pin.sym} 1400 2080 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2080 0 0 {name=MPULLgdnout w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2050 0 0 {name=l225 lab=gdnout}
C {lab_pin.sym} 1520 2080 0 0 {name=l226 lab=hold}
C {lab_pin.sym} 1560 2110 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1560 2080 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2080 0 0 {name=MNgdndump w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2050 0 0 {name=l229 lab=gdndump}
C {lab_pin.sym} 1680 2080 0 0 {name=l230 lab=holdb}
C {lab_pin.sym} 1720 2110 0 0 {name=l231 lab=dnb}
C {lab_pin.sym} 1720 2080 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2080 0 0 {name=MPgdndump w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2050 0 0 {name=l233 lab=dnb}
C {lab_pin.sym} 1840 2080 0 0 {name=l234 lab=hold}
C {lab_pin.sym} 1880 2110 0 0 {name=l235 lab=gdndump}
C {lab_pin.sym} 1880 2080 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2080 0 0 {name=MPULLgdndump w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2050 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2000 2080 0 0 {name=l238 lab=holdb}
C {lab_pin.sym} 2040 2110 0 0 {name=l239 lab=gdndump}
C {lab_pin.sym} 2040 2080 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNIN w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump buffer follows out} 30 2280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 0 {name=l241 lab=bufdiode}
C {lab_pin.sym} -20 2340 0 0 {name=l242 lab=out}
C {lab_pin.sym} 20 2370 0 0 {name=l243 lab=tail}
C {lab_pin.sym} 20 2340 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2340 0 0 {name=MNFB w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2310 0 0 {name=l245 lab=dump}
C {lab_pin.sym} 140 2340 0 0 {name=l246 lab=dump}
C {lab_pin.sym} 180 2370 0 0 {name=l247 lab=tail}
C {lab_pin.sym} 180 2340 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2340 0 0 {name=MPLD w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 300 2340 0 0 {name=l250 lab=bufdiode}
C {lab_pin.sym} 340 2370 0 0 {name=l251 lab=bufdiode}
C {lab_pin.sym} 340 2340 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2340 0 0 {name=MPLO w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2310 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 460 2340 0 0 {name=l254 lab=bufdiode}
C {lab_pin.sym} 500 2370 0 0 {name=l255 lab=dump}
C {lab_pin.sym} 500 2340 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 640 2340 0 0 {name=CDUMP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pf holds dump steady; about 57 ohm of strap from the dump switches} 670 2280 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 2310 0 0 {name=l257 lab=dump}
C {lab_pin.sym} 640 2370 0 0 {name=l258 lab=vss}
