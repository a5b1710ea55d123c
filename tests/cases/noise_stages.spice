* an inverter into a clocked transmission gate with a keeper, inside a second cell
.subckt inverter y a vdd vss
XN y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
.subckt latch q d clk vdd vss
xclk clkb clk vdd vss inverter
XNT d clk store vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XPT d clkb store vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xout q store vdd vss inverter
XNK store clkb mid vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XNF mid q vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XWIRE store vss cparasitic c=1f
.ends
