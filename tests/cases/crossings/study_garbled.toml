# not TOML
[[corner]
name = 
