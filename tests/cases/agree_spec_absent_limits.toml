# OTA design inputs that name a limits file that does not exist
limits = "tests/cases/agree_limits_absent.toml"

[supply]
output_v = 0.6

[input]
common_mode_v = 0.6

[bias]
current_ua = 4.5

[load]
capacitance_pf = 5.0
wiring_pf = 0.3

[targets]
ugf_mhz = 1.0
dc_gain_db = 64.0
pole_ratio = 4.0
offset_3sigma_mv = 3.5
phase_margin_deg = 70.0
current_budget_ua = 25.0

[margins]
vdsat_v = 0.03

[filter]
f_high_khz = 50.0
c2_pf = 3.0
loop_gain = 3.5
