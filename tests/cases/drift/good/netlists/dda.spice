* dda, extracted by Magic
.subckt dda a b
.ends
