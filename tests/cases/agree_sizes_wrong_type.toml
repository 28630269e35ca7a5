# The hand predictions of agree_sizes.toml with the gm of M1 given as text
kit = "ihp-sg13g2"

[prediction.tt]
dc_gain_db = 28.6
ugf_mhz = 2.13
phase_margin_deg = 88

[prediction.tt.devices.MB1]
id_ua = 4.5
gm_us = 39.1

[prediction.tt.devices.M5]
id_ua = 4.5
gm_us = 39.1
vds_v = 0.4

[prediction.tt.devices.M1]
id_ua = 2.25
gm_us = "66.9"

[prediction.tt.devices.M2]
id_ua = 2.25
gm_us = 66.9

[prediction.tt.devices.M3]
id_ua = 2.25
gm_us = 66.9

[prediction.tt.devices.M4]
id_ua = 2.25
gm_us = 66.9
