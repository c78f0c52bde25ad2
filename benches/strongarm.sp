EURAMP StrongARM offset: VC ramped past VTH in both directions
*======================================================================
* strongarm.sp    input-referred offset and hysteresis of the comparator
*======================================================================
.include ../cells/strongarm.spice

*----------------------------------------------------------------------
* ramp and timing
*----------------------------------------------------------------------
* The threshold is that of the replica's divider. VC moves 0.2 mV between
* strobes, over 50 mV either side of VTH.
.param ratio   = {121/181}
.param span    = 50m
.param step    = 0.2m
.param period  = 10u
.param strobes = {2*span/step}
.param hold    = {4*period}
.param ramp    = {strobes*period}
.param t_up    = {hold}
.param t_top   = {t_up + ramp}
.param t_down  = {t_top + hold}
.param t_low   = {t_down + ramp}
.param t_end   = {t_low + hold}
.csparam period = {period}
.csparam t_up   = {t_up}
.csparam t_down = {t_down}
.csparam t_end  = {t_end}
.csparam supply = {vdd}

*----------------------------------------------------------------------
* supply, threshold and ramp
*----------------------------------------------------------------------
vdd vdd 0 {vdd}

* VTH through the divider's Thevenin resistance (10 over 20 1/6 units of
* 714 kOhm) onto its 8 MIM units of decoupling and the wire.
vth_src vth_div 0 {ratio*vdd}
rth     vth_div vth 4.77meg
xcth    vth 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=8 m=8
cwvth   vth 0 10f

* VC through R_rep onto C_rep at its first trial code (16 fixed units and
* the 16-unit MSB), then through the replica's port resistor onto its 8
* port units and the wire.
vvc_src vc_src 0 pwl(0 {ratio*vdd - span} {t_up} {ratio*vdd - span}
+ {t_top} {ratio*vdd + span} {t_down} {ratio*vdd + span}
+ {t_low} {ratio*vdd - span} {t_end} {ratio*vdd - span})
rrep    vc_src vr 6.43meg
xcrep   vr 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=32 m=32
xriso   vr vc 0 sky130_fd_pr__res_high_po w=0.35 l=50
xcport  vc 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=8 m=8
cwvc    vc 0 20f

* 100 kHz strobe through a kit buffer, rising at 5 us + n x 10 us
vstb_src strobe_src 0 pulse(0 {vdd} 5u 2n 2n {period/2 - 2n} {period})
xdstb    strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cwstb    strobe 0 15f

*----------------------------------------------------------------------
* comparator and its load
*----------------------------------------------------------------------
xcmp  vc vth strobe cmp vdd 0 strongarm
cwcmp cmp 0 5f
xlcmp cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save vc vth cmp
tran 0.1u $&t_end

* Records on a 0.1 us grid. The input is read 0.1 us ahead of each
* strobe's rising edge and the decision 2.5 us after it.
linearize v(vc) v(vth) v(cmp)
let grid = 0.1u
let count = floor((t_end - 5u)/period)
let input = vector(count)
let decision = vector(count)
let n = 0
while n < count
  let edge = floor((5u + n*period)/grid + 0.5)
  let input[n] = v(vc)[edge - 1] - v(vth)[edge - 1]
  let decision[n] = v(cmp)[edge + 25]
  let n = n + 1
end

* Decisions must be clean levels. The SR latch can flip numerically at
* the strobe's own breakpoint, but the decision overwrites that within
* 2 ns, so a level read later is the comparator's.
let unclear = 0
let n = 0
while n < count
  if decision[n] > 0.1*supply and decision[n] < 0.9*supply
    let unclear = unclear + 1
  end
  let n = n + 1
end
if unclear > 0
  echo "strongarm: $&unclear decisions are not logic levels"
  quit 1
end

* Exactly one flip on each ramp. The first strobe only resolves the
* latch from its operating point.
let top = floor((t_down - 5u)/period)
if decision[1] > 0.5*supply or decision[top] < 0.5*supply or decision[count - 1] > 0.5*supply
  echo "strongarm: the ramp does not reach past the offset"
  quit 1
end
let flips_up = 0
let flips_down = 0
let flip_up = -1
let flip_down = -1
let n = 2
while n < count
  if (decision[n] > 0.5*supply) ne (decision[n - 1] > 0.5*supply)
    if n <= top
      let flips_up = flips_up + 1
      let flip_up = n
    else
      let flips_down = flips_down + 1
      let flip_down = n
    end
  end
  let n = n + 1
end
if flips_up <> 1 or flips_down <> 1
  echo "strongarm: $&flips_up rising and $&flips_down falling flips, not one each"
  quit 1
end

* Trip points halfway between the strobes on either side of each flip
let trip_up = 0.5*(input[flip_up] + input[flip_up - 1])
let trip_down = 0.5*(input[flip_down] + input[flip_down - 1])
let offset_mv = 500*(trip_up + trip_down)
let hysteresis_mv = 1000*(trip_up - trip_down)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
