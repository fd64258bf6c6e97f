kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8


[[spec]]
name = "amp_gain"
figure = "amp.gain_db"
cell = "sbamp"
min = 38
unit = "dB"
