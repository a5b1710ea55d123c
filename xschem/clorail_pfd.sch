v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 90 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 105 0 0 {name=p9 lab=rst}
C {opin.sym} -400 120 0 0 {name=p5 lab=up}
C {opin.sym} -400 150 0 0 {name=p6 lab=upb}
C {opin.sym} -400 180 0 0 {name=p7 lab=dn}
C {opin.sym} -400 210 0 0 {name=p8 lab=dnb}
C {sg13g2_stdcells/sg13g2_tiehi.sym} 0 0 0 0 {name=xtie VDD=vdd VSS=vss prefix=sg13g2_ embed=true}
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
T {d held high} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=high}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 260 0 0 0 {name=xflopup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 170 -20 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 170 0 0 0 {name=l3 lab=high}
C {lab_pin.sym} 170 20 0 0 {name=l4 lab=rstb}
C {lab_pin.sym} 350 -20 0 0 {name=l5 lab=qup}
C {lab_pin.sym} 350 0 0 0 {name=l6 lab=qupb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 0 0 0 {name=xflopdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 430 -20 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 430 0 0 0 {name=l8 lab=high}
C {lab_pin.sym} 430 20 0 0 {name=l9 lab=rstb}
C {lab_pin.sym} 610 -20 0 0 {name=l10 lab=qdn}
C {lab_pin.sym} 610 0 0 0 {name=l11 lab=qdnb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 260 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 240 0 0 {name=l12 lab=qup}
C {lab_pin.sym} -60 280 0 0 {name=l13 lab=qdn}
C {lab_pin.sym} 60 260 0 0 {name=l14 lab=rst0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 260 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_}
T {reset delay against dead zone} 290 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 260 0 0 {name=l15 lab=rst0}
C {lab_pin.sym} 300 260 0 0 {name=l16 lab=rst1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 520 260 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_}
T {rst enters at the last stage, on the pmos at the supply end. This adds 3 ps to the reset pulse, where a gate in the first or second stage adds 11 to 16 ps.} 420 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 240 0 0 {name=l71 lab=rst}
C {lab_pin.sym} 460 280 0 0 {name=l17 lab=rst1}
C {lab_pin.sym} 580 260 0 0 {name=l18 lab=rstb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
T {two inverters to the true output} 30 460 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 520 0 0 {name=l19 lab=qup}
C {lab_pin.sym} 40 520 0 0 {name=l20 lab=upmid}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 520 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 520 0 0 {name=l21 lab=upmid}
C {lab_pin.sym} 300 520 0 0 {name=l22 lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MNup w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate matches one inverter} 550 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 490 0 0 {name=l23 lab=uppass}
C {lab_pin.sym} 500 520 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 540 550 0 0 {name=l25 lab=qup}
C {lab_pin.sym} 540 520 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=MPup w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l27 lab=qup}
C {lab_pin.sym} 660 520 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 700 550 0 0 {name=l29 lab=uppass}
C {lab_pin.sym} 700 520 0 0 {name=l30 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 520 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 520 0 0 {name=l31 lab=uppass}
C {lab_pin.sym} 880 520 0 0 {name=l32 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 780 0 0 {name=xdn1 VDD=vdd VSS=vss prefix=sg13g2_}
T {two inverters to the true output} 30 720 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 780 0 0 {name=l33 lab=qdn}
C {lab_pin.sym} 40 780 0 0 {name=l34 lab=dnmid}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 780 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 780 0 0 {name=l35 lab=dnmid}
C {lab_pin.sym} 300 780 0 0 {name=l36 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MNdn w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate matches one inverter} 550 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 750 0 0 {name=l37 lab=dnpass}
C {lab_pin.sym} 500 780 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 540 810 0 0 {name=l39 lab=qdn}
C {lab_pin.sym} 540 780 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 780 0 0 {name=MPdn w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 0 {name=l41 lab=qdn}
C {lab_pin.sym} 660 780 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 700 810 0 0 {name=l43 lab=dnpass}
C {lab_pin.sym} 700 780 0 0 {name=l44 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 780 0 0 {name=xdn3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 780 0 0 {name=l45 lab=dnpass}
C {lab_pin.sym} 880 780 0 0 {name=l46 lab=dnb}

C {sg13g2_stdcells/sg13g2_decap_4.sym} 0 1040 0 0 {name=xdecap1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_decap_4.sym} 240 1040 0 0 {name=xdecap2 VDD=vdd VSS=vss prefix=sg13g2_}
T {one decap at each end of the row closes it and holds the rails through each flip-flop's edge} -70 980 0 0 0.2 0.2 {}
T {drawn: qup and qdn each run 24.4 um of 0.3 um Metal3 to the reset nand, with one Via1 and one Via2 cut at every pin, up to 45 ohm in series with their 6 fF; rstb runs 13.5 um, up to 45 ohm with its 10 fF. Each is under 0.5 ps, so no resistor stands for them} -400 260 0 0 0.2 0.2 {}
