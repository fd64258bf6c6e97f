kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "amp_gain"
figure = "amp.gain_db"
cell = "sbamp"
min = 38
corners = ["ss_27"]
unit = "dB"
