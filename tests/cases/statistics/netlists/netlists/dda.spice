* dda, extracted by Magic
.subckt dda A B
.ends
