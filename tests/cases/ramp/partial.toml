# Ramp test configuration: a corner with part of the ramp params.
[[corner]]
name    = "tt_linear"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {linear_drop = 0.1}
