*======================================================================
* c1trim.spice    trimmed feedback capacitor C1 across R2
*======================================================================

.subckt c1trim OUT FB t0 t1 t2 t3 t4 VDD VSS

* Every part is the 12 x 12 um MIM unit cell (0.295 pF at tt). The bottom plate (c1) is
* placed on OUT, which is driven, and the top plate on FB or on the weight's own plate node.

* fixed part
* The array spans 216 to 495 units (2.29 to 1). The closed-loop corner needs 238 units at
* ff_hot and 481 at ss_cold with an ideal trim, so each end keeps two codes in hand. The
* replica copies the 24 to 1 ratio of the fixed part to the LSB.
xcf   FB OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=216 m=216   $ 63.7 pF, 24 LSB, 0.65 of nominal

* weights
xcw0  p0 OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=9   m=9     $ LSB, 2.66 pF
xcw1  p1 OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=18  m=18
xcw2  p2 OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=36  m=36
xcw3  p3 OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=72  m=72
xcw4  p4 OUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=144 m=144   $ MSB, 42.5 pF

* Switches to FB scale with their weight, so every weight sees the same R_on x C (about 12 ns at
* ss_hot, a pole near 13 MHz). FB sits at VCM (7/15 of VDD), where only a low-threshold nfet
* conducts well at ss_cold, so the pfets are kept narrow and add little junction capacitance to FB.
xn4   p4 t4  FB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ low threshold, R_on 330 Ohm at ss_cold (350 or less)
xp4   p4 tb4 FB VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ quarter of the nfet
xn3   p3 t3  FB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3   p3 tb3 FB VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xn2   p2 t2  FB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2   p2 tb2 FB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xn1   p1 t1  FB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1   p1 tb1 FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width
xn0   p0 t0  FB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0   p0 tb0 FB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width

* Off weights are shorted to OUT, which takes them out of the loop without loading OUT. The
* short carries no signal current, so one small nfet serves every weight.
xs4   p4 tb4 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3   p3 tb3 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2   p2 tb2 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1   p1 tb1 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0   p0 tb0 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim complements
xni4  tb4 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, static once trimmed
xpi4  tb4 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice n for mid-rail trip
xni3  tb3 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3  tb3 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2  tb2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2  tb2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1  tb1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1  tb1 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni0  tb0 t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi0  tb0 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads
cwo   OUT VSS 50f   $ bottom-plate bus across the array
cwf   FB  VSS 50f   $ top-plate bus across the array
cwp4  p4  VSS 20f
cwp3  p3  VSS 10f
cwp2  p2  VSS 5f
cwp1  p1  VSS 5f
cwp0  p0  VSS 5f

.ends c1trim
