# Ramp test configuration: the settled corners.
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -20
res     = "low"
cap     = "low"
