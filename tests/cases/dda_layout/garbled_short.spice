* dda, extracted by Magic
Cw0 INP INN
