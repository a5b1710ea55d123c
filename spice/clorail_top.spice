* clorail_top: the loop and the clock mux of one tile

.subckt clorail_top vdd vss ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold
+ n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] pfd_rst sel mux_escape mux_rstb clk_tile clk_pll clk_pre fb

* loop
xpll vdd vss ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold
+ n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] clk_pll fb vc vreg ref pfd_rst clk_pre clorail_pll

* tile clock
xmux vdd vss ref clk_pll sel mux_escape mux_rstb clk_tile clorail_mux

* routing to and from the mux, estimated before layout
xwmuxa ref vss cparasitic c=5f
xwmuxb clk_pll vss cparasitic c=10f
xwtile clk_tile vss cparasitic c=10f
.ends clorail_top
