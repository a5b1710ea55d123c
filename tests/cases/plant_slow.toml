# made by benches/ctrl_tb/plants.py from plant_nominal.toml: slow-like, bands 0.76 times as fast at 1.14 V, passives 10% up, the pump at slow
f_ref_hz = 5e+07
vdd = 1.14
prescale = 4
pfd_reset_s = 3.9e-10

[filter]
r_ohm = 7150
c1_f = 8.8e-11
c2_f = 1.65e-12

[preset]
v = [0.4921, 0.5833, 0.6735, 0.7638]
r_ohm = 1200

[pump]
icp_a = [4.985e-06, 5.72e-06, 6.453e-06, 7.184e-06, 7.912e-06, 8.638e-06, 9.361e-06, 1.008e-05, 1.08e-05, 1.152e-05, 1.223e-05, 1.294e-05, 1.365e-05, 1.435e-05, 1.504e-05, 1.573e-05]
hold_leak_a = 5e-10

[regulator]
poles_hz = [8e+07]

[bands]
vc_v = [0.45, 0.55, 0.65, 0.75, 0.85]
f_hz = [
    [1.36192e+08, 3.11296e+08, 4.864e+08, 6.61504e+08, 8.36608e+08],
    [1.25856e+08, 2.8766e+08, 4.49464e+08, 6.11192e+08, 7.72996e+08],
    [1.1628e+08, 2.65772e+08, 4.15264e+08, 5.64756e+08, 7.14248e+08],
    [1.07464e+08, 2.45556e+08, 3.83724e+08, 5.21816e+08, 6.59984e+08],
    [9.9256e+07, 2.26936e+08, 3.5454e+08, 4.8222e+08, 6.09824e+08],
    [9.1732e+07, 2.09684e+08, 3.27636e+08, 4.45512e+08, 5.63464e+08],
    [8.474e+07, 1.93724e+08, 3.02708e+08, 4.11692e+08, 5.20676e+08],
    [7.828e+07, 1.7898e+08, 2.7968e+08, 3.8038e+08, 4.8108e+08],
]
