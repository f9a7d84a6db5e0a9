# made-up limits for the datasheet generator's tests
kind = "models"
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
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "band_overlap"
figure = "bands.overlap_min_pct"
min = 30
unit = "%"

[[spec]]
name = "static_phase_error"
figure = "pump.static_phase_error_ps"
max = 30
unit = "ps"
samples = 2
corners = ["typical", "slow", "fast"]

[[spec]]
name = "power_analog"
figure = "lockstep.power_mw"
max = 33
unit = "mW"
corners = ["typical"]

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["typical"]

[[spec]]
name = "lock_time_trimmed"
figure = "model.lock_time_trimmed_us"
max = 8
unit = "us"
stretch = true
