*======================================================================
* vcm.spice    buffered common-mode reference at 7/15 of VDD
*======================================================================

*----------------------------------------------------------------------
* reference with the follower output on its own port (BUF)
*----------------------------------------------------------------------
* The macro ties BUF to VCM in vcm below. The stability testbench opens
* that joint with its loop probe, so everything but the tie is shared.
* The follower is biased from IREF alone, so its current does not follow
* the code.
.subckt vcmcore VCM BUF IREF VDD VSS

* divider, 8 unit resistors to VDD and 7 to VSS (0.17 uA)
xru0  VDD  u1   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru1  u1   u2   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru2  u2   u3   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru3  u3   u4   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru4  u4   u5   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru5  u5   u6   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru6  u6   u7   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xru7  u7   div  VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd0  div  d1   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd1  d1   d2   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd2  d2   d3   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd3  d3   d4   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd4  d4   d5   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd5  d5   d6   VSS sky130_fd_pr__res_high_po w=0.35 l=715
xrd6  d6   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=715

* divider filter
xcf   div VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=27 m=27   $ 8 pF on 2.7 MOhm, 7.5 kHz

* follower, sensing at VCM
xbuf  div VCM BUF IREF VDD VSS vcmbuf

* output capacitor
xco   VCM VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=170 m=170   $ 50 pF

* wire loads
cwd   div VSS 10f
cwv   VCM VSS 50f   $ reference line to the DDA, R1 and the pin

.ends vcmcore

*----------------------------------------------------------------------
* macro block
*----------------------------------------------------------------------
.subckt vcm VCM IREF VDD VSS
xcore VCM VCM IREF VDD VSS vcmcore
.ends vcm
