include = ["tests/cases/records/limits.toml"]

[[bench]]
name = "pm"
deck = "benches/pm.sp"
