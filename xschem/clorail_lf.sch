v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vc}
C {ipin.sym} -400 90 0 0 {name=p4 lab=preset}
C {ipin.sym} -400 120 0 0 {name=p5 lab=psel0}
C {ipin.sym} -400 150 0 0 {name=p6 lab=psel1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF1 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4 units make 6.5 kohm} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rf1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RF2 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=rf1}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=rf2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF3 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=rf2}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=rf3}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF4 w=1e-6 l=6.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drawn: about 20 ohm of straps and vias in series along r, 0.3% of it} 330 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=rf3}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1U1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {drawn: the topmetal1 strap reaches the farthest unit through under 1 ohm} 430 -40 0 0 0.2 0.2 {}
T {16 units of 5 pf} 430 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1U2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1U3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1U4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1U5 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1U6 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1U7 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1U8 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1U9 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1U10 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 1300 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C1U11 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1U12 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l31 lab=mid}
C {lab_pin.sym} 1500 30 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1U13 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 1600 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C1U14 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 1700 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1U15 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l37 lab=mid}
C {lab_pin.sym} 1800 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C1U16 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 1900 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
T {1.5 pf} 30 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l41 lab=vc}
C {lab_pin.sym} 0 290 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPEN w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder draws current only in preset} 30 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=ladonb}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=ltop}
C {lab_pin.sym} 20 520 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/rppd.sym} 160 520 0 0 {name=RL4 w=4e-6 l=4.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {taps at 0.432 0.512 0.591 0.670 of vdd, so the presets bracket 0.55 to 0.75 v at 1.14 and 1.26 v} 190 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 490 0 0 {name=l47 lab=ltop}
C {lab_pin.sym} 160 550 0 0 {name=l48 lab=tap3}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=RL3 w=4e-6 l=1.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 490 0 0 {name=l49 lab=tap3}
C {lab_pin.sym} 260 550 0 0 {name=l50 lab=tap2}
C {sg13g2_pr/rppd.sym} 360 520 0 0 {name=RL2 w=4e-6 l=1.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 490 0 0 {name=l51 lab=tap2}
C {lab_pin.sym} 360 550 0 0 {name=l52 lab=tap1}
C {sg13g2_pr/rppd.sym} 460 520 0 0 {name=RL1 w=4e-6 l=1.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 490 0 0 {name=l53 lab=tap1}
C {lab_pin.sym} 460 550 0 0 {name=l54 lab=tap0}
C {sg13g2_pr/rppd.sym} 560 520 0 0 {name=RL0 w=4e-6 l=7.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 490 0 0 {name=l55 lab=tap0}
C {lab_pin.sym} 560 550 0 0 {name=l56 lab=lbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=MNEN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 490 0 0 {name=l57 lab=lbot}
C {lab_pin.sym} 640 520 0 0 {name=l58 lab=ladon}
C {lab_pin.sym} 680 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 680 520 0 0 {name=l60 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 780 0 0 {name=xpsel0b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 780 0 0 {name=l65 lab=psel0}
C {lab_pin.sym} 560 780 0 0 {name=l66 lab=psel0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 780 0 0 {name=xpsel1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 780 0 0 {name=l67 lab=psel1}
C {lab_pin.sym} 820 780 0 0 {name=l68 lab=psel1b}
T {nand3 drives the pmos gates in one stage and the inv_2 the nmos gates; the preset input drives them unbuffered, 5 gate loads} -60 960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1040 0 0 {name=xselb0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1000 0 0 {name=l69 lab=preset}
C {lab_pin.sym} -60 1040 0 0 {name=l70 lab=psel1b}
C {lab_pin.sym} -60 1080 0 0 {name=l71 lab=psel0b}
C {lab_pin.sym} 60 1040 0 0 {name=l72 lab=selb0}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 1040 0 0 {name=xsel0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 1040 0 0 {name=l73 lab=selb0}
C {lab_pin.sym} 300 1040 0 0 {name=l74 lab=sel0}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MNMID0 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drawn, each slice alike: about 18 ohm of wiring to mid and 33 to the ladder tap} 550 1000 0 0 0.2 0.2 {}
T {wide for mid-rail at 1.14 v and cold} 550 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1010 0 0 {name=l75 lab=mid}
C {lab_pin.sym} 500 1040 0 0 {name=l76 lab=sel0}
C {lab_pin.sym} 540 1070 0 0 {name=l77 lab=tap0}
C {lab_pin.sym} 540 1040 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1040 0 0 {name=MPMID0 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drawn, each slice alike: about 20 ohm to mid and 30 to the ladder tap} 710 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1010 0 0 {name=l79 lab=tap0}
C {lab_pin.sym} 660 1040 0 0 {name=l80 lab=selb0}
C {lab_pin.sym} 700 1070 0 0 {name=l81 lab=mid}
C {lab_pin.sym} 700 1040 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MNVC0 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drawn, each slice alike: about 38 ohm of wiring to vc} 870 1000 0 0 0.2 0.2 {}
T {vc path under 1 kohm} 870 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1010 0 0 {name=l83 lab=vc}
C {lab_pin.sym} 820 1040 0 0 {name=l84 lab=sel0}
C {lab_pin.sym} 860 1070 0 0 {name=l85 lab=tap0}
C {lab_pin.sym} 860 1040 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1040 0 0 {name=MPVC0 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drawn, each slice alike: about 40 ohm of wiring to vc} 1030 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1010 0 0 {name=l87 lab=tap0}
C {lab_pin.sym} 980 1040 0 0 {name=l88 lab=selb0}
C {lab_pin.sym} 1020 1070 0 0 {name=l89 lab=vc}
C {lab_pin.sym} 1020 1040 0 0 {name=l90 lab=vdd}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1300 0 0 {name=xselb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1260 0 0 {name=l91 lab=preset}
C {lab_pin.sym} -60 1300 0 0 {name=l92 lab=psel1b}
C {lab_pin.sym} -60 1340 0 0 {name=l93 lab=psel0}
C {lab_pin.sym} 60 1300 0 0 {name=l94 lab=selb1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 1300 0 0 {name=xsel1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 1300 0 0 {name=l95 lab=selb1}
C {lab_pin.sym} 300 1300 0 0 {name=l96 lab=sel1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MNMID1 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l97 lab=mid}
C {lab_pin.sym} 500 1300 0 0 {name=l98 lab=sel1}
C {lab_pin.sym} 540 1330 0 0 {name=l99 lab=tap1}
C {lab_pin.sym} 540 1300 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1300 0 0 {name=MPMID1 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1270 0 0 {name=l101 lab=tap1}
C {lab_pin.sym} 660 1300 0 0 {name=l102 lab=selb1}
C {lab_pin.sym} 700 1330 0 0 {name=l103 lab=mid}
C {lab_pin.sym} 700 1300 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MNVC1 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l105 lab=vc}
C {lab_pin.sym} 820 1300 0 0 {name=l106 lab=sel1}
C {lab_pin.sym} 860 1330 0 0 {name=l107 lab=tap1}
C {lab_pin.sym} 860 1300 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPVC1 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l109 lab=tap1}
C {lab_pin.sym} 980 1300 0 0 {name=l110 lab=selb1}
C {lab_pin.sym} 1020 1330 0 0 {name=l111 lab=vc}
C {lab_pin.sym} 1020 1300 0 0 {name=l112 lab=vdd}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1560 0 0 {name=xselb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1520 0 0 {name=l113 lab=preset}
C {lab_pin.sym} -60 1560 0 0 {name=l114 lab=psel1}
C {lab_pin.sym} -60 1600 0 0 {name=l115 lab=psel0b}
C {lab_pin.sym} 60 1560 0 0 {name=l116 lab=selb2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 1560 0 0 {name=xsel2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 1560 0 0 {name=l117 lab=selb2}
C {lab_pin.sym} 300 1560 0 0 {name=l118 lab=sel2}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MNMID2 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l119 lab=mid}
C {lab_pin.sym} 500 1560 0 0 {name=l120 lab=sel2}
C {lab_pin.sym} 540 1590 0 0 {name=l121 lab=tap2}
C {lab_pin.sym} 540 1560 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1560 0 0 {name=MPMID2 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1530 0 0 {name=l123 lab=tap2}
C {lab_pin.sym} 660 1560 0 0 {name=l124 lab=selb2}
C {lab_pin.sym} 700 1590 0 0 {name=l125 lab=mid}
C {lab_pin.sym} 700 1560 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MNVC2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l127 lab=vc}
C {lab_pin.sym} 820 1560 0 0 {name=l128 lab=sel2}
C {lab_pin.sym} 860 1590 0 0 {name=l129 lab=tap2}
C {lab_pin.sym} 860 1560 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1560 0 0 {name=MPVC2 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l131 lab=tap2}
C {lab_pin.sym} 980 1560 0 0 {name=l132 lab=selb2}
C {lab_pin.sym} 1020 1590 0 0 {name=l133 lab=vc}
C {lab_pin.sym} 1020 1560 0 0 {name=l134 lab=vdd}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1820 0 0 {name=xselb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1780 0 0 {name=l135 lab=preset}
C {lab_pin.sym} -60 1820 0 0 {name=l136 lab=psel1}
C {lab_pin.sym} -60 1860 0 0 {name=l137 lab=psel0}
C {lab_pin.sym} 60 1820 0 0 {name=l138 lab=selb3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 1820 0 0 {name=xsel3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 1820 0 0 {name=l139 lab=selb3}
C {lab_pin.sym} 300 1820 0 0 {name=l140 lab=sel3}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=MNMID3 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l141 lab=mid}
C {lab_pin.sym} 500 1820 0 0 {name=l142 lab=sel3}
C {lab_pin.sym} 540 1850 0 0 {name=l143 lab=tap3}
C {lab_pin.sym} 540 1820 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1820 0 0 {name=MPMID3 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1790 0 0 {name=l145 lab=tap3}
C {lab_pin.sym} 660 1820 0 0 {name=l146 lab=selb3}
C {lab_pin.sym} 700 1850 0 0 {name=l147 lab=mid}
C {lab_pin.sym} 700 1820 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MNVC3 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l149 lab=vc}
C {lab_pin.sym} 820 1820 0 0 {name=l150 lab=sel3}
C {lab_pin.sym} 860 1850 0 0 {name=l151 lab=tap3}
C {lab_pin.sym} 860 1820 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1820 0 0 {name=MPVC3 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l153 lab=tap3}
C {lab_pin.sym} 980 1820 0 0 {name=l154 lab=selb3}
C {lab_pin.sym} 1020 1850 0 0 {name=l155 lab=vc}
C {lab_pin.sym} 1020 1820 0 0 {name=l156 lab=vdd}
T {ladder held on until every tap switch is open, so that c1 never sees a ladder tied at one end only} -60 2180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 0 2300 0 0 {name=xanyon VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 2240 0 0 {name=l200 lab=selb0}
C {lab_pin.sym} -60 2280 0 0 {name=l201 lab=selb1}
C {lab_pin.sym} -60 2320 0 0 {name=l202 lab=selb2}
C {lab_pin.sym} -60 2360 0 0 {name=l203 lab=selb3}
C {lab_pin.sym} 60 2300 0 0 {name=l204 lab=anyon}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 2300 0 0 {name=xladonb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 200 2280 0 0 {name=l205 lab=preset}
C {lab_pin.sym} 200 2320 0 0 {name=l206 lab=anyon}
C {lab_pin.sym} 320 2300 0 0 {name=l207 lab=ladonb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 2300 0 0 {name=xladon VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 2300 0 0 {name=l208 lab=ladonb}
C {lab_pin.sym} 560 2300 0 0 {name=l209 lab=ladon}
