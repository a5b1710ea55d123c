* tile top for the wire-load tests, one more block on the loop's output

.subckt clorail_top vdd vss a tile
xpll vdd vss a out clorail_pll
xlast vdd vss out tile clorail_third
xwires vss tile clorail_top_wires
.ends clorail_top
