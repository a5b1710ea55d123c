* clorail_top: the loop and the clock mux of one tile

.subckt clorail_top vdd vss ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold
+ n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] pfd_rst sel mux_escape mux_rstb clk_tile clk_pll clk_pre fb

* loop
xpll vdd vss ref_in en ff_en band[0] band[1] band[2] trim[0] trim[1] trim[2] trim[3] hold
+ n[0] n[1] n[2] n[3] div_rstb preset psel[0] psel[1] clk_pll fb vc vreg ref pfd_rst clk_pre clorail_pll

* tile clock; as drawn, clk_pll reaches the mux through about 102 ohm and clk_tile the
* edge through about 15 ohm
xmux vdd vss ref clk_pll sel mux_escape mux_rstb clk_tile clorail_mux

* the mux's control and output wiring as drawn (ref and clk_pll are loaded whole in clorail_pll)
xwires vss sel mux_escape mux_rstb clk_tile clorail_top_wires
.ends clorail_top
