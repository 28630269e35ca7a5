# Sizer family variant: 10 pF load
base = "specs/ota.toml"

[load]
capacitance_pf = 10.0
