# typical corner of the schematic loop: a ring gaining 3.6 times its frequency per volt,
# bands 7.6% apart, the pump's currents at every trim code from benches/blocks/cp_current.sp at typ
f_ref_hz = 50e6
vdd = 1.2
prescale = 4
pfd_reset_s = 0.39e-9

[filter]
r_ohm = 6500
c1_f = 80e-12
c2_f = 1.5e-12

[preset]
v = [0.518, 0.614, 0.709, 0.804]
r_ohm = 1200

[pump]
icp_a = [5.838e-06, 6.701e-06, 7.56e-06, 8.417e-06, 9.271e-06, 1.012e-05, 1.097e-05, 1.182e-05,
         1.267e-05, 1.351e-05, 1.435e-05, 1.519e-05, 1.603e-05, 1.687e-05, 1.77e-05, 1.854e-05]
hold_leak_a = 0.5e-9

[regulator]
poles_hz = [80e6]

[bands]
vc_v = [0.45, 0.55, 0.65, 0.75, 0.85]
f_hz = [
    [179.2e6, 409.6e6, 640.0e6, 870.4e6, 1100.8e6],
    [165.6e6, 378.5e6, 591.4e6, 804.2e6, 1017.1e6],
    [153.0e6, 349.7e6, 546.4e6, 743.1e6, 939.8e6],
    [141.4e6, 323.1e6, 504.9e6, 686.6e6, 868.4e6],
    [130.6e6, 298.6e6, 466.5e6, 634.5e6, 802.4e6],
    [120.7e6, 275.9e6, 431.1e6, 586.2e6, 741.4e6],
    [111.5e6, 254.9e6, 398.3e6, 541.7e6, 685.1e6],
    [103.0e6, 235.5e6, 368.0e6, 500.5e6, 633.0e6],
]
