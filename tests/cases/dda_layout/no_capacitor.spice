* dda, extracted by Magic
.subckt dda INP INN
.ends
