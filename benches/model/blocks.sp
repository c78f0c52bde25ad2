EURAMP model parameters: DDA noise and GBW at two biases, R1, R2 and C1
*======================================================================
* blocks.sp    block runs that give the model its parameters
*======================================================================
.include ../../cells/dda.spice
.include ../../cells/idac.spice
.include ../../cells/rdac.spice
.include ../../cells/c1trim.spice

vdd  vdd 0 {vdd}
vref vcm 0 {7*vdd/15}

*----------------------------------------------------------------------
* bias at the lowest code (1 unit of IREF) and at the top code (16 units)
*----------------------------------------------------------------------
ireflow vdd ireflow 100n
xbiaslow ireflow vbplow 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 idac
ireftop vdd ireftop 100n
xbiastop ireftop vbptop vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 idac

*----------------------------------------------------------------------
* noise: DDA in unity feedback through pair 2, noiseless 2.2 kOhm source
*----------------------------------------------------------------------
vnoiselow srclow vcm dc 0 ac 1
rnoiselow srclow inlow 2.2k noisy=0
xnoiselow inlow vcm outlow vcm outlow sxnl synl vbplow vdd 0 dda
xrsxnl rsxnl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac units=1
xrpxnl rsxnl 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfxnl sxnl rsxnl 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
xrsynl rsynl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac units=1
xrpynl rsynl 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfynl synl rsynl 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
cnoiselow outlow 0 5p

vnoisetop srctop vcm dc 0 ac 1
rnoisetop srctop intop 2.2k noisy=0
xnoisetop intop vcm outtop vcm outtop sxnt synt vbptop vdd 0 dda
xrsxnt rsxnt 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rdac units=1
xrpxnt rsxnt 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfxnt sxnt rsxnt 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
xrsynt rsynt 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rdac units=1
xrpynt rsynt 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfynt synt rsynt 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
cnoisetop outtop 0 5p

*----------------------------------------------------------------------
* open loop: pair 2 takes OUT back only below a millihertz
*----------------------------------------------------------------------
vopenlow olinlow vcm dc 0 ac 1
xopenlow olinlow vcm olfblow vcm oloutlow sxol syol vbplow vdd 0 dda
xrsxol rsxol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac units=1
xrpxol rsxol 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfxol sxol rsxol 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
xrsyol rsyol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac units=1
xrpyol rsyol 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfyol syol rsyol 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
ropenlow oloutlow olfblow 1g
copenlow olfblow 0 1
cloadlow oloutlow 0 5p

vopentop olintop vcm dc 0 ac 1
xopentop olintop vcm olfbtop vcm olouttop sxot syot vbptop vdd 0 dda
xrsxot rsxot 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rdac units=1
xrpxot rsxot 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfxot sxot rsxot 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
xrsyot rsyot 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rdac units=1
xrpyot rsyot 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfyot syot rsyot 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
ropentop olouttop olfbtop 1g
copentop olfbtop 0 1
cloadtop olouttop 0 5p

*----------------------------------------------------------------------
* R1 and R2 at the lowest and top codes, both ends at VCM
*----------------------------------------------------------------------
vr1low r1alow 0 dc {7*vdd/15} ac 1
xr1low r1alow r1blow 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac units=1
vr1lowend r1blow 0 {7*vdd/15}
vr1top r1atop 0 dc {7*vdd/15} ac 1
xr1top r1atop r1btop vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rdac units=1
vr1topend r1btop 0 {7*vdd/15}
vr2low r2alow 0 dc {7*vdd/15} ac 1
xr2low r2alow r2blow 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac units=9
vr2lowend r2blow 0 {7*vdd/15}
vr2top r2atop 0 dc {7*vdd/15} ac 1
xr2top r2atop r2btop vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rdac units=9
vr2topend r2btop 0 {7*vdd/15}

*----------------------------------------------------------------------
* C1 at trim codes 00000 and 11111, FB held at VCM
*----------------------------------------------------------------------
vc1low c1outlow 0 dc {7*vdd/15} ac 1
xc1low c1outlow c1fblow 0 0 0 0 0 vdd 0 c1trim
vc1lowend c1fblow 0 {7*vdd/15}
vc1top c1outtop 0 dc {7*vdd/15} ac 1
xc1top c1outtop c1fbtop vdd vdd vdd vdd vdd vdd 0 c1trim
vc1topend c1fbtop 0 {7*vdd/15}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* input noise densities, 100 Hz to 4 kHz
noise v(outlow,vcm) vnoiselow dec 20 100 4k
setplot previous
wrdata noise_low inoise_spectrum
destroy all
noise v(outtop,vcm) vnoisetop dec 20 100 4k
setplot previous
wrdata noise_top inoise_spectrum
destroy all

* open-loop gain, and R and C from the currents at 1 kHz
ac dec 20 0.1 10meg
let gain_low = v(oloutlow,vcm)
let gain_top = v(olouttop,vcm)
wrdata open_loop gain_low gain_top
destroy all
ac lin 1 1k 1k
let r1_low = 1/mag(i(vr1lowend))
let r1_top = 1/mag(i(vr1topend))
let r2_low = 1/mag(i(vr2lowend))
let r2_top = 1/mag(i(vr2topend))
let c1_low = mag(i(vc1lowend))/(2*pi*1k)
let c1_top = mag(i(vc1topend))/(2*pi*1k)
echo "r1_low_ohm = $&r1_low"
echo "r1_top_ohm = $&r1_top"
echo "r2_low_ohm = $&r2_low"
echo "r2_top_ohm = $&r2_top"
echo "c1_trim0_f = $&c1_low"
echo "c1_trim31_f = $&c1_top"
.endc
.end
