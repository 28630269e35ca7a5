# Sizer family variant: 6 uA bias
base = "specs/ota.toml"

[bias]
current_ua = 6.0
