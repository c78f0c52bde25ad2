* dda, extracted by Magic
.subckt dda INP INN FB VCM OUT SX SY VBP VDD VSS
X0 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=4
Cw0 INP INN 1e-15
Cw1 INP VSS 3e-15
Cw2 INN VSS 2f
Cw3 FB VSS 4e-15
Cw4 VCM VSS 1e-15
Cw5 FB VCM 2e-15
Cw6 x VSS 5e-15
Cw7 y VSS 5e-15
Cw8 x y 0.25e-15
Cw9 s1 VDD 10e-15
Cw10 s2 VDD 12e-15
Cw11 s1 s1 7e-15
.ends
