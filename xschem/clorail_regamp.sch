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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBIAS w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA diode, mirror reference} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MTAIL w=80u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40x, 400 uA for 2.6 mS a side} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=l15 lab=off}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MEN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail off while en is low} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l17 lab=off}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MIN1 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um against flicker} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=vfb}
C {lab_pin.sym} 800 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MIN2 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=vc}
C {lab_pin.sym} 1060 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MLD1 w=60u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, low gm, for noise} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 1320 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MLD2 w=60u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 1540 0 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1580 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass device off while en is low} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 30 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 1800 0 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1840 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RFB1 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vfb = 0.75 vreg} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 0 290 0 0 {name=l42 lab=vfb}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=RFB2 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 0 {name=l43 lab=vfb}
C {lab_pin.sym} 260 290 0 0 {name=l44 lab=div1}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RFB3 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l45 lab=div1}
C {lab_pin.sym} 520 290 0 0 {name=l46 lab=div2}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=RFB4 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l47 lab=div2}
C {lab_pin.sym} 780 290 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=CLAG1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {lag zero near 10 MHz} 1080 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 230 0 0 {name=l49 lab=lag}
C {lab_pin.sym} 1040 290 0 0 {name=l50 lab=gate}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=RLAG w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the mid-band gain} 1340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 290 0 0 {name=l52 lab=lag}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MFFP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l53 lab=ffb}
C {lab_pin.sym} 1540 260 0 0 {name=l54 lab=ff_en}
C {lab_pin.sym} 1580 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=MFFN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=ffb}
C {lab_pin.sym} 1800 260 0 0 {name=l58 lab=ff_en}
C {lab_pin.sym} 1840 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1840 260 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MFFP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ties cff to vdd while ff_en is high} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=ffdrive}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=ffb}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MFFN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l65 lab=ffdrive}
C {lab_pin.sym} 240 520 0 0 {name=l66 lab=ffb}
C {lab_pin.sym} 280 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=CFF1 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
T {0.75 pF leads vreg against the loop's lag} 560 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 490 0 0 {name=l69 lab=ffdrive}
C {lab_pin.sym} 520 550 0 0 {name=l70 lab=div2}
C {sg13g2_pr/cap_cpara.sym} 780 520 0 0 {name=CW_tail model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 780 550 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 520 0 0 {name=CW_off model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l73 lab=off}
C {lab_pin.sym} 1040 550 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=CW_mirror model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l75 lab=mirror}
C {lab_pin.sym} 1300 550 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 520 0 0 {name=CW_vfb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 490 0 0 {name=l77 lab=vfb}
C {lab_pin.sym} 1560 550 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 520 0 0 {name=CW_div1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l79 lab=div1}
C {lab_pin.sym} 1820 550 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW_div2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l81 lab=div2}
C {lab_pin.sym} 0 810 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 780 0 0 {name=CW_lag model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l83 lab=lag}
C {lab_pin.sym} 260 810 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 780 0 0 {name=CW_ffb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l85 lab=ffb}
C {lab_pin.sym} 520 810 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 780 0 0 {name=CW_ffdrive model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l87 lab=ffdrive}
C {lab_pin.sym} 780 810 0 0 {name=l88 lab=vss}
