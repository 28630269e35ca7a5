# Shelf filter design inputs
# The limits are not repeated here: the sizer reads them from the locked limits file.
limits = "signoff/shelf_filter.limits.toml"

[gain]
# passband gain R2 / R1, in whole resistor units
r2_over_r1 = 2
# high-frequency gain with both switches open, S1 closed, S1 and S2 closed
shelf_steps_db = [0.0, 6.0, 12.0]

[pole]
# f_p = 1 / (2 pi R2 C2), read out at f_low = f_p / low_divisor and f_high = high_multiple f_p
f_p_min_khz = 2.0
f_p_max_khz = 10.0
low_divisor = 50
high_multiple = 10

[c2]
min_pf = 1.5
max_pf = 6.0

[input]
common_mode_v = 0.6

[load]
capacitance_pf = 5.0

[switches]
# the corner where the transmission gates are weakest
process = "ss"
temperature = -40
vdd = 1.08
logic_high_v = 1.2
zero_min_khz = 500.0

[resistor]
device = "rppd"
width_um = 0.4
length_um = 93.6

[capacitor]
device = "cap_cmim"
width_um = 22.1
length_um = 22.2

[ota]
spec = "specs/ota.toml"
netlist = "netlist/ota.spice"
sizes = "design/ota/sizes.toml"
