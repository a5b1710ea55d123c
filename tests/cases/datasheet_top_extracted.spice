* clorail_top, extracted
.subckt clorail_top vdd vss ref_in
X0 vdd ref_in net1 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
X16 xpll_xcp_dump vss cap_cmim l=26u w=26u
X21 xpll_xosc_ring3 xpll_xosc_sw31 cap_cmim l=13.8u w=12.2u
X218 xpll_xlf_mid vss cap_cmim l=57.7u w=57.7u m=16
Rfloat0 net1 0 1e15
C0 ref_in vss 2.1f
.ends
