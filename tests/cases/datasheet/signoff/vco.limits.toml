# made-up limits for the datasheet generator's tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "core_cover_margin"
figure = "core.cover_margin_mhz"
min = 0
unit = "MHz"
