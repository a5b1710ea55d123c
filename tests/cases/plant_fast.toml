# made by benches/ctrl_tb/plants.py from plant_nominal.toml: fast-like, bands 1.3 times as fast with 1.35 times the relative gain at 1.26 V, passives 10% down, the pump at fast
f_ref_hz = 5e+07
vdd = 1.26
prescale = 4
pfd_reset_s = 3.9e-10

[filter]
r_ohm = 5850
c1_f = 7.2e-11
c2_f = 1.35e-12

[preset]
v = [0.5439, 0.6447, 0.7444, 0.8442]
r_ohm = 1200

[pump]
icp_a = [6.904e-06, 7.921e-06, 8.934e-06, 9.944e-06, 1.095e-05, 1.195e-05, 1.296e-05, 1.396e-05, 1.495e-05, 1.595e-05, 1.694e-05, 1.793e-05, 1.892e-05, 1.991e-05, 2.09e-05, 2.188e-05]
hold_leak_a = 5e-10

[regulator]
poles_hz = [8e+07]

[bands]
vc_v = [0.45, 0.55, 0.65, 0.75, 0.85]
f_hz = [
    [2.3296e+07, 4.27648e+08, 8.32e+08, 1.23635e+09, 1.6407e+09],
    [2.1541e+07, 3.9518e+08, 7.6882e+08, 1.14228e+09, 1.51592e+09],
    [1.9903e+07, 3.65112e+08, 7.1032e+08, 1.05553e+09, 1.40074e+09],
    [1.84275e+07, 3.37311e+08, 6.5637e+08, 9.75254e+08, 1.29431e+09],
    [1.69455e+07, 3.11786e+08, 6.0645e+08, 9.0129e+08, 1.19595e+09],
    [1.5678e+07, 2.88054e+08, 5.6043e+08, 8.3263e+08, 1.10501e+09],
    [1.4456e+07, 2.66123e+08, 5.1779e+08, 7.69457e+08, 1.02112e+09],
    [1.3325e+07, 2.45862e+08, 4.784e+08, 7.10938e+08, 9.43475e+08],
]
