# two crossings for tests/test_crossings.py
include = "signoff/ota.limits.toml"
name = "crossings_case"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "sf_hot_low"
process = "sf"
vdd = 1.08
temp = 125
res = "typ"
cap = "typ"
