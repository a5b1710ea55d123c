* clorail_first, extracted by Magic
.subckt clorail_first vdd vss in out
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
C0 in vss 1f
C1 out vss 2f
C2 in out 0.5f
.ends
