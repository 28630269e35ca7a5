# The hand predictions of agree_sizes.toml filed under ss_hot instead of tt
kit = "ihp-sg13g2"

[prediction.ss_hot]
dc_gain_db = 28.6
ugf_mhz = 2.13
phase_margin_deg = 88

[prediction.ss_hot.devices.MB1]
id_ua = 4.5
gm_us = 39.1

[prediction.ss_hot.devices.M5]
id_ua = 4.5
gm_us = 39.1
vds_v = 0.4

[prediction.ss_hot.devices.M1]
id_ua = 2.25
gm_us = 66.9

[prediction.ss_hot.devices.M2]
id_ua = 2.25
gm_us = 66.9

[prediction.ss_hot.devices.M3]
id_ua = 2.25
gm_us = 66.9

[prediction.ss_hot.devices.M4]
id_ua = 2.25
gm_us = 66.9
