idac check: I_b at every code, VBP headroom and settling

*======================================================================
* idac_check.sp    bias DAC current, VBP and its settling
*======================================================================

.include ../../cells/codebuf.spice
.include ../../cells/idac.spice

.param k=0

* supplies; the code buffers and their drivers have their own, so that VDD
* carries I_b alone
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 100n

* code through kit buffers: static at k, or a step from 0 to 15 at 20 us
* and back at 70 us
.param step=0
vb0  db0  0 pwl(0 {(k>0)*vdd}  20u {(k>0)*vdd}  20.1u {step ? vdd : (k>0)*vdd}  70u {step ? vdd : (k>0)*vdd}  70.1u {(k>0)*vdd})
vb1  db1  0 pwl(0 {(k>1)*vdd}  20u {(k>1)*vdd}  20.1u {step ? vdd : (k>1)*vdd}  70u {step ? vdd : (k>1)*vdd}  70.1u {(k>1)*vdd})
vb2  db2  0 pwl(0 {(k>2)*vdd}  20u {(k>2)*vdd}  20.1u {step ? vdd : (k>2)*vdd}  70u {step ? vdd : (k>2)*vdd}  70.1u {(k>2)*vdd})
vb3  db3  0 pwl(0 {(k>3)*vdd}  20u {(k>3)*vdd}  20.1u {step ? vdd : (k>3)*vdd}  70u {step ? vdd : (k>3)*vdd}  70.1u {(k>3)*vdd})
vb4  db4  0 pwl(0 {(k>4)*vdd}  20u {(k>4)*vdd}  20.1u {step ? vdd : (k>4)*vdd}  70u {step ? vdd : (k>4)*vdd}  70.1u {(k>4)*vdd})
vb5  db5  0 pwl(0 {(k>5)*vdd}  20u {(k>5)*vdd}  20.1u {step ? vdd : (k>5)*vdd}  70u {step ? vdd : (k>5)*vdd}  70.1u {(k>5)*vdd})
vb6  db6  0 pwl(0 {(k>6)*vdd}  20u {(k>6)*vdd}  20.1u {step ? vdd : (k>6)*vdd}  70u {step ? vdd : (k>6)*vdd}  70.1u {(k>6)*vdd})
vb7  db7  0 pwl(0 {(k>7)*vdd}  20u {(k>7)*vdd}  20.1u {step ? vdd : (k>7)*vdd}  70u {step ? vdd : (k>7)*vdd}  70.1u {(k>7)*vdd})
vb8  db8  0 pwl(0 {(k>8)*vdd}  20u {(k>8)*vdd}  20.1u {step ? vdd : (k>8)*vdd}  70u {step ? vdd : (k>8)*vdd}  70.1u {(k>8)*vdd})
vb9  db9  0 pwl(0 {(k>9)*vdd}  20u {(k>9)*vdd}  20.1u {step ? vdd : (k>9)*vdd}  70u {step ? vdd : (k>9)*vdd}  70.1u {(k>9)*vdd})
vb10 db10 0 pwl(0 {(k>10)*vdd} 20u {(k>10)*vdd} 20.1u {step ? vdd : (k>10)*vdd} 70u {step ? vdd : (k>10)*vdd} 70.1u {(k>10)*vdd})
vb11 db11 0 pwl(0 {(k>11)*vdd} 20u {(k>11)*vdd} 20.1u {step ? vdd : (k>11)*vdd} 70u {step ? vdd : (k>11)*vdd} 70.1u {(k>11)*vdd})
vb12 db12 0 pwl(0 {(k>12)*vdd} 20u {(k>12)*vdd} 20.1u {step ? vdd : (k>12)*vdd} 70u {step ? vdd : (k>12)*vdd} 70.1u {(k>12)*vdd})
vb13 db13 0 pwl(0 {(k>13)*vdd} 20u {(k>13)*vdd} 20.1u {step ? vdd : (k>13)*vdd} 70u {step ? vdd : (k>13)*vdd} 70.1u {(k>13)*vdd})
vb14 db14 0 pwl(0 {(k>14)*vdd} 20u {(k>14)*vdd} 20.1u {step ? vdd : (k>14)*vdd} 70u {step ? vdd : (k>14)*vdd} 70.1u {(k>14)*vdd})
xdb0  db0  0 0 vddl vddl B0  sky130_fd_sc_hd__buf_2
xdb1  db1  0 0 vddl vddl B1  sky130_fd_sc_hd__buf_2
xdb2  db2  0 0 vddl vddl B2  sky130_fd_sc_hd__buf_2
xdb3  db3  0 0 vddl vddl B3  sky130_fd_sc_hd__buf_2
xdb4  db4  0 0 vddl vddl B4  sky130_fd_sc_hd__buf_2
xdb5  db5  0 0 vddl vddl B5  sky130_fd_sc_hd__buf_2
xdb6  db6  0 0 vddl vddl B6  sky130_fd_sc_hd__buf_2
xdb7  db7  0 0 vddl vddl B7  sky130_fd_sc_hd__buf_2
xdb8  db8  0 0 vddl vddl B8  sky130_fd_sc_hd__buf_2
xdb9  db9  0 0 vddl vddl B9  sky130_fd_sc_hd__buf_2
xdb10 db10 0 0 vddl vddl B10 sky130_fd_sc_hd__buf_2
xdb11 db11 0 0 vddl vddl B11 sky130_fd_sc_hd__buf_2
xdb12 db12 0 0 vddl vddl B12 sky130_fd_sc_hd__buf_2
xdb13 db13 0 0 vddl vddl B13 sky130_fd_sc_hd__buf_2
xdb14 db14 0 0 vddl vddl B14 sky130_fd_sc_hd__buf_2

xbuf B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vddl 0 codebuf

xdut iref vbp bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 idac

* estimated gate load of the DDA and follower mirrors
cvbp vbp 0 5p

* a 4-unit tail copy (2 x I_b) into 0.9 V, as in the DDA
vtail tail 0 0.9
xt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* loop state in the const plot
setplot const
let code = 0

* I_b, VBP and the leg drain at every code
while code < 16
  alterparam k = $&code
  reset
  op
  let ib_na = (-i(vdd) - i(vtail))/1n - 100
  let ib_err_pct = 100*(ib_na/(100*(code+1)) - 1)
  let tail_err_pct = 100*(i(vtail)/(2*ib_na*1n) - 1)
  let vbp = v(vbp)
  let vsg_bias = v(vdd) - v(vbp)
  let vds_leg = v(xdut.d0)
  echo "code = $&code"
  print ib_na ib_err_pct tail_err_pct vbp vsg_bias vds_leg
  if code = 0
    set vbp_low = $&vbp
  end
  if code = 15
    set vbp_top = $&vbp
  end
  setplot const
  let const.code = code + 1
end

* settling of VBP to 0.5 mV after the code steps 0 to 15 and back
alterparam k = 0
alterparam step = 1
reset
tran 20n 150u
let out_up = (abs(v(vbp) - $vbp_top) gt 0.5m) * (time gt 20u) * (time lt 70u) * time
let out_dn = (abs(v(vbp) - $vbp_low) gt 0.5m) * (time gt 70u) * time
let settle_up_us = (vecmax(out_up) - 20u)/1u
let settle_dn_us = (vecmax(out_dn) - 70u)/1u
let vbp_end_err_mv = (v(vbp)[length(time)-1] - $vbp_low)/1m
print settle_up_us settle_dn_us vbp_end_err_mv
.endc

.end
