* clorail_top, extracted by Magic
.subckt clorail_top vdd vss a tile
X0 xpll_mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X1 out xpll_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X2 tile out vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Cw0 a vss 11f
Cw1 a xpll_mid 0.5f
Cw2 xpll_mid vss 12f
Cw3 out vss 10f
Cw4 out vdd 1f
Cw5 out xpll_mid 2f
Cw6 tile vss 1.5f
.ends
