kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "top_ref_pulse"
figure = "top.ref_pulse_pct"
min = 45
unit = "%"
about = "shorter pulse of clk_tile on the reference"
