v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {opin.sym} -400 90 0 0 {name=p4 lab=ib_cp}
C {opin.sym} -400 120 0 0 {name=p5 lab=ib_reg}
C {opin.sym} -400 150 0 0 {name=p6 lab=ib_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP3 w=12u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long l for mirror match; 3 um fingers, so the five devices of pbias sit in common centroid in one row} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP4 w=12u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mp3} 190 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit device, moderate inversion} 350 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN2 w=16u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4x mn1} 510 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=rsrc}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RS w=1e-6 l=37.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets 10 uA at typ; drawn, MN2's sources reach RS over about 37 ohm, most of it in single Via1 and Via2 cuts at 9 ohm each, 0.4% of RS, which the capacitance-only extraction leaves out and which would lower the outputs by about 0.8%} 670 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=rsrc}
C {lab_pin.sym} 640 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPO1 w=12u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies of mp4, 10 uA each} 30 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=ib_cp}
C {lab_pin.sym} 20 260 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=MPO2 w=12u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 140 260 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 180 290 0 0 {name=l25 lab=ib_reg}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MPO3 w=12u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 300 260 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=ib_buf}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 480 260 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {pbias follows vdd; vdd on the bottom plate, which lies over the rows} 510 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 230 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 480 290 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 580 260 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {quiet nbias; vss on the bottom plate, which lies over the rows} 610 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 230 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 580 290 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MS1 w=0.3u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, long l} 30 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 20 550 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 20 520 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=MS2 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears kick once the core carries 8 times MS1's current: 1/8 of mn1, so the injector holds until the core is near its own current; at 4/2 it let go at 0.2 uA and the start took 0.53 us at slow (bias bench, schematic), 0.29 us at 1/4} 190 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 490 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 140 520 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 180 550 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 180 520 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injector} 350 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 490 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 300 520 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 340 550 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 340 520 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 30 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 810 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 20 780 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 780 0 0 {name=MNI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=l51 lab=enb}
C {lab_pin.sym} 140 780 0 0 {name=l52 lab=en}
C {lab_pin.sym} 180 810 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 180 780 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MD1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off state} 350 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 750 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l56 lab=en}
C {lab_pin.sym} 340 810 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 340 780 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 780 0 0 {name=MD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 460 780 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 500 810 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MD3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l63 lab=kick}
C {lab_pin.sym} 620 780 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 660 810 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l66 lab=vss}
