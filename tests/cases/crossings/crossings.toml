# Two crossings for the tests of benches/crossing_table.py
[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.5
temp = 70
res = "low"
cap = "low"
params = {vref = 1.2}

[[corner]]
name = "cold_skew"
process = "sf"
vdd = 1.5
temp = 0
params = {vref = 1.2}
