# a crossing whose temperature is text
[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = "cold"
