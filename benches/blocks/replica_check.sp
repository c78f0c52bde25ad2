replica check: threshold ratio, charge to the threshold, tau_rep and discharge

*======================================================================
* replica_check.sp    replica RC against the comparator's inputs
*======================================================================

.include ../../cells/replica.spice
.include ../../cells/strongarm.spice

*----------------------------------------------------------------------
* supply and logic inputs through kit buffers
*----------------------------------------------------------------------
* Three charges of 250 us, at trim codes 10000, 00000 and 11111, each
* after a 10 us discharge, with the code changed while C_rep discharges.
* chg and dis never overlap, as in the search.
vdd   vdd     0 {vdd}
vchg  chg_in  0 pwl(0 0 10.1u 0 10.101u {vdd} 260u {vdd} 260.001u 0 270.1u 0 270.101u {vdd}
+                   520u {vdd} 520.001u 0 530.1u 0 530.101u {vdd} 780u {vdd} 780.001u 0)
vdis  dis_in  0 pwl(0 {vdd} 10u {vdd} 10.001u 0 260.1u 0 260.101u {vdd} 270u {vdd} 270.001u 0
+                   520.1u 0 520.101u {vdd} 530u {vdd} 530.001u 0 780.1u 0 780.101u {vdd})
vtop  top_in  0 pwl(0 {vdd} 265u {vdd} 265.001u 0 525u 0 525.001u {vdd})
vrest rest_in 0 pwl(0 0 525u 0 525.001u {vdd})
ven   en_in   0 {vdd}
xbchg chg_in  0 0 vdd vdd chg    sky130_fd_sc_hd__buf_2
xbdis dis_in  0 0 vdd vdd dis    sky130_fd_sc_hd__buf_2
xben  en_in   0 0 vdd vdd en     sky130_fd_sc_hd__buf_2
xbs4  top_in  0 0 vdd vdd s4     sky130_fd_sc_hd__buf_2
xbs3  rest_in 0 0 vdd vdd s3     sky130_fd_sc_hd__buf_2
xbs2  rest_in 0 0 vdd vdd s2     sky130_fd_sc_hd__buf_2
xbs1  rest_in 0 0 vdd vdd s1     sky130_fd_sc_hd__buf_2
xbs0  rest_in 0 0 vdd vdd s0     sky130_fd_sc_hd__buf_2
xbstb 0       0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* replica and its load, the comparator held in reset
*----------------------------------------------------------------------
xdut vc vth s0 s1 s2 s3 s4 chg dis en vdd 0 replica
xcmp vc vth strobe cmp vdd 0 strongarm

* estimated wire loads, as in the calibration chain
cwvc  vc     0 20f
cwvth vth    0 10f
cwcmp cmp    0 5f
cws0  s0     0 10f
cws1  s1     0 10f
cws2  s2     0 10f
cws3  s3     0 10f
cws4  s4     0 10f
cwchg chg    0 10f
cwdis dis    0 10f
cwen  en     0 10f
cwstb strobe 0 15f

.control
set num_threads=1

*----------------------------------------------------------------------
* threshold ratio against 121/181
*----------------------------------------------------------------------
op
let vth_ratio = v(vth)/v(vdd)
let vth_ratio_err_pct = 100*(vth_ratio/(121/181) - 1)
echo "vth_ratio = $&vth_ratio"
echo "vth_ratio_err_pct = $&vth_ratio_err_pct"

*----------------------------------------------------------------------
* charges and discharges
*----------------------------------------------------------------------
* tau_rep comes from the time to the threshold and the level that each
* charge starts from. Its target puts the threshold at the end of the
* search's 80 us charge: 80 us / ln(181/60) = 72.45 us.
tran 10n 790u 0 0.5u
let half = 0.5*v(vdd)[0]
let supply = v(vdd)[0]
meas tran start0 when v(chg)=$&half rise=1
meas tran start1 when v(chg)=$&half rise=2
meas tran start2 when v(chg)=$&half rise=3
meas tran cross0 when v(vc)=v(vth) rise=1
meas tran cross1 when v(vc)=v(vth) rise=2
meas tran cross2 when v(vc)=v(vth) rise=3
meas tran begin0 find v(vc) at=10u
meas tran begin1 find v(vc) at=270u
meas tran begin2 find v(vc) at=530u
meas tran residual find v(vc) at=790u
meas tran threshold find v(vth) at=100u
let code = 16
let charge_us = 1e6*(cross0 - start0)
let tau_rep_us = charge_us/ln((supply - begin0)/(supply - threshold))
let tau_err_pct = 100*(tau_rep_us/72.45 - 1)
echo "code = $&code"
echo "charge_us = $&charge_us"
echo "tau_rep_us = $&tau_rep_us"
echo "tau_err_pct = $&tau_err_pct"
let code = 0
let charge_us = 1e6*(cross1 - start1)
let tau_rep_us = charge_us/ln((supply - begin1)/(supply - threshold))
let tau_err_pct = 100*(tau_rep_us/72.45 - 1)
echo "code = $&code"
echo "charge_us = $&charge_us"
echo "tau_rep_us = $&tau_rep_us"
echo "tau_err_pct = $&tau_err_pct"
let code = 31
let charge_us = 1e6*(cross2 - start2)
let tau_rep_us = charge_us/ln((supply - begin2)/(supply - threshold))
let tau_err_pct = 100*(tau_rep_us/72.45 - 1)
echo "code = $&code"
echo "charge_us = $&charge_us"
echo "tau_rep_us = $&tau_rep_us"
echo "tau_err_pct = $&tau_err_pct"

* what each 10 us discharge leaves, the last after the largest C_rep
let residual_mv = 1e3*begin1
echo "residual_mv = $&residual_mv"
let residual_mv = 1e3*begin2
echo "residual_mv = $&residual_mv"
let residual_mv = 1e3*residual
echo "residual_mv = $&residual_mv"
.endc

.end
