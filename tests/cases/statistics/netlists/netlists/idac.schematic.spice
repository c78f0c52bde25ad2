.subckt idac A B
.ends
