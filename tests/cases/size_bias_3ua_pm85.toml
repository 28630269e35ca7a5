# A 3 uA bias with a phase-margin target that the raised tail can't hold
limits = "signoff/ota.limits.toml"

[supply]
output_v = 0.6

[input]
common_mode_v = 0.6

[bias]
current_ua = 3.0

[load]
capacitance_pf = 5.0
wiring_pf = 0.3

[targets]
ugf_mhz = 1.0
dc_gain_db = 64.0
phase_margin_deg = 85.0
pole_ratio = 4.0
offset_3sigma_mv = 3.5
current_budget_ua = 25.0

[margins]
vdsat_v = 0.03

[filter]
f_high_khz = 50.0
c2_pf = 3.0
loop_gain = 3.5
