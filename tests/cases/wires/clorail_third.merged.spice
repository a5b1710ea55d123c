* clorail_third, extracted by Magic
.subckt clorail_third vdd vss in out
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
C0 in vss 4f
C1 out vss 1f
.ends
