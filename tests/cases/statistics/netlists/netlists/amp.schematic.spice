.subckt amp A B
.ends
