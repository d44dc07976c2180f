include = "tests/cases/residue_limits_no_row.toml"
