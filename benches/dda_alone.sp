dda alone: unity feedback through pair 2, input noise at the top code's bias

*======================================================================
* dda_alone.sp    DDA in unity feedback, input-referred noise
*======================================================================

.include ../cells/dda.spice

* supply, and the top code's bias (16 x IREF) into two of the idac's diode units
vdd   vdd  0    {vdd}
ibias vbp  0    1.6u
xd1   vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2   vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference at 7/15 of VDD, and the microphone through its noiseless 2.2 kOhm
vref  vcm  0    {vdd*7/15}
vsig  src  vcm  dc 0 ac 1
rmic  src  inp  2.2k noisy=0

* pair 2 takes OUT back as unity feedback, and the top code's R_s
* degenerates the mirror: 44.6 kOhm of switched legs in parallel with the
* fixed leg, and 3.4 kOhm in series
xdut  inp  vcm  out  vcm  out  sx  sy  vbp  vdd  0  dda
xrsx  sx   0    0    sky130_fd_pr__res_high_po w=0.35 l=47.6
xrsy  sy   0    0    sky130_fd_pr__res_high_po w=0.35 l=47.6
cload out  0    5p

.control
set num_threads=1

* 100 Hz to 4 kHz at 20 points a decade, so that point 20 is 1 kHz
noise v(out,vcm) vsig dec 20 100 4k
let in_band = inoise_total*1e6
echo "in_band_uvrms = $&in_band"
setplot previous
if abs(frequency[20]/1k - 1) > 1e-6
  echo "error: noise point 20 is at $&frequency[20] Hz, not 1 kHz"
  quit 1
end
let in_1k = inoise_spectrum[20]*1e9
echo "in_1k_nv = $&in_1k"

* output against the reference, to show the loop is closed
op
let offset = (v(out) - v(vcm))*1e3
echo "offset_mv = $&offset"
.endc
.end
