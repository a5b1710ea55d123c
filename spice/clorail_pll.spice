* clorail_pll: the loop, every block as its leaf cell

.subckt clorail_pll vdd vss ref_in en ff_en band0 band1 band2 trim0 trim1 trim2 trim3 hold
+ n0 n1 n2 n3 rstb preset psel0 psel1 clk_pll fb vc vreg ref pfd_rst clk_pre

* reference input; ref_in as drawn in clorail_top: about 36 ohm
xrefbuf ref ref_in vdd vss sg13g2_buf_2

* bias
xbias vdd vss en ib_cp ib_reg ib_buf clorail_bias

* phase detector, pump and filter; vc as drawn in clorail_top: about 115 ohm from the pump
* to the filter and 63 ohm on to the amplifier
xpfd vdd vss ref fb pfd_rst up upb dn dnb clorail_pfd
xcp vdd vss up upb dn dnb hold trim0 trim1 trim2 trim3 ib_cp vc clorail_cp
xlf vdd vss vc preset psel0 psel1 clorail_lf

* regulated ring; the amplifier senses vreg through about 3 ohm of the drawing
xreg vdd vss vc vreg gate ff_en en ib_reg clorail_regamp
xosc vdd vss gate vreg band0 band1 band2 osc oscb clorail_osc
xbuf vdd vss vreg osc oscb ib_buf clk_pll clorail_lvlbuf

* feedback divider; clk_pll as drawn in clorail_top: about 128 ohm from the level buffer
xdiv vdd vss clk_pll n0 n1 n2 n3 rstb fb clk_pre clorail_div

* routing between blocks as drawn in clorail_top, from spice/clorail_wires.spice
xwires vss ref ref_in en ib_cp ib_reg ib_buf fb pfd_rst up upb dn dnb hold trim0 trim1 trim2 trim3
+ vc preset psel0 psel1 vreg gate ff_en band0 band1 band2 osc oscb clk_pll n0 n1 n2 n3 rstb clk_pre
+ clorail_pll_wires
.ends clorail_pll
