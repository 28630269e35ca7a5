# filter design inputs whose OTA specification file gives no bias current
limits = "signoff/shelf_filter.limits.toml"

[input]
common_mode_v = 0.6

[load]
capacitance_pf = 5.0

[switches]
logic_high_v = 1.2

[ota]
spec = "tests/cases/filter_agree_spec_no_logic.toml"
netlist = "netlist/ota.spice"
