*======================================================================
* preamp.spice    signal path: DDA, R1, R2, C1, bias, VCM
*======================================================================

.subckt preamp INP INN OUT VCM IREF B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 t0 t1
+ t2 t3 t4 VDD VSS

* code buffers and bias
xcode B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8
+ bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13
+ bb14 VDD VSS codebuf
xbias IREF VBP bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2
+ bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS idac

* amplifier and feedback
xamp INP INN FB VCM OUT SX SY VBP VDD VSS dda

* mirror degeneration
* Each side is R_s/(k+1) from one rdac (1 unit a leg, 0.21 V at 4.8 uA),
* with a fixed leg of six units across it and 3.4 kOhm in series. The DDA's
* output offset follows the mirror's diode node against stage 2's V_GS, and
* stage 2's V_GS falls faster with the code than the mirror's. The fixed leg
* lowers I x R_s at the lowest codes and the series part raises it at the
* top, which holds the offset within 1.6 mV over the 16 codes.
xrsx rsx VSS bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS rdac units=1
xrsy rsy VSS bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS rdac units=1
xrpx rsx VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4290   $ fixed leg, six units
xrpy rsy VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4290
xrfx SX  rsx VSS sky130_fd_pr__res_high_po w=0.35 l=3.4    $ series part, about 3.4 kOhm with its heads
xrfy SY  rsy VSS sky130_fd_pr__res_high_po w=0.35 l=3.4

xr2 OUT FB bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS rdac units=9
xr1 FB VCM bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 VDD VSS rdac units=1
xc1 OUT FB t0 t1 t2 t3 t4 VDD VSS c1trim

* reference
xref VCM IREF VDD VSS vcm

* estimated wire loads
cwfb FB VSS 60f
cwvbp VBP VSS 30f
cwout OUT VSS 60f

.ends preamp
