# Hand predictions for the five-transistor OTA in agree_ota.spice at tt, 27 C.
# The mirrors are taken as ideal, so MB1 and M5 carry the 4.5 uA bias and every other device 2.25 uA.
# M1 to M4 are wide enough for weak inversion, gm = ID / (n UT) with n = 1.3 and UT = 25.9 mV.
# MB1 and M5 are long and narrow and run in strong inversion at about 0.23 V overdrive, gm = 2 ID / 0.23 V.
# The UGF is gm1 / (2 pi 5 pF). The DC gain takes an Early voltage of 1 V for M2 and 10 V for M4.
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
gm_us = 66.9

[prediction.tt.devices.M2]
id_ua = 2.25
gm_us = 66.9

[prediction.tt.devices.M3]
id_ua = 2.25
gm_us = 66.9

[prediction.tt.devices.M4]
id_ua = 2.25
gm_us = 66.9
