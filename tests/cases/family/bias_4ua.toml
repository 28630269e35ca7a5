# Sizer family variant: 4 uA bias
base = "specs/ota.toml"

[bias]
current_ua = 4.0
