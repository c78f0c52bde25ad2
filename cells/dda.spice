*======================================================================
* dda.spice    two-stage differential difference amplifier
*======================================================================

.subckt dda INP INN FB VCM OUT SX SY VBP VDD VSS

*----------------------------------------------------------------------
* tails, 4 units each from VBP (2 x I_b)
*----------------------------------------------------------------------
* The gain follows the two tails' current ratio, so each tail is 16 of the
* idac's diode units (w=4 l=2), 8 in parallel above 8 in parallel: the W/L
* of 4 units with 4 times their area. One w=8 l=4 device would carry 27 %
* less than 4 units, because the threshold moves with l.
xt1u1  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ upper half, 0.4 uA a device at the top code
xt1u2  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1u3  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1u4  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1u5  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1u6  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1u7  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1u8  m1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l1  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lower half, in series: l of 4 um in effect
xt1l2  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l3  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l4  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l5  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l6  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l7  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1l8  s1  VBP m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xt2u1  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u2  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u3  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u4  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u5  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u6  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u7  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2u8  m2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l1  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l2  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l3  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l4  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l5  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l6  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l7  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2l8  s2  VBP m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*----------------------------------------------------------------------
* pair 1 (INP to y, INN to x), 4 fingers a device
*----------------------------------------------------------------------
* 1600 um2 a side keeps the pairs' 1/f noise near 30 nV/rtHz at 100 Hz.
* Low-threshold pfets, now that R_s is switched outside the DDA. l = 4
* rather than 8 lowers V_GS, which the tails need at -20 C. Each pair's
* n-well is its source.
xp1a1 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58   $ deep weak inversion at 0.4 uA a device
xp1a2 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp1a3 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp1a4 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp1b1 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp1b2 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp1b3 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp1b4 x INN s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

*----------------------------------------------------------------------
* pair 2 (FB to x, VCM to y), matched to pair 1
*----------------------------------------------------------------------
xp2a1 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2a2 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2a3 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2a4 x FB s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2b1 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2b2 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2b3 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xp2b4 y VCM s2 s2 sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

*----------------------------------------------------------------------
* degenerated mirror load
*----------------------------------------------------------------------
* The degeneration R_s is a switched array outside the DDA, between SX, SY
* and VSS. About 0.25 V across it at every code cuts the mirror's 1/f noise
* at the input by the degeneration factor. The devices stay small (80 um2)
* so the mirror pole sits well above GBW.
xmx x x SX VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ low Vgs leaves the pairs' drains headroom
xmy y x SY VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

*----------------------------------------------------------------------
* stage 2, 25 units of load (12.5 x I_b)
*----------------------------------------------------------------------
* 20 uA at the top code puts the output pole near 3 GBW into about 20 pF.
xm6 OUT y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ moderate inversion, gm near 300 uS
xl01 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl02 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl03 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl04 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl05 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl06 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl07 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl08 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl09 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl10 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl11 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl12 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl13 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl14 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl15 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl16 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl17 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl18 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl19 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl20 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl21 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl22 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl23 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl24 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl25 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

*----------------------------------------------------------------------
* Miller compensation
*----------------------------------------------------------------------
* Rz is fixed. At the lowest code it is close to 1/gm6 and cancels the zero.
* At the top code it puts a left-half-plane zero near 1.6 MHz.
xcc zc OUT sky130_fd_pr__cap_mim_m3_1 w=41 l=41   $ Cc 3.4 pF, GBW near 300 f_k, bottom plate on OUT
xrz zc y VSS sky130_fd_pr__res_high_po w=0.35 l=30   $ Rz 30 kOhm

.ends dda
