# made by benches/ctrl_tb/plants.py from plant_nominal.toml: band 1 flat at 588 MHz above 0.75 V, 2% under 600 MHz
f_ref_hz = 5e+07
vdd = 1.2
prescale = 4
pfd_reset_s = 3.9e-10

[filter]
r_ohm = 6500
c1_f = 8e-11
c2_f = 1.5e-12

[preset]
v = [0.518, 0.614, 0.709, 0.804]
r_ohm = 1200

[pump]
icp_a = [5.838e-06, 6.701e-06, 7.56e-06, 8.417e-06, 9.271e-06, 1.012e-05, 1.097e-05, 1.182e-05, 1.267e-05, 1.351e-05, 1.435e-05, 1.519e-05, 1.603e-05, 1.687e-05, 1.77e-05, 1.854e-05]
hold_leak_a = 5e-10

[regulator]
poles_hz = [8e+07]

[bands]
vc_v = [0.45, 0.55, 0.65, 0.75, 0.85]
f_hz = [
    [1.792e+08, 4.096e+08, 6.4e+08, 8.704e+08, 1.1008e+09],
    [1.656e+08, 3.785e+08, 5.6e+08, 5.88e+08, 5.88e+08],
    [1.53e+08, 3.497e+08, 5.464e+08, 7.431e+08, 9.398e+08],
    [1.414e+08, 3.231e+08, 5.049e+08, 6.866e+08, 8.684e+08],
    [1.306e+08, 2.986e+08, 4.665e+08, 6.345e+08, 8.024e+08],
    [1.207e+08, 2.759e+08, 4.311e+08, 5.862e+08, 7.414e+08],
    [1.115e+08, 2.549e+08, 3.983e+08, 5.417e+08, 6.851e+08],
    [1.03e+08, 2.355e+08, 3.68e+08, 5.005e+08, 6.33e+08],
]
