# made by benches/ctrl_tb/plants.py from plant_nominal.toml: 1.9 times the relative gain, so N = 6 needs a trim more than 15% below code 0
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
icp_a = [5.323e-06, 6.032e-06, 6.742e-06, 7.452e-06, 8.161e-06, 8.871e-06, 9.581e-06, 1.029e-05, 1.1e-05, 1.171e-05, 1.242e-05, 1.313e-05, 1.384e-05, 1.455e-05, 1.526e-05, 1.597e-05]
hold_leak_a = 5e-10

[regulator]
poles_hz = [8e+07]

[bands]
vc_v = [0.45, 0.55, 0.65, 0.75, 0.85]
f_hz = [
    [-2.3552e+08, 2.0224e+08, 6.4e+08, 1.07776e+09, 1.51552e+09],
    [-2.1762e+08, 1.8689e+08, 5.914e+08, 9.9572e+08, 1.40023e+09],
    [-2.0106e+08, 1.7267e+08, 5.464e+08, 9.2013e+08, 1.29386e+09],
    [-1.8575e+08, 1.5948e+08, 5.049e+08, 8.5013e+08, 1.19555e+09],
    [-1.7171e+08, 1.4749e+08, 4.665e+08, 7.857e+08, 1.10471e+09],
    [-1.5866e+08, 1.3622e+08, 4.311e+08, 7.2579e+08, 1.02067e+09],
    [-1.4662e+08, 1.2584e+08, 3.983e+08, 6.7076e+08, 9.4322e+08],
    [-1.355e+08, 1.1625e+08, 3.68e+08, 6.1975e+08, 8.715e+08],
]
