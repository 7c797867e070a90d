include = "tests/cases/records/middle.toml"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
