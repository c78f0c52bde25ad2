# Statistics test configuration: limits that every spread meets.
include = ["benches.toml"]

[[spec]]
name    = "amp_gain"
figure  = "amp.gain_db"   # printed once a code
min     = -5
max     = 20
unit    = "dB"
samples = 5

[[spec]]
name   = "amp_gain_typical"
figure = "amp.gain_db"
min    = 19.5
max    = 20.5

[[spec]]
name    = "amp_gain_stretch"
figure  = "amp.gain_db"
max     = 1
stretch = true
about   = "a stretch row, # not a comment"

[[spec]]
name      = "cal_error"
figure    = "cal.error_pct"
min       = -6
max       = 6
samples   = 5
statistic = "3sigma"
