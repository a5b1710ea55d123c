* oscillator cell as the finger merge writes it from the extraction, cut down; the pass device is
* X2, listed after a ring device, with its drain and source the other way round from the schematic
* clorail_osc, extracted by Magic
.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
X1 vreg ring2 ring3 vreg sg13_lv_pmos w=80u l=0.26u ng=16 ad=16.7p as=15.2p pd=96.68u ps=86.08u pre_layout=0
X2 vdd gate vreg vdd sg13_lv_pmos w=320u l=0.13u ng=64 ad=60.8p as=62.3p
+ pd=344.32u ps=354.92u pre_layout=0
X3 vreg vss cap_cmim l=65u w=65u
X20 ring1 gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X21 vreg band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
C0 vreg vss 1.2e-15
.ends
