EURAMP calibration chain: trim search while VDD still settles
*======================================================================
* ramp_search.sp    trim search under a moving supply
*======================================================================
.include cells.inc

*----------------------------------------------------------------------
* supply
*----------------------------------------------------------------------
* VDD falls short of its final value by a linear part, gone at 545 us
* (CAL_DONE of a search with VDD settled), and an exponential part from
* reset release. The corner sets linear_drop, settle_drop and
* settle_tau. The linear part runs on before reset release, so the
* supply has no kink where the search starts.
.func supply(t) {vdd*(1 - linear_drop*max(0, (545u - t)/535u)
+ - settle_drop*exp((10u - t)/settle_tau))}

* 20 us steps keep the exponential within 0.1 mV of its curve.
vdd vdd 0 pwl(0 {supply(0)} 10u {supply(10u)}
+ 30u  {supply(30u)}  50u  {supply(50u)}  70u  {supply(70u)}  90u  {supply(90u)}
+ 110u {supply(110u)} 130u {supply(130u)} 150u {supply(150u)} 170u {supply(170u)}
+ 190u {supply(190u)} 210u {supply(210u)} 230u {supply(230u)} 250u {supply(250u)}
+ 270u {supply(270u)} 290u {supply(290u)} 310u {supply(310u)} 330u {supply(330u)}
+ 350u {supply(350u)} 370u {supply(370u)} 390u {supply(390u)} 410u {supply(410u)}
+ 430u {supply(430u)} 450u {supply(450u)} 470u {supply(470u)} 490u {supply(490u)}
+ 510u {supply(510u)} 530u {supply(530u)} 545u {supply(545u)} 550u {supply(550u)}
+ 570u {supply(570u)} 590u {supply(590u)} 600u {supply(600u)})

*----------------------------------------------------------------------
* clock and reset
*----------------------------------------------------------------------
* As in cal_chain.sp: edges at 5 us + n x 10 us and reset released at
* 10 us. The sources swing to the final supply, and the kit buffers run
* from the moving VDD, so CLK and RST_N at the pins follow the supply as
* they would from logic on the same rail.
vclk  clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
vrst  rst_src 0 pwl(0 0 10u 0 10.002u {vdd})
xdclk clk_src 0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
xdrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* calibration chain
*----------------------------------------------------------------------
* The bridges around the logic in calib take their levels from the
* final vdd parameter. Every signal between the logic and the replica or
* the comparator passes a kit buffer on VDD, so both see the moving rail.
xcal clk rst_n trim0 trim1 trim2 trim3 trim4 cal_done vdd 0 calib

* c1trim inputs and their route in the macro
ctrim0 trim0    0 50f
ctrim1 trim1    0 50f
ctrim2 trim2    0 50f
ctrim3 trim3    0 50f
ctrim4 trim4    0 60f
cdone  cal_done 0 30f

.control
set num_threads=1

* one analysis, as d_cosim starts Icarus once a process
save vdd clk rst_n cal_done trim0 trim1 trim2 trim3 trim4
save xcal.vc xcal.vth xcal.strobe
tran 0.1u 0.6m

* Edges are taken at half the supply of their own moment, so the
* thresholds move with VDD.
let failed = 0
let rst_ratio = v(rst_n)/v(vdd)
let done_ratio = v(cal_done)/v(vdd)
let t_release = -1
let t_done = -1
meas tran t_release when rst_ratio=0.5 rise=1
meas tran t_done when done_ratio=0.5 rise=1
if t_release <= 0
  echo "ramp_search: reset release not found"
  let failed = 1
end
if t_done <= t_release
  echo "ramp_search: CAL_DONE never rose"
  let failed = 1
end

* supply at reset release and at CAL_DONE
let supply_release = -1
let supply_done = -1
if failed < 1
  meas tran supply_release find v(vdd) at=$&t_release
  meas tran supply_done find v(vdd) at=$&t_done
end
if supply_release < 1.4
  echo "ramp_search: supply at reset release is $&supply_release V"
  let failed = 1
end
if supply_done < 1.4
  echo "ramp_search: supply at CAL_DONE is $&supply_done V"
  let failed = 1
end

* VC against VTH at each strobe, MSB first, in percent of VDD at that
* moment, as the comparison scales with the supply. Each is read 20 ns
* before the strobe's edge, ahead of any kickback, while VC charges at
* under 10 mV/us.
let strobe_ratio = v(xcal.strobe)/v(vdd)
let input_pct = 100*(v(xcal.vc) - v(xcal.vth))/v(vdd)
let margins = vector(5)
let decision = 0
while decision < 5
  let edge = decision + 1
  let t_strobe = -1
  meas tran t_strobe when strobe_ratio=0.5 rise=$&edge
  if t_strobe <= t_release
    echo "ramp_search: strobe $&edge not found"
    let failed = 1
  else
    let t_read = t_strobe - 20n
    let margin = -1000
    meas tran margin find input_pct at=$&t_read
    if abs(margin) > 100
      echo "ramp_search: VC against VTH not measured at strobe $&edge"
      let failed = 1
    end
    let margins[$&decision] = margin
  end
  let decision = decision + 1
end

* final code, each bit a clean logic level after CAL_DONE
let supply_end = -1
meas tran supply_end find v(vdd) at=0.595m
let half = 0.5*supply_end
if half < 0.7
  echo "ramp_search: supply at $&supply_end V at 0.595 ms is too low"
  let failed = 1
end
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4
  let level = -1
  meas tran level find v($bit) at=0.595m
  if level < 0
    echo "ramp_search: $bit not measured"
    let failed = 1
  end
  if abs(level - half) < 0.8*half
    echo "ramp_search: $bit at $&level V is not a logic level"
    let failed = 1
  end
  if level > half
    let code = code + weight
  end
  let weight = 2*weight
end

if failed > 0
  echo "ramp_search: search failed"
  quit 1
end
let time_ms = (t_done - t_release)*1e3
echo "time_ms = $&time_ms"
echo "release_supply_v = $&supply_release"
echo "done_supply_v = $&supply_done"
foreach decision 0 1 2 3 4
  let margin_pct = margins[$decision]
  echo "margin_pct = $&margin_pct"
end
echo "cal_code = $&code"
.endc
.end
