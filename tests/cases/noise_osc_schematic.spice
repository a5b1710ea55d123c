* oscillator cell as the schematic netlists it, cut down to its pass device, one stage and a tap
.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
XMPASS vreg gate vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1
XCDEC1 vreg vss cap_cmim w=65u l=65u m=1
XMPR1 ring2 ring1 vreg vreg sg13_lv_pmos w=80u l=0.26u ng=16 m=1
XMNR1 ring2 ring1 vss vss sg13_lv_nmos w=40u l=0.26u ng=8 m=1
XMPT osc ring1 vreg vreg sg13_lv_pmos w=1.65u l=0.13u ng=1 m=1
.ends
