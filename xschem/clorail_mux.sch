v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p_clk_a lab=clk_a}
C {ipin.sym} -600 -480 0 0 {name=p_clk_b lab=clk_b}
C {ipin.sym} -600 -440 0 0 {name=p_sel lab=sel}
C {ipin.sym} -600 -400 0 0 {name=p_escape lab=escape}
C {ipin.sym} -600 -360 0 0 {name=p_rstb lab=rstb}
C {opin.sym} -600 -320 0 0 {name=p_clk_out lab=clk_out}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 -700 0 0 {name=xpllblock VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -720 0 0 {name=l74 lab=en_a}
C {lab_pin.sym} -60 -680 0 0 {name=l75 lab=escape}
C {lab_pin.sym} 60 -700 0 0 {name=l76 lab=pll_blocked}
T {escape withdraws the pll request, and sel still passes one gate to each request} 40 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 300 -700 0 0 {name=xrstpll VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -720 0 0 {name=l77 lab=escape}
C {lab_pin.sym} 240 -680 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 360 -700 0 0 {name=l79 lab=rstb_pll}
T {escape resets the pll side without its clock, for a clk_pll stopped high or low} 340 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -400 0 0 {name=xreqa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -420 0 0 {name=l1 lab=sel}
C {lab_pin.sym} -60 -380 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 60 -400 0 0 {name=l3 lab=req_a}
T {reference asked for only once the pll side is off} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 300 -400 0 0 {name=xreqb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -420 0 0 {name=l4 lab=pll_blocked}
C {lab_pin.sym} 240 -380 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 360 -400 0 0 {name=l6 lab=req_b}
T {pll asked for only once the reference side is off and no escape} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xsynca1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l7 lab=clk_a}
C {lab_pin.sym} -90 0 0 0 {name=l8 lab=req_a}
C {lab_pin.sym} -90 20 0 0 {name=l9 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l10 lab=sync_a}
C {lab_pin.sym} 90 0 0 0 {name=l11 lab=sync_a_n}
T {first stage on the rising edge} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=xclka_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l12 lab=clk_a}
C {lab_pin.sym} 40 200 0 0 {name=l13 lab=clk_a_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xsynca2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l14 lab=clk_a_n}
C {lab_pin.sym} 210 0 0 0 {name=l15 lab=sync_a}
C {lab_pin.sym} 210 20 0 0 {name=l16 lab=rstb}
C {lab_pin.sym} 390 -20 0 0 {name=l17 lab=en_a}
C {lab_pin.sym} 390 0 0 0 {name=l18 lab=en_a_n}
T {last stage on the falling edge, so en_a moves only while clk_a is low} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=xsyncb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 380 0 0 {name=l19 lab=clk_b}
C {lab_pin.sym} -90 400 0 0 {name=l20 lab=req_b}
C {lab_pin.sym} -90 420 0 0 {name=l21 lab=rstb_pll}
C {lab_pin.sym} 90 380 0 0 {name=l22 lab=sync_b}
C {lab_pin.sym} 90 400 0 0 {name=l23 lab=sync_b_n}
T {first stage on the rising edge} 40 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xclkb_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l24 lab=clk_b}
C {lab_pin.sym} 40 600 0 0 {name=l25 lab=clk_b_n}
T {unit inverter, a light load on clk_pll} 40 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 400 0 0 {name=xsyncb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 380 0 0 {name=l26 lab=clk_b_n}
C {lab_pin.sym} 210 400 0 0 {name=l27 lab=sync_b}
C {lab_pin.sym} 210 420 0 0 {name=l28 lab=rstb_pll}
C {lab_pin.sym} 390 380 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 390 400 0 0 {name=l30 lab=en_b_n}
T {last stage on the falling edge, so en_b moves only while clk_b is low} 340 340 0 0 0.2 0.2 {}
T {drawn: en_a and en_b cross the block through about 70 ohm of single cuts and metal4, the most of any net between cells} 340 320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 0 0 0 {name=xgatea VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -20 0 0 {name=l31 lab=clk_a}
C {lab_pin.sym} 540 20 0 0 {name=l32 lab=en_a}
C {lab_pin.sym} 660 0 0 0 {name=l33 lab=gate_a_n}
T {clock on the input nearest the output} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 400 0 0 {name=xgateb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l34 lab=clk_b}
C {lab_pin.sym} 540 420 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} 660 400 0 0 {name=l36 lab=gate_b_n}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 200 0 0 {name=xmerge VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 180 0 0 {name=l37 lab=gate_a_n}
C {lab_pin.sym} 840 220 0 0 {name=l38 lab=gate_b_n}
C {lab_pin.sym} 960 200 0 0 {name=l39 lab=merged}
T {double width to drive the inverter below} 940 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 200 0 0 {name=xpredrive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 200 0 0 {name=l40 lab=merged}
C {lab_pin.sym} 1240 200 0 0 {name=l41 lab=drive_n}
T {fanout of about four into the output stage} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MPout w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l42 lab=clk_out}
C {lab_pin.sym} 1520 70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l44 lab=drive_n}
C {lab_pin.sym} 1520 100 0 0 {name=l45 lab=vdd}
T {ratio set for equal rise and fall into 200 fF; drawn, about 2.3 ohm from its drains to clk_out (contacts, two Via1 cuts a drain, Metal2 straps), 0.5 ps with the 200 fF root} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNout w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l46 lab=clk_out}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=drive_n}
C {lab_pin.sym} 1520 300 0 0 {name=l49 lab=vss}
T {drawn, about 3.0 ohm from its drains to clk_out, as for MPout, 0.6 ps with the 200 fF root} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1800 0 0 0 {name=xdecap1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1800 100 0 0 {name=xdecap2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_8.sym} 1800 200 0 0 {name=xdecap3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_4.sym} 1800 300 0 0 {name=xdecap4 VDD=vdd VSS=vss prefix=sg13g2_}
T {decap cells close the rows beside the output stage, whose edges draw the most current} 1860 -60 0 0 0.2 0.2 {}
