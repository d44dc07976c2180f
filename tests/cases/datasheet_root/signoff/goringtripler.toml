include = "signoff/goringtripler.limits.toml"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "model"
command = "python3 model/model_bench.py"

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "RTL simulation has no process corner"
