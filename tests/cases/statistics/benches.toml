# Benches of the statistics test runs.
[[bench]]
name = "amp"
deck = "benches/amp.sp"
post = "tclsh benches/amp.tcl"

[[bench]]
name = "cal"
command = "tclsh benches/cal.tcl"
cell = ["replica"]
