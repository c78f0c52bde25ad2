*======================================================================
* vcmbuf.spice    VCM follower amplifier, two-stage Miller
*======================================================================

.subckt vcmbuf INP INN OUT VBP VDD VSS

*----------------------------------------------------------------------
* input stage
*----------------------------------------------------------------------
* tail
xpt   cs   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ narrow unit, about I_b/3, keeps gm1 low against the Miller cap

* Low-threshold input pair with its n-well on the common source. The inputs sit at VDD/4,
* where a standard pfet pair would leave the tail only 0.1 V at ss_cold.
* INN drives the diode side, so g falls as INP rises and the output stage restores the sign.
xpa   g    INP  cs   cs   sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ weak inversion, gm1 tracks gm2 over codes and corners
xpb   dm   INN  cs   cs   sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Low-threshold mirror load. Its V_GS sets the pair's drains, and with a standard
* nfet the pair kept only 44 mV across it at ff, 85 C, 1.62 V (VCM at 0.405 V).
xna   dm   dm   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long for gain, pole far above the loop's crossover
xnb   g    dm   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

*----------------------------------------------------------------------
* output stage
*----------------------------------------------------------------------
xpo1  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four mirror units, 2 x I_b, sources R1's peak with margin
xpo2  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo3  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo4  OUT  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno   OUT  g    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ wide for weak inversion at the top code, gm2 sets Z_out; low threshold, as g is the pair's other drain

* Miller compensation. Its bottom plate (the second pin) sits on OUT, where
* the 50 pF swamps its parasitic, to keep that capacitance off g.
xcc   g    OUT  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=44 m=44   $ 13 pF, output pole about 3 x crossover at 50 pF load

* wire loads
cwc   cs   VSS  5f
cwd   dm   VSS  5f
cwg   g    VSS  5f
cwo   OUT  VSS  10f

.ends vcmbuf
