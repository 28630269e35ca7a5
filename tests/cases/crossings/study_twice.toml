# one crossing named twice
[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.32
temp = -40
