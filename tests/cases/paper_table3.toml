# Inputs and printed figures of "A Low-power Incremental Delta-Sigma ADC for CMOS Image Sensors"
# (Lee, Kim, Lee), Section IV, Table III and the design's column of Table II (FOM_A). The supply
# current is the 16.4 uA of Section I. Inputs are in SI units. Printed figures are strings in the
# paper's units, so their digits set the precision of the comparison.

fs_hz = 20e6
current_a = 16.4e-6
vdd = 1.8
area_mm2 = 0.0018656
power_uw = "29.5"

[[mode]]
osr = 64
sndr_db = 57.7
bandwidth_khz = "156.25"
enob_bits = "9.3"
fom_fj = "151"
fom_area_fj_mm2 = "0.281"

[[mode]]
osr = 128
sndr_db = 62.3
bandwidth_khz = "78.125"
enob_bits = "10.1"
fom_fj = "177"
