[[bench]]
name = "ring"
deck = "benches/core_ring.sp"

[[spec]]
name = "core_f3"
about = "Core third-harmonic frequency at code 16"
figure = "ring.f3_ghz"
min = 118
max = 134
unit = "GHz"
corners = ["tt", "ss_hot", "ff_cold"]
