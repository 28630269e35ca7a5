# Sizer family variant: 2 MHz unity-gain target
base = "specs/ota.toml"

[targets]
ugf_mhz = 2.0
