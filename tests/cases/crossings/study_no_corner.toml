# a study that adds no corner of its own
include = "signoff/ota.limits.toml"
