*======================================================================
* replica.spice    replica RC and threshold divider for the trim
*======================================================================

.subckt replica VC VTH s0 s1 s2 s3 s4 chg dis en VDD VSS

*----------------------------------------------------------------------
* charge switch
*----------------------------------------------------------------------
xnchg chgb chg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, drives one gate
xpchg chgb chg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice n for mid-rail trip
xpsw  rtop chgb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ R_on near 5 kOhm, under 0.1 % of R_rep

*----------------------------------------------------------------------
* R_rep, one R2 leg of 9 units
*----------------------------------------------------------------------
xr1 rtop r1 VSS sky130_fd_pr__res_high_po w=0.35 l=715   $ R_u, as in the rdac legs
xr2 r1   r2 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr3 r2   r3 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr4 r3   r4 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr5 r4   r5 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr6 r5   r6 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr7 r6   r7 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr8 r7   r8 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xr9 r8   vr VSS sky130_fd_pr__res_high_po w=0.35 l=715

*----------------------------------------------------------------------
* C_rep, C1 array at 1/9 scale
*----------------------------------------------------------------------
* Every capacitor is the 12 um unit cell of c1trim, so C_rep tracks C1 in
* ratio at 1/9 scale. The fixed part is 24 LSB, as in c1trim, with 8 of
* them on the VC port behind xriso.
xcfix vr VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=16 m=16
xcw0  vr cb0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1
xcw1  vr cb1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=2 m=2
xcw2  vr cb2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
xcw3  vr cb3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=8 m=8
xcw4  vr cb4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=16 m=16

* Weight switches at the VSS plate. An off weight floats, so it adds only
* its switch junction in series.
xsw0 cb0 s0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ R_on C of 16 units under 20 ns, small junction
xsw1 cb1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same device in every bit
xsw2 cb2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 cb3 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 cb4 s4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*----------------------------------------------------------------------
* VC port
*----------------------------------------------------------------------
* The comparator's kickback lands on both of its inputs as one charge. VC
* and VTH each present 8 unit cells for the nanoseconds of a decision, so
* the kicks are equal and cancel. xriso holds off the rest of C_rep for
* that time, and VC lags vr by about 0.15 us, which shifts tau_rep by
* 0.2 %.
xriso vr VC VSS sky130_fd_pr__res_high_po w=0.35 l=50                 $ about 50 kOhm, 0.15 us with the port cells
xcport VC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=8 m=8         $ equal to VTH's decoupling

*----------------------------------------------------------------------
* discharge
*----------------------------------------------------------------------
xndis vr dis VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ empties 18 pF well inside one 10 us cycle

*----------------------------------------------------------------------
* threshold divider, r = 121/181
*----------------------------------------------------------------------
* r = R_bottom/(R_top + R_bottom) sets the target tau_rep = T/ln(1/(1 - r)).
* The top string is 10 units and the bottom string 20 units in series with
* six in parallel, 20 1/6 units in all, so r = 0.6685. Every part is R_u,
* so the ratio holds at every corner. The sixth of a unit raises r from 2/3
* by 0.0018 and lowers tau_rep's target by 0.5 %, which centres the
* search's rounding point between codes.
xrt1  VDD t1  VSS sky130_fd_pr__res_high_po w=0.35 l=715   $ top string, 10 units
xrt2  t1  t2  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt3  t2  t3  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt4  t3  t4  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt5  t4  t5  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt6  t5  t6  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt7  t6  t7  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt8  t7  t8  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt9  t8  t9  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrt10 t9  VTH VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb1  VTH b1  VSS sky130_fd_pr__res_high_po w=0.35 l=715   $ bottom string, 20 units
xrb2  b1  b2  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb3  b2  b3  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb4  b3  b4  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb5  b4  b5  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb6  b5  b6  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb7  b6  b7  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb8  b7  b8  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb9  b8  b9  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb10 b9  b10 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb11 b10 b11 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb12 b11 b12 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb13 b12 b13 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb14 b13 b14 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb15 b14 b15 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb16 b15 b16 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb17 b16 b17 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb18 b17 b18 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb19 b18 b19 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrb20 b19 b20 VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrq1  b20 q   VSS sky130_fd_pr__res_high_po w=0.35 l=715   $ six in parallel, a sixth of a unit
xrq2  b20 q   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrq3  b20 q   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrq4  b20 q   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrq5  b20 q   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrq6  b20 q   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xnen q en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ R_on under 0.1 % of a unit, off after the search

* Kickback decoupling, equal to the VC port. With the divider's 4.8 MOhm,
* 8 units settle VTH from VDD in 12 us, well inside the 90 us before the
* first strobe.
xcth VTH VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=8 m=8

.ends replica
