* two-block loop top for the wire-load tests

.subckt clorail_pll vdd vss a out
xsource vdd vss a mid clorail_first
xsink vdd vss mid out clorail_second
xwires vss a mid out
+ clorail_pll_wires
.ends clorail_pll
