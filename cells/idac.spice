*======================================================================
* idac.spice    code-scaled bias current into the VBP diode
*======================================================================

.subckt idac IREF VBP bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS

* The legs switch at their drains with an nfet alone, because the diode node stays well
* below VDD - V_th at every corner. The bb inputs are therefore left unconnected.

* reference diode
xnr    IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ l = 16 um holds the V_DS error (V_GS against VBP) to 2.5 %

* leg 0, always on
xnm0   d0    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit mirror, 100 nA
xns0   vbd   VDD   d0    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, matches the switched legs

* legs 1 to 15, on when bt(j-1) is high
xnm1   d1    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1   vbd   bt0   d1    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm2   d2    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2   vbd   bt1   d2    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm3   d3    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns3   vbd   bt2   d3    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm4   d4    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns4   vbd   bt3   d4    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm5   d5    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns5   vbd   bt4   d5    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm6   d6    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns6   vbd   bt5   d6    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm7   d7    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns7   vbd   bt6   d7    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm8   d8    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns8   vbd   bt7   d8    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm9   d9    IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns9   vbd   bt8   d9    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm10  d10   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns10  vbd   bt9   d10   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm11  d11   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns11  vbd   bt10  d11   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm12  d12   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns12  vbd   bt11  d12   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm13  d13   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns13  vbd   bt12  d13   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm14  d14   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns14  vbd   bt13  d14   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnm15  d15   IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns15  vbd   bt14  d15   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias diode, two units of the DDA's tail pfet
xpd1   vbd   vbd   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ unit pfet, I_b/2 each
xpd2   vbd   vbd   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cwr    IREF  VSS   30f   $ gate line along the 17 nfets
cwv    vbd   VSS   20f   $ drain bus of the legs

* VBP filter
* A code step moved VBP within 2 to 3 us, and stage 2's load current stepped
* ahead of its gate. 2 MOhm into 25 pF slews the bias over some 50 us, which
* halved the step at OUT (EURAMP architecture, section 10.2). The capacitor
* returns to VDD, so VBP follows supply ripple. With 10 MOhm and the gates
* alone, the drains' share of VBP's capacitance cost 10 dB of supply
* rejection at 1 kHz.
xrf    vbd   VBP   VSS  sky130_fd_pr__res_high_po w=0.35 l=2860   $ 4 units, 2 MOhm
xcf    VBP   VDD  sky130_fd_pr__cap_mim_m3_1 w=100 l=100   $ 20 pF, with the gates' own 5 pF

.ends idac
