kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[spec]]
name = "core_f3"
figure = "ring.f3_ghz"
min = 118
unit = "GHz"
