# a crossing whose process the kit does not have
[[corner]]
name = "xx_cold"
process = "xx"
vdd = 1.08
temp = -40
