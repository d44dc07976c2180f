kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85

[[spec]]
name = "f3"
about = "Output third-harmonic frequency"
figure = "cal.f3_ghz"
min = 118
max = 134
unit = "GHz"

[[spec]]
name = "swing_error"
about = "Core swing error"
figure = "cal.swing_error_pct"
max = 15
unit = "%"

[[spec]]
name = "fundamental_rejection"
about = "Fundamental below the third harmonic"
figure = "cal.h1_rejection_db"
min = 15
unit = "dB"
samples = 3

[[spec]]
name = "comparator_offset"
about = "Comparator offset sigma"
figure = "comparator.offset_mv"
statistic = "sigma"
samples = 30
max = 5
unit = "mV"

[[spec]]
name = "startup"
about = "Enable to 90 % swing"
figure = "startup.t90_ns"
max = 2
unit = "ns"
corners = ["ss_cold"]

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.p3_error_db"
max = 2
unit = "dB"
corners = ["tt"]

[[spec]]
name = "logic_bench"
about = "Logic bench failures"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
