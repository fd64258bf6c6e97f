kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "amp_gain"

cell = "sbamp"
min = 38
unit = "dB"
