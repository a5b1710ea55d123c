# The ring's average load at the 600 MHz lock point of each corner, as the loop bench's regulator
# deck found it in the CI run of f45f3b8 (extracted ring): vc in V, rload in ohm, vload in V.

[typ]
vc = 0.63425
rload = 117.591
vload = 0.602439

[slow]
vc = 0.66002
rload = 171.722
vload = 0.552164

[fast]
vc = 0.66107
rload = 88.8889
vload = 0.605342
