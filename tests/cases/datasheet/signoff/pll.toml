include = "signoff/pll.limits.toml"

[library]
cells = ["vco_core", "cap_bank", "cp", "pfd"]
schematic = "blocks/{cell}.sp"

[[cell]]
name = "vco_core"
layout = "build/gds/vco_core.gds"

[[bench]]
name = "bands"
command = "python3 -m fabclk.bands"
cell = ["vco_core", "cap_bank"]

[[bench]]
name = "pump"
command = "python3 -m fabclk.pump"
cell = ["vco_core", "cp", "pfd"]

[[bench]]
name = "lockstep"
command = "python3 -m fabclk.lockstep"
cell = ["vco_core", "cap_bank", "cp", "pfd"]

[[bench]]
name = "pfd"
command = "python3 -m fabclk.pfd"
cell = ["pfd"]

[[bench]]
name = "model"
command = "python3 -m fabclk.loop --stage model"
cell = ["vco_core", "cp"]

[[spec]]
name = "kvco_tap_spread"
figure = "bands.kvco_tap_spread_pct"
max = 15
unit = "%"

[[spec]]
name = "pfd_overlap"
figure = "pfd.overlap_ps"
max = 300
unit = "ps"
