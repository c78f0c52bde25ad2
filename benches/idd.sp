EURAMP supply current testbench
*======================================================================
* idd.sp    idle supply current at the top and lowest code
*======================================================================
.include cells.inc

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
* The macro's supply and IREF are both drawn through vidd, so its
* reading is the supply current as specified. The bench buffers sit on
* vdd ahead of the meter.
vdd  vdd  0    {vdd}
vidd vdd  vddm 0
iref vddm iref 100n

*----------------------------------------------------------------------
* clock, reset and code, through kit buffers
*----------------------------------------------------------------------
* 100 kHz clock, reset released at 20 us. The code is the top code until
* 0.72 ms and the lowest code after it.
vclk  clk_src  0 pulse(0 {vdd} 0 10n 10n 4.99u 10u)
vrst  rst_src  0 pwl(0 0 20u 0 20.01u {vdd})
vcode code_src 0 pwl(0 {vdd} 0.72m {vdd} 0.72001m 0)
xdclk clk_src  0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
xdrst rst_src  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdb0  code_src 0 0 vdd vdd B0    sky130_fd_sc_hd__buf_2
xdb1  code_src 0 0 vdd vdd B1    sky130_fd_sc_hd__buf_2
xdb2  code_src 0 0 vdd vdd B2    sky130_fd_sc_hd__buf_2
xdb3  code_src 0 0 vdd vdd B3    sky130_fd_sc_hd__buf_2
xdb4  code_src 0 0 vdd vdd B4    sky130_fd_sc_hd__buf_2
xdb5  code_src 0 0 vdd vdd B5    sky130_fd_sc_hd__buf_2
xdb6  code_src 0 0 vdd vdd B6    sky130_fd_sc_hd__buf_2
xdb7  code_src 0 0 vdd vdd B7    sky130_fd_sc_hd__buf_2
xdb8  code_src 0 0 vdd vdd B8    sky130_fd_sc_hd__buf_2
xdb9  code_src 0 0 vdd vdd B9    sky130_fd_sc_hd__buf_2
xdb10 code_src 0 0 vdd vdd B10   sky130_fd_sc_hd__buf_2
xdb11 code_src 0 0 vdd vdd B11   sky130_fd_sc_hd__buf_2
xdb12 code_src 0 0 vdd vdd B12   sky130_fd_sc_hd__buf_2
xdb13 code_src 0 0 vdd vdd B13   sky130_fd_sc_hd__buf_2
xdb14 code_src 0 0 vdd vdd B14   sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* macro, microphone at rest and loads
*----------------------------------------------------------------------
vsig src vcm dc 0
rmic src inp 2.2k

xdut vddm 0 inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ clk rst_n cal_done trim0 trim1 trim2 trim3 trim4 euramp
cload out 0 5p
cdone cal_done 0 30f
ct0   trim0    0 30f
ct1   trim1    0 30f
ct2   trim2    0 30f
ct3   trim3    0 30f
ct4   trim4    0 30f

.control
set num_threads=1
save i(vidd) v(vdd) v(rst_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(out) v(vcm)
tran 0.1u 1.17m 0 0.5u

*----------------------------------------------------------------------
* calibration
*----------------------------------------------------------------------
let half = 0.5*v(vdd)[0]
let t_release = -1
let t_done = -1
let ok = 1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
if t_release < 0
  echo "idd: reset release not found"
  let ok = 0
end
if t_done < 0
  echo "idd: CAL_DONE never rose"
  let ok = 0
end
if t_done > 0.6m
  echo "idd: CAL_DONE rose after the top-code window opened"
  let ok = 0
end

*----------------------------------------------------------------------
* idle current
*----------------------------------------------------------------------
* Each window is ten whole clock periods, so the clock buffer's charge is
* counted exactly once an edge. The lowest-code window opens 330 us after
* the code change, some seven time constants of the VBP filter.
let top = -1
let low = -1
meas tran top avg i(vidd) from=0.6m to=0.7m
meas tran low avg i(vidd) from=1.05m to=1.15m
if top <= 0
  echo "idd: top-code current not measured"
  let ok = 0
end
if low <= 0
  echo "idd: lowest-code current not measured"
  let ok = 0
end

if ok > 0
  let code = 0
  let weight = 1
  foreach bit trim0 trim1 trim2 trim3 trim4
    let level = -100
    meas tran level find v($bit) at=0.7m
    if level > half
      let code = code + weight
    end
    let weight = 2*weight
  end
  let time_ms = (t_done - t_release)*1e3
  let top_ua = 1e6*top
  let low_pct = 100*low/top
  echo "cal_time_ms = $&time_ms"
  echo "trim_code = $&code"
  echo "top_ua = $&top_ua"
  echo "low_pct = $&low_pct"
else
  echo "idd: failed"
end
.endc

.end
