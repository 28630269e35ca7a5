# Sizer family variant: 3 uA bias
base = "specs/ota.toml"

[bias]
current_ua = 3.0
