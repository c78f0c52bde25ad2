# Drift test configuration: one pair of cases.
include = ["base.toml"]

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -20
res     = "low"
cap     = "low"
params  = {other_temp = 85}

[[corner]]
name    = "hot"             # trims where cold measures
process = "ss"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"
params  = {other_temp = -20}
