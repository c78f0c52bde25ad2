# Statistics test configuration: code 0 of amp.gain_db spreads below min.
include = ["benches.toml"]

[[spec]]
name    = "amp_gain"
figure  = "amp.gain_db"
min     = 0
max     = 20
samples = 5
