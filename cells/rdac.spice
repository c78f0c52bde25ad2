*======================================================================
* rdac.spice    switched res_high_po array, R = R_leg/(k+1)
*======================================================================

.subckt rdac A B bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS params: units=1

* A leg is drawn as units unit resistors in series but is simulated as one res_high_po of
* l = 715*units, because ngspice cannot repeat an instance by a parameter. The single instance
* counts the contact head once, which lowers R2/R1 by 0.09 % (0.01 dB of gain).

* Every switch sits at the B end, at VCM (7/15 of VDD) for R1 and R2 and at VSS for R_s. At
* VCM a regular nfet keeps about 0.1 V of overdrive at ss_cold, so the nfets are low-threshold.
* Only R1's switch moves the gain (by -0.8 x R_on/R_u), and its 1.6 kOhm at ss_cold costs
* 0.03 dB.

* leg 0, always on
xr0   A    m0   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}   $ R_u, 712 kOhm at tt
xn0   m0   VDD  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low threshold, R_on 1.6 kOhm at VCM at ss_cold
xp0   m0   VSS  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ conducts only at the high supply, kept small

* legs 1 to 15, on when bt(j-1) is high
xr1   A    m1   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn1   m1   bt0  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1   m1   bb0  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr2   A    m2   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn2   m2   bt1  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2   m2   bb1  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr3   A    m3   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn3   m3   bt2  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3   m3   bb2  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr4   A    m4   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn4   m4   bt3  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4   m4   bb3  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr5   A    m5   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn5   m5   bt4  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5   m5   bb4  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr6   A    m6   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn6   m6   bt5  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp6   m6   bb5  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr7   A    m7   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn7   m7   bt6  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp7   m7   bb6  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr8   A    m8   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn8   m8   bt7  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8   m8   bb7  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr9   A    m9   VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn9   m9   bt8  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp9   m9   bb8  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr10  A    m10  VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn10  m10  bt9  B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp10  m10  bb9  B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr11  A    m11  VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn11  m11  bt10 B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp11  m11  bb10 B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr12  A    m12  VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn12  m12  bt11 B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp12  m12  bb11 B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr13  A    m13  VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn13  m13  bt12 B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp13  m13  bb12 B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr14  A    m14  VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn14  m14  bt13 B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp14  m14  bb13 B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xr15  A    m15  VSS       sky130_fd_pr__res_high_po w=0.35 l={715*units}
xn15  m15  bt14 B    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp15  m15  bb14 B    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwa   A    VSS  30f   $ common end along the 16 legs
cwb   B    VSS  30f

.ends rdac
