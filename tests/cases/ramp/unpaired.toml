# Ramp test configuration: a case with neither a settled nor a flat corner.
[[corner]]
name    = "hot_linear"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"
params  = {linear_drop = 0.1, settle_drop = 0, settle_tau = 2e-4}
