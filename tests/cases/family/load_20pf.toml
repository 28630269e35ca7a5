# Sizer family variant: 20 pF load
base = "specs/ota.toml"

[load]
capacitance_pf = 20.0
