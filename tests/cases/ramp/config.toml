# Ramp test configuration: a linear case at tt and a settling one cold.
include = ["base.toml"]

[[corner]]
name    = "tt_flat"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {linear_drop = 0, settle_drop = 0, settle_tau = 2e-4}

[[corner]]
name    = "tt_linear"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {linear_drop = 0.1, settle_drop = 0, settle_tau = 2e-4}

[[corner]]
name    = "cold_flat"
process = "ss"
vdd     = 1.62
temp    = -20
res     = "low"
cap     = "low"
params  = {linear_drop = 0, settle_drop = 0, settle_tau = 2e-4}

[[corner]]
name    = "cold_settle"
process = "ss"
vdd     = 1.62
temp    = -20
res     = "low"
cap     = "low"
params  = {linear_drop = 0, settle_drop = 0.05, settle_tau = 2e-4}

[[bench]]
name = "settled"
deck = "benches/cal_chain.sp"

[[bench]]
name = "ramped"
deck = "benches/ramp_search.sp"
