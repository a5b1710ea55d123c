# made by benches/ctrl_tb/plants.py from plant_nominal.toml: twice the relative gain, so N = 6 needs a trim more than 15% below code 0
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
    [-2.816e+08, 1.792e+08, 6.4e+08, 1.1008e+09, 1.5616e+09],
    [-2.602e+08, 1.656e+08, 5.914e+08, 1.017e+09, 1.4428e+09],
    [-2.404e+08, 1.53e+08, 5.464e+08, 9.398e+08, 1.3332e+09],
    [-2.221e+08, 1.413e+08, 5.049e+08, 8.683e+08, 1.2319e+09],
    [-2.053e+08, 1.307e+08, 4.665e+08, 8.025e+08, 1.1383e+09],
    [-1.897e+08, 1.207e+08, 4.311e+08, 7.413e+08, 1.0517e+09],
    [-1.753e+08, 1.115e+08, 3.983e+08, 6.851e+08, 9.719e+08],
    [-1.62e+08, 1.03e+08, 3.68e+08, 6.33e+08, 8.98e+08],
]
