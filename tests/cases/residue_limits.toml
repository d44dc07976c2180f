kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27
params = { vddd = 1.20 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vddd = 1.14 }

[[spec]]
name = "core_f3"
figure = "ring.f3_ghz"
min = 118
max = 134
unit = "GHz"
