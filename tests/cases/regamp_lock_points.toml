# The ring's average load at the 600 MHz lock point of each corner, as the loop bench's regulator
# deck found it in the CI run of f45f3b8 (extracted ring): vc in V, rload in ohm, vload in V.
# ib_ua is the current that clorail_bias gives the amplifier at the corner, in uA, as
# benches/blocks/regamp_loop.sp prints it on the schematic bias (python3 -m clorail.run, each corner).

[typ]
ib_ua = 10.1378
vc = 0.63425
rload = 117.591
vload = 0.602439

[slow]
ib_ua = 12.2966
vc = 0.66002
rload = 171.722
vload = 0.552164

[fast]
ib_ua = 9.44586
vc = 0.66107
rload = 88.8889
vload = 0.605342
