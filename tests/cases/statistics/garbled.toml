# Statistics test configuration with a line that is not TOML.
include = ["benches.toml"]
[[spec]]
name = "amp_gain"
figure = amp.gain_db
