# Sizer family variant: the OTA's own design inputs
base = "specs/ota.toml"
