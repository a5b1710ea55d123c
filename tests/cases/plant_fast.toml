# made by benches/ctrl_tb/plants.py from plant_nominal.toml: fast-like, bands 1.3 times as fast with 1.2 times the relative gain at 1.26 V, passives 10% down, the pump at fast, so N = 6 clamps at code 0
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
    [1.13152e+08, 4.72576e+08, 8.32e+08, 1.19142e+09, 1.55085e+09],
    [1.04572e+08, 4.36696e+08, 7.6882e+08, 1.10079e+09, 1.43291e+09],
    [9.6616e+07, 4.03468e+08, 7.1032e+08, 1.01717e+09, 1.32402e+09],
    [8.931e+07, 3.72762e+08, 6.5637e+08, 9.39822e+08, 1.22343e+09],
    [8.2446e+07, 3.44526e+08, 6.0645e+08, 8.6853e+08, 1.13045e+09],
    [7.6206e+07, 3.18318e+08, 5.6043e+08, 8.02386e+08, 1.0445e+09],
    [7.0382e+07, 2.94086e+08, 5.1779e+08, 7.41494e+08, 9.65198e+08],
    [6.5e+07, 2.717e+08, 4.784e+08, 6.851e+08, 8.918e+08],
]
