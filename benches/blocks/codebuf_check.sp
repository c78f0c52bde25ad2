codebuf check: output levels, edges, delay and current into the real load

*======================================================================
* codebuf_check.sp    code buffers into idac and rdac gates
*======================================================================

.include ../../cells/codebuf.spice
.include ../../cells/idac.spice
.include ../../cells/vcmbuf.spice
.include ../../cells/vcm.spice
.include ../../cells/rdac.spice

*----------------------------------------------------------------------
* supplies
*----------------------------------------------------------------------
* The code buffers have a supply of their own, so that vddb carries
* their current alone. The bench's kit buffers sit on vddl.
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
iref vdd  iref 100n

*----------------------------------------------------------------------
* code through kit buffers
*----------------------------------------------------------------------
* Every bit rises at 1 us and falls at 3 us, a change between the lowest
* and the top code. The operating points take the dc value.
vcode code_source 0 dc 0 pwl(0 0 1u 0 1.02u {vdd} 3u {vdd} 3.02u 0)
xdb0  code_source 0 0 vddl vddl B0  sky130_fd_sc_hd__buf_2
xdb1  code_source 0 0 vddl vddl B1  sky130_fd_sc_hd__buf_2
xdb2  code_source 0 0 vddl vddl B2  sky130_fd_sc_hd__buf_2
xdb3  code_source 0 0 vddl vddl B3  sky130_fd_sc_hd__buf_2
xdb4  code_source 0 0 vddl vddl B4  sky130_fd_sc_hd__buf_2
xdb5  code_source 0 0 vddl vddl B5  sky130_fd_sc_hd__buf_2
xdb6  code_source 0 0 vddl vddl B6  sky130_fd_sc_hd__buf_2
xdb7  code_source 0 0 vddl vddl B7  sky130_fd_sc_hd__buf_2
xdb8  code_source 0 0 vddl vddl B8  sky130_fd_sc_hd__buf_2
xdb9  code_source 0 0 vddl vddl B9  sky130_fd_sc_hd__buf_2
xdb10 code_source 0 0 vddl vddl B10 sky130_fd_sc_hd__buf_2
xdb11 code_source 0 0 vddl vddl B11 sky130_fd_sc_hd__buf_2
xdb12 code_source 0 0 vddl vddl B12 sky130_fd_sc_hd__buf_2
xdb13 code_source 0 0 vddl vddl B13 sky130_fd_sc_hd__buf_2
xdb14 code_source 0 0 vddl vddl B14 sky130_fd_sc_hd__buf_2

xdut B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vddb 0 codebuf

*----------------------------------------------------------------------
* load: bias DAC, R1 and R2 arrays and the VCM reference
*----------------------------------------------------------------------
xbias iref vbp bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 idac
xr2 out fb bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=9
xr1 fb vcm bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=1
xref vcm iref vdd 0 vcm

* OUT held at VCM through 1 kOhm, where the loop holds it
rout out vcm 1k
cvbp vbp 0 5p   $ gate load of the DDA and follower mirrors

.control
set num_threads=1

*----------------------------------------------------------------------
* levels and idle current at the lowest and the top code
*----------------------------------------------------------------------
* The error is the largest distance of any of the 30 outputs from the
* rail that it should sit on.
op
let vsup = v(vdd)
set supply = "$&vsup"
setplot const
let error = 0
let candidate = 0
foreach code 0 15
  if $code = 0
    alter vcode dc=0
  else
    alter vcode dc=$supply
  end
  op
  let const.error = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $code = 0
      let const.candidate = v(bt$bit)
      if candidate > error
        let const.error = candidate
      end
      let const.candidate = v(vddb) - v(bb$bit)
    else
      let const.candidate = v(vddb) - v(bt$bit)
      if candidate > error
        let const.error = candidate
      end
      let const.candidate = v(bb$bit)
    end
    if candidate > error
      let const.error = candidate
    end
  end
  let level_err_mv = 1e3*error
  let idle_na = -1e9*i(vddb)
  echo "level_err_mv = $&level_err_mv"
  echo "idle_na = $&idle_na"
  destroy all
end

*----------------------------------------------------------------------
* edges, delay and charge of a change over every bit
*----------------------------------------------------------------------
* Bit 7 sits mid-array. Delay runs from its pin at mid-rail to bt7 and
* bb7 at mid-rail, and the edges are 10 to 90 %.
tran 2p 5u 0 2n
let half = 0.5*v(vddb)[0]
let low = 0.1*v(vddb)[0]
let high = 0.9*v(vddb)[0]
meas tran delay_rise trig v(B7) val=$&half rise=1 targ v(bt7) val=$&half rise=1
meas tran delay_fall trig v(B7) val=$&half fall=1 targ v(bt7) val=$&half fall=1
meas tran delay_bb_rise trig v(B7) val=$&half fall=1 targ v(bb7) val=$&half rise=1
meas tran delay_bb_fall trig v(B7) val=$&half rise=1 targ v(bb7) val=$&half fall=1
meas tran edge_rise trig v(bt7) val=$&low rise=1 targ v(bt7) val=$&high rise=1
meas tran edge_fall trig v(bt7) val=$&high fall=1 targ v(bt7) val=$&low fall=1
meas tran charge_up integ i(vddb) from=0.9u to=2.9u
meas tran current_peak min i(vddb) from=0.9u to=4.9u
let delay_rise_ns = 1e9*max(delay_rise, delay_bb_fall)
let delay_fall_ns = 1e9*max(delay_fall, delay_bb_rise)
let edge_rise_ns = 1e9*edge_rise
let edge_fall_ns = 1e9*edge_fall
let charge_pc = -1e12*charge_up
let peak_ua = -1e6*current_peak
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "charge_pc = $&charge_pc"
echo "peak_ua = $&peak_ua"
.endc

.end
