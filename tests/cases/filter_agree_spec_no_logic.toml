# filter design inputs without the switches' logic level
limits = "signoff/shelf_filter.limits.toml"

[input]
common_mode_v = 0.6

[load]
capacitance_pf = 5.0

[switches]
process = "ss"

[ota]
spec = "specs/ota.toml"
netlist = "netlist/ota.spice"
