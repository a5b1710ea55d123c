v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p_clk lab=clk}
C {ipin.sym} -600 -480 0 0 {name=p_n0 lab=n0}
C {ipin.sym} -600 -440 0 0 {name=p_n1 lab=n1}
C {ipin.sym} -600 -400 0 0 {name=p_n2 lab=n2}
C {ipin.sym} -600 -360 0 0 {name=p_n3 lab=n3}
C {ipin.sym} -600 -320 0 0 {name=p_rstb lab=rstb}
C {opin.sym} -600 -280 0 0 {name=p_fb lab=fb}
C {opin.sym} -600 -240 0 0 {name=p_clk_pre lab=clk_pre}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 -400 0 0 {name=xseed0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -420 0 0 {name=l1 lab=n0}
C {lab_pin.sym} -60 -380 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 60 -400 0 0 {name=l3 lab=seed0_term}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -400 0 0 {name=xseed1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 -420 0 0 {name=l4 lab=n2}
C {lab_pin.sym} 140 -380 0 0 {name=l5 lab=seed0_term}
C {lab_pin.sym} 260 -400 0 0 {name=l6 lab=seed0_n}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 400 -400 0 0 {name=xseed2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -420 0 0 {name=l7 lab=n0}
C {lab_pin.sym} 340 -380 0 0 {name=l8 lab=n3}
C {lab_pin.sym} 460 -400 0 0 {name=l9 lab=seed1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 -400 0 0 {name=xseed3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -420 0 0 {name=l10 lab=n0}
C {lab_pin.sym} 540 -380 0 0 {name=l11 lab=n2}
C {lab_pin.sym} 660 -400 0 0 {name=l12 lab=seed2_n}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 800 -400 0 0 {name=xseed4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -420 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 740 -380 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 860 -400 0 0 {name=l15 lab=seed3_term}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -400 0 0 {name=xseed5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 -420 0 0 {name=l16 lab=n0}
C {lab_pin.sym} 940 -380 0 0 {name=l17 lab=seed3_term}
C {lab_pin.sym} 1060 -400 0 0 {name=l18 lab=seed3_n}
C {sg13g2_stdcells/sg13g2_tiehi.sym} -200 -800 0 0 {name=xtie VDD=vdd VSS=vss prefix=sg13g2_ embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@L_HI @VDD @VSS @prefix\\\\tiehi"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
extra="VDD VSS prefix"}
V {}
S {}
E {}
L 4 -20 0 20 0 {}
B 5 17.5 -2.5 22.5 2.5 {name=L_HI dir=out}
T {tiehi} -20 -14 0 0 0.2 0.2 {}
]
C {lab_pin.sym} -180 -800 0 0 {name=l121 lab=high}
T {release synchroniser: rstb asserts at once and is released on the second clock edge} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -800 0 0 {name=xsync0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -820 0 0 {name=l122 lab=clk}
C {lab_pin.sym} -90 -800 0 0 {name=l123 lab=high}
C {lab_pin.sym} -90 -780 0 0 {name=l124 lab=rstb}
C {lab_pin.sym} 90 -820 0 0 {name=l125 lab=sync}
C {lab_pin.sym} 90 -800 0 0 {name=l126 lab=sync_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -800 0 0 {name=xsync1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -820 0 0 {name=l127 lab=clk}
C {lab_pin.sym} 210 -800 0 0 {name=l128 lab=sync}
C {lab_pin.sym} 210 -780 0 0 {name=l129 lab=rstb}
C {lab_pin.sym} 390 -820 0 0 {name=l130 lab=release}
C {lab_pin.sym} 390 -800 0 0 {name=l131 lab=release_n}
T {prescaler by 4, a two-flop johnson counter with no reset, so clk_pre runs while the divider is held} 600 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -800 0 0 {name=xpre0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 -820 0 0 {name=l132 lab=clk}
C {lab_pin.sym} 610 -800 0 0 {name=l133 lab=pre1_n}
C {lab_pin.sym} 610 -780 0 0 {name=l134 lab=high}
C {lab_pin.sym} 790 -820 0 0 {name=l135 lab=pre0}
C {lab_pin.sym} 790 -800 0 0 {name=l136 lab=pre0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 -800 0 0 {name=xpre1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -820 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 910 -800 0 0 {name=l138 lab=pre0}
C {lab_pin.sym} 910 -780 0 0 {name=l139 lab=high}
C {lab_pin.sym} 1090 -820 0 0 {name=l140 lab=pre1}
C {lab_pin.sym} 1090 -800 0 0 {name=l141 lab=pre1_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1300 -820 0 0 {name=xpredrive VDD=vdd VSS=vss prefix=sg13g2_}
T {drives the route to the logic, off the counter's own nodes} 1260 -870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -820 0 0 {name=l142 lab=pre1}
C {lab_pin.sym} 1340 -820 0 0 {name=l143 lab=clk_pre}
T {q1 is held inverted so that every shift is one aoi gate} 0 -120 0 0 0.2 0.2 {}
T {series resistance from the drawing: clk reaches every CLK pin through 36 to 43 ohm (8 ohm of Metal4 feed, 18 ohm in single Via3 and Via2 cuts, up to 8 ohm of Metal2 spine, 9 ohm in one Via1 cut), so the rows differ by under 0.1 ps; terminal, the longest signal wire, has about 70 ohm to xout, mostly single cuts, under 3% of an and3 output} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xstate0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l20 lab=d0}
C {lab_pin.sym} -90 20 0 0 {name=l21 lab=release}
C {lab_pin.sym} 90 -20 0 0 {name=l22 lab=q0}
C {lab_pin.sym} 90 0 0 0 {name=l23 lab=q0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xstate1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 210 0 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 210 20 0 0 {name=l26 lab=release}
C {lab_pin.sym} 390 -20 0 0 {name=l27 lab=q1_n}
C {lab_pin.sym} 390 0 0 0 {name=l28 lab=q1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=xstate2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 510 0 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 510 20 0 0 {name=l31 lab=release}
C {lab_pin.sym} 690 -20 0 0 {name=l32 lab=q2}
C {lab_pin.sym} 690 0 0 0 {name=l33 lab=q2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=xstate3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 -20 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 810 0 0 0 {name=l35 lab=d3}
C {lab_pin.sym} 810 20 0 0 {name=l36 lab=release}
C {lab_pin.sym} 990 -20 0 0 {name=l37 lab=q3}
C {lab_pin.sym} 990 0 0 0 {name=l38 lab=q3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=xload VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 -20 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 1110 0 0 0 {name=l40 lab=terminal}
C {lab_pin.sym} 1110 20 0 0 {name=l41 lab=release}
C {lab_pin.sym} 1290 -20 0 0 {name=l42 lab=load}
C {lab_pin.sym} 1290 0 0 0 {name=l43 lab=load_n}
T {own copy of the terminal flop keeps fb off the load net} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 0 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 -20 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 1410 0 0 0 {name=l45 lab=terminal}
C {lab_pin.sym} 1410 20 0 0 {name=l46 lab=release}
C {lab_pin.sym} 1590 -20 0 0 {name=l47 lab=fb}
C {lab_pin.sym} 1590 0 0 0 {name=l48 lab=fb_n}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 300 0 0 {name=xtap VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l49 lab=q3}
C {lab_pin.sym} -60 320 0 0 {name=l50 lab=q0}
C {lab_pin.sym} 60 300 0 0 {name=l51 lab=feedback}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 300 300 0 0 {name=xnext0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 260 0 0 {name=l52 lab=load_n}
C {lab_pin.sym} 220 300 0 0 {name=l53 lab=seed0_n}
C {lab_pin.sym} 220 340 0 0 {name=l54 lab=feedback}
C {lab_pin.sym} 380 300 0 0 {name=l55 lab=d0}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 600 300 0 0 {name=xnext1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 520 260 0 0 {name=l56 lab=load}
C {lab_pin.sym} 520 300 0 0 {name=l57 lab=seed1}
C {lab_pin.sym} 520 340 0 0 {name=l58 lab=q0}
C {lab_pin.sym} 680 300 0 0 {name=l59 lab=d1}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 300 0 0 {name=xnext2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 820 260 0 0 {name=l60 lab=load}
C {lab_pin.sym} 820 300 0 0 {name=l61 lab=seed2_n}
C {lab_pin.sym} 820 340 0 0 {name=l62 lab=q1_n}
C {lab_pin.sym} 980 300 0 0 {name=l63 lab=d2}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1200 300 0 0 {name=xnext3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 260 0 0 {name=l64 lab=load}
C {lab_pin.sym} 1120 300 0 0 {name=l65 lab=seed3_n}
C {lab_pin.sym} 1120 340 0 0 {name=l66 lab=q2_n}
C {lab_pin.sym} 1280 300 0 0 {name=l67 lab=d3}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1500 300 0 0 {name=xterminal VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 260 0 0 {name=l69 lab=q2}
C {lab_pin.sym} 1440 300 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 1440 340 0 0 {name=l71 lab=q0}
C {lab_pin.sym} 1560 300 0 0 {name=l72 lab=terminal}
T {state 0111, one clock before the load, and the lock-up state 1111} 1540 220 0 0 0.2 0.2 {}
T {q3 is left out so that the lock-up state, which the shift never leaves, is terminal too. A load that n upsets can give any state, and from every state the next load then comes within 16 clocks.} 1540 240 0 0 0.2 0.2 {}
T {supply decoupling in the empty left ends of five rows, two cells a row, as drawn} -200 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_decap_8.sym} -200 700 0 0 {name=xdecap0 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 0 700 0 0 {name=xdecap1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 200 700 0 0 {name=xdecap2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 400 700 0 0 {name=xdecap3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 600 700 0 0 {name=xdecap4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 800 700 0 0 {name=xdecap5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1000 700 0 0 {name=xdecap6 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1200 700 0 0 {name=xdecap7 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1400 700 0 0 {name=xdecap8 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1600 700 0 0 {name=xdecap9 VDD=vdd VSS=vss prefix=sg13g2_}
