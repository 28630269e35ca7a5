# Sizer family variant: 70 dB gain target
base = "specs/ota.toml"

[targets]
dc_gain_db = 70.0
