EURAMP code step testbench: OUT over the codes and after one-step code changes
*======================================================================
* step.sp    OUT over the codes and after code steps
*======================================================================
.include cells.inc
.include trim_drivers.inc

* code changes, in seconds: 0 to 1 and back, a jump to 7, 7 to 8 and
* back, a jump to 14, 14 to 15 and back. The record ends at 14 ms.
.param t1=0.5m t2=5m t3=9.5m t4=10.5m t5=11.5m t6=12.5m t7=13m t8=13.5m
.param edge=20n

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
vdd  vdd  0    {vdd}
iref vdd  iref 100n

*----------------------------------------------------------------------
* code through kit buffers
*----------------------------------------------------------------------
* The operating points take each source's dc value, which the control
* section alters, and the transient takes its pwl.
vb0  db0  0 dc 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd})
vb1  db1  0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
vb2  db2  0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
vb3  db3  0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
vb4  db4  0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
vb5  db5  0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
vb6  db6  0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {vdd})
vb7  db7  0 dc 0 pwl(0 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd})
vb8  db8  0 dc 0 pwl(0 0 {t6} 0 {t6+edge} {vdd})
vb9  db9  0 dc 0 pwl(0 0 {t6} 0 {t6+edge} {vdd})
vb10 db10 0 dc 0 pwl(0 0 {t6} 0 {t6+edge} {vdd})
vb11 db11 0 dc 0 pwl(0 0 {t6} 0 {t6+edge} {vdd})
vb12 db12 0 dc 0 pwl(0 0 {t6} 0 {t6+edge} {vdd})
vb13 db13 0 dc 0 pwl(0 0 {t6} 0 {t6+edge} {vdd})
vb14 db14 0 dc 0 pwl(0 0 {t7} 0 {t7+edge} {vdd} {t8} {vdd} {t8+edge} 0)
xdb0  db0  0 0 vdd vdd B0  sky130_fd_sc_hd__buf_2
xdb1  db1  0 0 vdd vdd B1  sky130_fd_sc_hd__buf_2
xdb2  db2  0 0 vdd vdd B2  sky130_fd_sc_hd__buf_2
xdb3  db3  0 0 vdd vdd B3  sky130_fd_sc_hd__buf_2
xdb4  db4  0 0 vdd vdd B4  sky130_fd_sc_hd__buf_2
xdb5  db5  0 0 vdd vdd B5  sky130_fd_sc_hd__buf_2
xdb6  db6  0 0 vdd vdd B6  sky130_fd_sc_hd__buf_2
xdb7  db7  0 0 vdd vdd B7  sky130_fd_sc_hd__buf_2
xdb8  db8  0 0 vdd vdd B8  sky130_fd_sc_hd__buf_2
xdb9  db9  0 0 vdd vdd B9  sky130_fd_sc_hd__buf_2
xdb10 db10 0 0 vdd vdd B10 sky130_fd_sc_hd__buf_2
xdb11 db11 0 0 vdd vdd B11 sky130_fd_sc_hd__buf_2
xdb12 db12 0 0 vdd vdd B12 sky130_fd_sc_hd__buf_2
xdb13 db13 0 0 vdd vdd B13 sky130_fd_sc_hd__buf_2
xdb14 db14 0 0 vdd vdd B14 sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* microphone at rest, signal path and load
*----------------------------------------------------------------------
rmic vcm inp 2.2k

xdut inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ t0 t1 t2 t3 t4 vdd 0 preamp
cload out 0 5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* loop state, kept in the const plot
setplot const
let k      = 0
let i      = 0
let level  = 0
let vsup   = 0

op
let const.vsup = v(vdd)
set supply = "$&vsup"

* trim at its reset code 10000
alter vt4 dc=$supply

*----------------------------------------------------------------------
* OUT against VCM at every code
*----------------------------------------------------------------------
while k < 16
  let const.i = 0
  while i < 15
    if i < k
      alter vb$&i dc=$supply
    else
      alter vb$&i dc=0
    end
    let const.i = i + 1
  end
  op
  let const.level = 1000*(v(out) - v(vcm))
  echo "dc_mv = $&level"
  destroy all
  let const.k = k + 1
end

*----------------------------------------------------------------------
* code steps
*----------------------------------------------------------------------
* A step of at most 2 us keeps the settling tails resolved between the
* breakpoints of the code edges.
save out vcm
tran 1u 14m 0 2u
let relative = v(out) - v(vcm)
let absolute = v(out)
wrdata step relative absolute
.endc

.end
