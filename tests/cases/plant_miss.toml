# made by benches/ctrl_tb/plants.py from plant_nominal.toml: bands at half speed, so no band reaches 600 MHz at the highest preset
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
    [8.96e+07, 2.048e+08, 3.2e+08, 4.352e+08, 5.504e+08],
    [8.28e+07, 1.8925e+08, 2.957e+08, 4.021e+08, 5.0855e+08],
    [7.65e+07, 1.7485e+08, 2.732e+08, 3.7155e+08, 4.699e+08],
    [7.07e+07, 1.6155e+08, 2.5245e+08, 3.433e+08, 4.342e+08],
    [6.53e+07, 1.493e+08, 2.3325e+08, 3.1725e+08, 4.012e+08],
    [6.035e+07, 1.3795e+08, 2.1555e+08, 2.931e+08, 3.707e+08],
    [5.575e+07, 1.2745e+08, 1.9915e+08, 2.7085e+08, 3.4255e+08],
    [5.15e+07, 1.1775e+08, 1.84e+08, 2.5025e+08, 3.165e+08],
]
