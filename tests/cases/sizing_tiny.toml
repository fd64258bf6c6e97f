[tiny]
trim_bits = 2
n_w = 1.5
n_l = 0.15
fingers = 4

[load]
r = 10e3
