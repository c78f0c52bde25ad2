*======================================================================
* strongarm.spice    clocked comparator with SR latch, VC against VTH
*======================================================================

* cmp goes high when VC is above VTH at the strobe's rising edge and holds
* until the next strobe.

.subckt strongarm VC VTH strobe cmp VDD VSS

*----------------------------------------------------------------------
* input pair and tail
*----------------------------------------------------------------------
xtail tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ weak, long integration puts the pair's gain ahead of the latch
xinp  dp VC  tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6         $ 16 um2, pair sigma 1.2 mV, wide for low overdrive
xinn  dn VTH tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6         $ matches xinp

*----------------------------------------------------------------------
* regenerative latch
*----------------------------------------------------------------------
* Behind the weak tail the latch nfets carry a tenth of their mismatch to
* the input and the pfets almost none.
xnlp outp outn dp VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 um2, 0.3 mV at the input
xnln outn outp dn VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplp outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 um2, under 0.1 mV at the input
xpln outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*----------------------------------------------------------------------
* reset while strobe is low
*----------------------------------------------------------------------
* dp and dn are reset too, so no charge from the last decision is left
* to bias the next one.
xrop outp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small, a whole clock cycle to reset
xron outn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp dp   strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn dn   strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

*----------------------------------------------------------------------
* output buffers
*----------------------------------------------------------------------
* The NAND latch loads outp and outn with a capacitance that depends on its
* stored state, which gave more than 8 mV of hysteresis. Identical inverters
* that start every decision in the same state isolate it.
xibp outpb outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, equal load on both sides
xibq outpb outp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice n for mid-rail trip
xibn outnb outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xibo outnb outn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xisp setn  outpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ restores active-low set and reset
xisq setn  outpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xirn rstn  outnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiro rstn  outnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

*----------------------------------------------------------------------
* NAND SR latch
*----------------------------------------------------------------------
* outp falls when VC wins and sets cmp.
xns1 cmp  setn ns1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ series pair twice minimum
xns2 ns1  cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps1 cmp  setn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches the nfet stack
xps2 cmp  cmpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1 cmpb rstn nr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2 nr1  cmp  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1 cmpb rstn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2 cmpb cmp  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends strongarm
