# made by benches/ctrl_tb/plants.py from plant_nominal.toml: 1.8 times the relative gain, so N = 6 needs a trim more than 15% below code 0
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
    [-1.8944e+08, 2.2528e+08, 6.4e+08, 1.05472e+09, 1.46944e+09],
    [-1.7504e+08, 2.0818e+08, 5.914e+08, 9.7444e+08, 1.35766e+09],
    [-1.6172e+08, 1.9234e+08, 5.464e+08, 9.0046e+08, 1.25452e+09],
    [-1.494e+08, 1.7766e+08, 5.049e+08, 8.3196e+08, 1.1592e+09],
    [-1.3812e+08, 1.6428e+08, 4.665e+08, 7.689e+08, 1.07112e+09],
    [-1.2762e+08, 1.5174e+08, 4.311e+08, 7.1028e+08, 9.8964e+08],
    [-1.1794e+08, 1.4018e+08, 3.983e+08, 6.5642e+08, 9.1454e+08],
    [-1.09e+08, 1.295e+08, 3.68e+08, 6.065e+08, 8.45e+08],
]
