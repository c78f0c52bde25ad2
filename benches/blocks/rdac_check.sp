rdac check: R1 and R2 arrays, switch resistance and 1 + R2/R1 at every code

*======================================================================
* rdac_check.sp    R1 and R2 arrays against the VCM reference
*======================================================================

.include ../../cells/codebuf.spice
.include ../../cells/idac.spice
.include ../../cells/vcmbuf.spice
.include ../../cells/vcm.spice
.include ../../cells/rdac.spice

.param k=0

*----------------------------------------------------------------------
* supply, bias, reference and code
*----------------------------------------------------------------------
vdd  vdd  0 {vdd}
iref vdd  iref 100n

vb0  db0  0 {(k>0)  ? vdd : 0}
vb1  db1  0 {(k>1)  ? vdd : 0}
vb2  db2  0 {(k>2)  ? vdd : 0}
vb3  db3  0 {(k>3)  ? vdd : 0}
vb4  db4  0 {(k>4)  ? vdd : 0}
vb5  db5  0 {(k>5)  ? vdd : 0}
vb6  db6  0 {(k>6)  ? vdd : 0}
vb7  db7  0 {(k>7)  ? vdd : 0}
vb8  db8  0 {(k>8)  ? vdd : 0}
vb9  db9  0 {(k>9)  ? vdd : 0}
vb10 db10 0 {(k>10) ? vdd : 0}
vb11 db11 0 {(k>11) ? vdd : 0}
vb12 db12 0 {(k>12) ? vdd : 0}
vb13 db13 0 {(k>13) ? vdd : 0}
vb14 db14 0 {(k>14) ? vdd : 0}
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

xbuf B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 codebuf
xdac iref vbp bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 idac
xref vcm iref vdd 0 vcm

*----------------------------------------------------------------------
* arrays, each from its own source through 1 kOhm
*----------------------------------------------------------------------
* Small-signal R comes from an AC run at zero bias. For the large signal
* R1 and R2 take the voltages of the closed loop at the 0.5 V output peak
* (50 mV across R1, 450 mV across R2).
va1 s1 vcm dc 0 ac 1
rs1 s1 a1 1k
xr1 a1 vcm bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=1
va2 s2 vcm dc 0 ac 1
rs2 s2 a2 1k
xr2 a2 vcm bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=9

.control
set num_threads=1

* loop state in the const plot
setplot const
let code = 0
let r1_small = 0
let r2_small = 0

while code < 16
  alterparam k = $&code
  reset

  * small signal: R, leg 0's switch and the passband gain
  alter va1 dc=0
  alter va2 dc=0
  ac lin 1 10 10
  let const.r1_small = real((v(a1) - v(vcm))/(-i(va1)))
  let const.r2_small = real((v(a2) - v(vcm))/(-i(va2)))
  let r1_kohm = r1_small/1k
  let r2_kohm = r2_small/1k
  let rsw_ohm = real((v(xr1.m0) - v(vcm))/(-i(va1)/(code + 1)))
  let gain_db = 20*log10(1 + r2_small/r1_small)
  echo "code = $&code"
  print r1_kohm r2_kohm rsw_ohm gain_db

  * large signal: gain at the 0.5 V output peak
  alter va1 dc=50m
  alter va2 dc=450m
  op
  let r1_large = (v(a1) - v(vcm))/(-i(va1))
  let r2_large = (v(a2) - v(vcm))/(-i(va2))
  let gain_peak_db = 20*log10(1 + r2_large/r1_large)
  print gain_peak_db

  setplot const
  let const.code = code + 1
end
.endc

.end
