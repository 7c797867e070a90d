include = "tests/cases/records/limits.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.9
temp = 27
