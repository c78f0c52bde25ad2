EURAMP start-up with no clock: TRIM and CAL_DONE through reset release
*======================================================================
* noclock.sp    whole macro with no clock through reset release
*======================================================================
.include cells.inc

*----------------------------------------------------------------------
* supply ramp and reference
*----------------------------------------------------------------------
vsupply vdd 0 pwl(0 0 100u {vdd})
iref vdd iref 100n

*----------------------------------------------------------------------
* top code, clock and reset through kit buffers
*----------------------------------------------------------------------
xdb0  vdd 0 0 vdd vdd B0  sky130_fd_sc_hd__buf_2
xdb1  vdd 0 0 vdd vdd B1  sky130_fd_sc_hd__buf_2
xdb2  vdd 0 0 vdd vdd B2  sky130_fd_sc_hd__buf_2
xdb3  vdd 0 0 vdd vdd B3  sky130_fd_sc_hd__buf_2
xdb4  vdd 0 0 vdd vdd B4  sky130_fd_sc_hd__buf_2
xdb5  vdd 0 0 vdd vdd B5  sky130_fd_sc_hd__buf_2
xdb6  vdd 0 0 vdd vdd B6  sky130_fd_sc_hd__buf_2
xdb7  vdd 0 0 vdd vdd B7  sky130_fd_sc_hd__buf_2
xdb8  vdd 0 0 vdd vdd B8  sky130_fd_sc_hd__buf_2
xdb9  vdd 0 0 vdd vdd B9  sky130_fd_sc_hd__buf_2
xdb10 vdd 0 0 vdd vdd B10 sky130_fd_sc_hd__buf_2
xdb11 vdd 0 0 vdd vdd B11 sky130_fd_sc_hd__buf_2
xdb12 vdd 0 0 vdd vdd B12 sky130_fd_sc_hd__buf_2
xdb13 vdd 0 0 vdd vdd B13 sky130_fd_sc_hd__buf_2
xdb14 vdd 0 0 vdd vdd B14 sky130_fd_sc_hd__buf_2

* CLK is held low from the start. RST_N is released 20 us after the ramp.
vreset reset_source 0 pwl(0 0 120u 0 120.02u {vdd})
xdclk 0            0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
xdrst reset_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* microphone at rest, macro and its loads
*----------------------------------------------------------------------
rmic vcm inp 2.2k

xdut vdd 0 inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ clk rst_n cal_done trim0 trim1 trim2 trim3 trim4 euramp
cload out 0 5p
ccal  cal_done 0 20f
ct0   trim0 0 20f
ct1   trim1 0 20f
ct2   trim2 0 20f
ct3   trim3 0 20f
ct4   trim4 0 20f

.control
set num_threads=1
save vdd clk rst_n cal_done trim0 trim1 trim2 trim3 trim4
tran 0.2u 160u 0 1u

* reset release at half the settled supply, from an impossible start value
let settled = 0.5*v(vdd)[length(vdd)-1]
let released = -1
meas tran released when v(rst_n)=$&settled rise=1
if released < 110u
  echo "noclock: reset release not found"
  quit 1
end

* trim code and done flag under reset (115 us) and 39 us after release
foreach moment 115u 159u
  let supply = -1
  meas tran supply find v(vdd) at=$moment
  let half = 0.5*supply
  if half < 0.7
    echo "noclock: supply at $&supply V at $moment"
    quit 1
  end
  let clock = -1
  meas tran clock find v(clk) at=$moment
  if abs(clock) > 0.2*half
    echo "noclock: CLK at $&clock V at $moment"
    quit 1
  end

  let code = 0
  let weight = 1
  foreach bit trim0 trim1 trim2 trim3 trim4 cal_done
    let level = -1
    meas tran level find v($bit) at=$moment
    if abs(level - half) < 0.8*half
      echo "noclock: $bit at $&level V at $moment is not a logic level"
      quit 1
    end
    if level > half
      let code = code + weight
    end
    let weight = 2*weight
  end
  let done = 0
  if code > 31
    let done = 1
    let code = code - 32
  end
  echo "trim_code = $&code"
  echo "cal_done = $&done"
end
.endc
.end
