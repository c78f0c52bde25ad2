* c1trim
.subckt c1trim a b
.ends
