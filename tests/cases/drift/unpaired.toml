# Drift test configuration: hot has other passives, so cold has no partner.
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
name    = "hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"
params  = {other_temp = -20}
