include = "tests/cases/residue_limits.toml"

[spice]
options = "reltol=1e-4 method=gear"
