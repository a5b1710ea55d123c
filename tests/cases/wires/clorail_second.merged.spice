* clorail_second, extracted by Magic
.subckt clorail_second vdd vss in out
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
C0 in vss 3f
C1 out vdd 1f
.ends
