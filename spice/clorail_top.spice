* clorail_top: the loop and the clock mux of one tile

.subckt clorail_top vdd vss ref_in en ff_en band0 band1 band2 trim0 trim1 trim2 trim3 hold
+ n0 n1 n2 n3 rstb preset psel0 psel1 pfd_rst sel escape mux_rstb clk_tile clk_pll clk_pre fb vc vreg

* loop
xpll vdd vss ref_in en ff_en band0 band1 band2 trim0 trim1 trim2 trim3 hold
+ n0 n1 n2 n3 rstb preset psel0 psel1 clk_pll fb vc vreg ref pfd_rst clk_pre clorail_pll

* tile clock
xmux vdd vss ref clk_pll sel escape mux_rstb clk_tile clorail_mux

* routing to and from the mux, estimated before layout
xwmuxa ref vss cparasitic c=5f
xwmuxb clk_pll vss cparasitic c=10f
xwtile clk_tile vss cparasitic c=10f
.ends clorail_top
