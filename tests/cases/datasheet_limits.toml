kind = "models"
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
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "range_high"
figure = "vco.range_high_mhz"
min = 600
unit = "MHz"
about = "highest frequency of the band set"

[[spec]]
name = "pushing_cancel"
figure = "psr_cancel.pushing_mhz_per_v"
max = 40
unit = "MHz/V"
about = "pushing, cancellation on"

[[spec]]
name = "pushing_fallback"
figure = "psr_fallback.pushing_mhz_per_v"
max = 120
unit = "MHz/V"
about = "pushing, cancellation off"

[[spec]]
name = "pushing_cancel_mismatch"
figure = "psr_mismatch.pushing_mhz_per_v"
max = 40
unit = "MHz/V"
samples = 10
corners = ["typ", "slow"]
reason = "mismatch is sampled at two corners"
about = "pushing, cancellation on, ten samples"

[[spec]]
name = "reference_spur"
figure = "pump.spur_dbc"
max = -35
unit = "dBc"
stretch = true
about = "reference spur | from the pump bench"

[[spec]]
name = "pump_match"
figure = "pump.mismatch_pct"
max = 10
unit = "%"
samples = 10
about = "up and down current mismatch"

[[spec]]
name = "lock_typ"
figure = "loop.phase_error_ps"
max = 100
unit = "ps"
corners = ["typ"]
reason = "the first loop is closed at typ"
about = "largest phase error"

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 100
unit = "ps"
about = "largest phase error"

[[spec]]
name = "slew_overshoot"
figure = "model.slew_overshoot_pct"
max = 1
unit = "%"
about = "slew overshoot"

[[spec]]
name = "slew_settle"
figure = "model.slew_settle_us"
max = 5
unit = "us"
about = "slew settling"

[[spec]]
name = "warm_relock"
figure = "model.warm_relock_us"
max = 2.5
unit = "us"
about = "warm relock"
