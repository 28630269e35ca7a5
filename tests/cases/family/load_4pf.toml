# Sizer family variant: 4 pF load
base = "specs/ota.toml"

[load]
capacitance_pf = 4.0
