c1trim check: C1 at every trim code, C_FB, C_OUT and the MSB switch

*======================================================================
* c1trim_check.sp    C1 array admittances and MSB switch resistance
*======================================================================

.include ../../cells/c1trim.spice

.param tc=0

*----------------------------------------------------------------------
* supply and trim code through kit buffers
*----------------------------------------------------------------------
vdd vdd 0 {vdd}
vt0 dt0 0 {(floor(tc/1)  - 2*floor(tc/2))  * vdd}
vt1 dt1 0 {(floor(tc/2)  - 2*floor(tc/4))  * vdd}
vt2 dt2 0 {(floor(tc/4)  - 2*floor(tc/8))  * vdd}
vt3 dt3 0 {(floor(tc/8)  - 2*floor(tc/16)) * vdd}
vt4 dt4 0 {(floor(tc/16) - 2*floor(tc/32)) * vdd}
xdt0 dt0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xdt1 dt1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xdt2 dt2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xdt3 dt3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xdt4 dt4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* array, both plates at VCM, each driven on its own
*----------------------------------------------------------------------
* Each plate is driven through 100 Ohm and every admittance is taken
* against the plate's own voltage. A plate's own load is the current
* into it less the current that leaves through the other plate.
vout sout 0 {7*vdd/15} ac 1
rout sout out 100
vfb  sfb  0 {7*vdd/15} ac 0
rfb  sfb  fb  100
xdut out fb t0 t1 t2 t3 t4 vdd 0 c1trim

* one unit cell
vu su 0 0 ac 1
ru su u 100
xu u 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
set num_threads=1

* loop state in the const plot
setplot const
let code    = 0
let cu_keep = 0

while code < 32
  alterparam tc = $&code
  reset

  * OUT driven: C1 into FB and OUT's own load
  alter vout acmag = 1
  alter vfb acmag = 0
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let c1_pf = imag(i(vfb)/(v(out) - v(fb)))/w/1p
  let cout_ff = imag((-i(vout) - i(vfb))/v(out))/w/1f
  let const.cu_keep = -imag(i(vu)/v(u))/w/1f
  echo "code = $&code"
  print c1_pf cout_ff

  * FB driven: C_FB, and R_on of the MSB switch from its plate voltage
  alter vout acmag = 0
  alter vfb acmag = 1
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let cfb_ff = imag((-i(vfb) - i(vout))/v(fb))/w/1f
  print cfb_ff
  * the MSB weight is 144 unit cells
  if code = 31
    let ron_msb_ohm = imag((v(fb) - v(xdut.p4))/(v(xdut.p4) - v(out)))/(w*144*cu_keep*1f)
    let cu_ff = cu_keep
    print cu_ff ron_msb_ohm
  end

  setplot const
  let const.code = code + 1
end
.endc

.end
