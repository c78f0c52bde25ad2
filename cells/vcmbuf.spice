*======================================================================
* vcmbuf.spice    VCM follower amplifier, class-AB output
*======================================================================

.subckt vcmbuf INP INN OUT IREF VDD VSS

*----------------------------------------------------------------------
* class-AB bias stacks
*----------------------------------------------------------------------
* Every current is mirrored from the IREF diode (w=2 l=16, 100 nA), so none
* scales with the code. Each stack repeats one gate of the output stage and
* one gate of the floating pair at 50 nA, and the two translinear loops set
* the output devices' quiescent current.
xns1  pc   IREF ns1  VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two IREF units in series, 50 nA
xns2  ns1  IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr   pb   pb   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 1/3.5 of xmp
xpcr  pc   pc   pb   VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ a sixth of xmcp

* The cascode holds xpn's drain at pb, as xpr's, so the n stack's current
* does not rise with VDD.
xpn   pn   pb   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ copy of xpr, 50 nA into the n stack
xpnc  nc   pc   pn   VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ copy of xpcr
xncr  nc   nc   nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ a quarter of xmcn
xnr   nr   nr   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 1/3.5 of xmn

*----------------------------------------------------------------------
* input stage
*----------------------------------------------------------------------
xnt1  cs   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail, two IREF units, 200 nA
xnt2  cs   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Low-threshold nfet pair. Its tail keeps 0.3 V or more with VCM at
* 7/15 of VDD. INN drives the diode side, so gp rises with VCM.
xna   gp   INP  cs   VSS  sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ weak inversion for gm1
xnb   dm   INN  cs   VSS  sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* The mirror gives gp twice the diode's current. The half that the pair
* does not take is the floating pair's 100 nA, so no other source loads gp.
xpma  dm   dm   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror diode, long for matching
xpmb  gp   dm   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmc  gp   dm   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

*----------------------------------------------------------------------
* floating class-AB control
*----------------------------------------------------------------------
xnf   gn   IREF VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one IREF unit, 100 nA through the pair below
xmcn  gp   nc   gn   VSS  sky130_fd_pr__nfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ l = 2 keeps its capacitance on gn small
xmcp  gn   pc   gp   VDD  sky130_fd_pr__pfet_01v8_lvt w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58   $ wider, so both halves carry about 50 nA at rest

*----------------------------------------------------------------------
* output stage
*----------------------------------------------------------------------
xmp   OUT  gp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=24.5 l=2 ad=7.105 as=7.105 pd=49.58 ps=49.58   $ 0.67 to 0.82 uA at rest over corners
xmn   OUT  gn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58   $ same current, short for a small gate on gn

* Miller compensation on both gates, bottom plates on OUT. The gain from gp
* to gn grows to several times when xmn sinks, and without its own capacitor
* the loop lost its margin at 2 uA sunk. Each series resistor puts a
* left-half-plane zero near the output pole.
xrzp  gp   zp   VSS  sky130_fd_pr__res_high_po w=0.35 l=700   $ 0.7 MOhm
xccp  zp   OUT  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=10 m=10   $ 2.9 pF
xrzn  gn   zn   VSS  sky130_fd_pr__res_high_po w=0.35 l=500   $ 0.5 MOhm
xccn  zn   OUT  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=8 m=8   $ 2.4 pF

* wire loads
cwc   cs   VSS  5f
cwd   dm   VSS  5f
cwp   gp   VSS  10f
cwn   gn   VSS  5f
cwo   OUT  VSS  10f

.ends vcmbuf
