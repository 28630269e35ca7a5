# Sizer family variant: 80 dB gain target
base = "specs/ota.toml"

[targets]
dc_gain_db = 80.0
