# Ramp test configuration: params that cannot be read.
[[corner]]
name    = "tt_linear"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {linear_drop = 0.1, settle_drop, settle_tau = 2e-4}
