*======================================================================
* dda.spice    two-stage differential difference amplifier
*======================================================================

.subckt dda INP INN FB VCM OUT SX SY VBP VDD VSS

*----------------------------------------------------------------------
* tails, 4 units each from VBP (2 x I_b)
*----------------------------------------------------------------------
* The gain follows the two tails' current ratio, so each tail is four of
* the idac's diode units in parallel, 128 um2 a tail. Units in series
* ran 19 % high at the lowest code, where the stack's upper half sits in
* weak inversion with almost no V_DS.
xt1a  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.8 uA a unit at the top code
xt1b  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1c  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1d  s1  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xt2a  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2b  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2c  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2d  s2  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

*----------------------------------------------------------------------
* pair 1 (INP to y, INN to x), 4 fingers a device
*----------------------------------------------------------------------
* 1600 um2 a side keeps the pairs' 1/f noise near 30 nV/rtHz at 100 Hz.
* Low-threshold pfets, now that R_s is switched outside the DDA. Each
* pair's n-well is its source.
xp1a1 y INP s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ deep weak inversion at 0.4 uA a device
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
* The degeneration R_s is a switched array outside the DDA, between SX, SY
* and VSS. About 0.25 V across it at every code cuts the mirror's 1/f noise
* at the input by the degeneration factor. The devices stay small (160 um2)
* so the mirror pole sits well above GBW.
xmx x x SX VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ low Vgs leaves the pairs' drains headroom
xmy y x SY VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

*----------------------------------------------------------------------
* stage 2, 25 units of load (12.5 x I_b)
*----------------------------------------------------------------------
* 20 uA at the top code puts the output pole near 3 GBW into about 20 pF.
xm6 OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ moderate inversion, gm near 300 uS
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
* Rz is fixed. At the lowest code it is close to 1/gm6 and cancels the zero.
* At the top code it puts a left-half-plane zero near 1.6 MHz.
xcc zc OUT sky130_fd_pr__cap_mim_m3_1 w=41 l=41   $ Cc 3.4 pF, GBW near 300 f_k, bottom plate on OUT
xrz zc y VSS sky130_fd_pr__res_high_po w=0.35 l=30   $ Rz 30 kOhm

.ends dda
