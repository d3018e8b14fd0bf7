include = "signoff/ibcel.limits.toml"

[library]
cells = ["inv_1", "tap_1"]
layout = "build/gds/{cell}.gds"
