*======================================================================
* dda.spice    two-stage differential difference amplifier
*======================================================================

.subckt dda INP INN FB VCM OUT SX SY VBP VDD VSS

*----------------------------------------------------------------------
* tails, 6 units each from VBP (3 x I_b)
*----------------------------------------------------------------------
* The gain follows the two tails' current ratio, so each tail is six of
* the idac's diode units in parallel, 192 um2 a tail. Units stacked in
* series ran 19 % high at the lowest code, where the stack's upper half
* sits in weak inversion with almost no V_DS.
xt1a  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.8 uA a unit at the top code, 12 units in common centroid
xt1b  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1c  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1d  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1e  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1f  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xt2a  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2b  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2c  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2d  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2e  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2f  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

*----------------------------------------------------------------------
* pair 1 (INP to y, INN to x), four devices a side
*----------------------------------------------------------------------
* 1600 um2 a side keeps the pairs' 1/f noise near 30 nV/rtHz at 100 Hz.
* Low-threshold pfets, because VCM sits at 7/15 of VDD: a regular pair
* would leave the tails no headroom at -20 C. l = 8 rather than 4 raises
* |V_GS| by about 60 mV, which keeps the pairs out of triode at 85 C,
* where their |V_GS| falls to 0.1 to 0.2 V. Each pair's n-well is its
* source.
xp1a1 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ deep weak inversion at 0.6 uA a device
xp1a2 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp1a3 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp1a4 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp1b1 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp1b2 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp1b3 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp1b4 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

*----------------------------------------------------------------------
* pair 2 (FB to x, VCM to y), matched to pair 1
*----------------------------------------------------------------------
xp2a1 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2a2 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2a3 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2a4 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2b1 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2b2 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2b3 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2b4 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

*----------------------------------------------------------------------
* degenerated mirror load
*----------------------------------------------------------------------
* R_s sits outside the core as rdac legs switched with the code (R_s/(k+1)),
* so I x R_s is about 0.21 V at every code and the degeneration cuts the
* mirror's mismatch and 1/f noise alike at every code. The devices stay at
* 160 um2, which keeps the mirror pole well above GBW.
xmx x x SX VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ low V_GS leaves the pairs' drains headroom at 85 C
xmy y x SY VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

*----------------------------------------------------------------------
* stage 2, 21 units of load (10.5 x I_b)
*----------------------------------------------------------------------
* 16.8 uA at the top code. xm6 is a regular-threshold device sized so that
* its V_GS (y) meets the mirror's diode node (x), which sets the output
* offset: the pairs and the mirror see the same V_DS on both sides.
xm6 OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ narrow for V_GS: y level with x, every corner within 4 mV of output offset
xl01 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl02 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl03 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl04 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl05 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl06 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl07 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl08 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl09 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl10 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl11 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl12 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl13 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl14 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl15 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl16 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl17 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl18 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl19 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl20 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl21 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

*----------------------------------------------------------------------
* Miller compensation
*----------------------------------------------------------------------
* Rz is fixed. At the top code it puts a left-half-plane zero near 1.2 MHz,
* and at the lowest code the right-half-plane zero stays near 10 GBW.
xcc zc OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ Cc 5 pF, GBW near 300 f_k with 3 x I_b tails, bottom plate on OUT
xrz zc y VSS sky130_fd_pr__res_high_po w=0.35 l=30   $ Rz 30 kOhm

.ends dda
