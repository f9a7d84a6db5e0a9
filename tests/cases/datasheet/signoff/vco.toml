include = "signoff/vco.limits.toml"

[library]
cells = ["vco_core", "cap_bank"]
layout = "build/gds/{cell}.gds"

[[bench]]
name = "core"
command = "python3 -m fabclk.core"
cell = ["vco_core", "cap_bank"]
