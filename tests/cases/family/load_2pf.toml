# Sizer family variant: 2 pF load
base = "specs/ota.toml"

[load]
capacitance_pf = 2.0
