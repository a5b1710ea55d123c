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
name = "osc_range_high"
figure = "osc.range_high_mhz"
min = 600
unit = "MHz"
about = "highest frequency of the drawn ring"
