[clock]
fs_hz = 20e6


[supply]
vdd = 1.8

[amplifier]
load_f = 45e-15
trim_target_ua = 8.0
trim_temp = 27
trim_vdd = 1.8

[converter]
bits = 10
inputs = [0.25, 0.5, 0.75]
calibration = [0.15, 0.85]

[guard]
amp_gain_db = 1.0
amp_ugf_fraction = 0.15
supply_current_ua = 1.0
area_fraction = 0.2
