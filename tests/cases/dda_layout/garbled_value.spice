* dda, extracted by Magic
Cw0 INP INN 1e-15
Cw1 INP VSS one
