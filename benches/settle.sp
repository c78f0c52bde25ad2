EURAMP settle: OUT after a step of the code from the top to the lowest and back
*======================================================================
* settle.sp    OUT after code steps, top to lowest and back
*======================================================================
.include cells.inc

* supply and reference
vdd  vdd 0 {vdd}
iref vdd iref 100n

*----------------------------------------------------------------------
* code and trim through kit buffers
*----------------------------------------------------------------------
* Every bit of B steps together: the top code to 1 ms, the lowest code
* to 8 ms, then the top code again. The edges are those of a buffer.
vcode code_source 0 pwl(0 {vdd} 1m {vdd} 1.00002m 0 8m 0 8.00002m {vdd})
xdb0  code_source 0 0 vdd vdd B0  sky130_fd_sc_hd__buf_2
xdb1  code_source 0 0 vdd vdd B1  sky130_fd_sc_hd__buf_2
xdb2  code_source 0 0 vdd vdd B2  sky130_fd_sc_hd__buf_2
xdb3  code_source 0 0 vdd vdd B3  sky130_fd_sc_hd__buf_2
xdb4  code_source 0 0 vdd vdd B4  sky130_fd_sc_hd__buf_2
xdb5  code_source 0 0 vdd vdd B5  sky130_fd_sc_hd__buf_2
xdb6  code_source 0 0 vdd vdd B6  sky130_fd_sc_hd__buf_2
xdb7  code_source 0 0 vdd vdd B7  sky130_fd_sc_hd__buf_2
xdb8  code_source 0 0 vdd vdd B8  sky130_fd_sc_hd__buf_2
xdb9  code_source 0 0 vdd vdd B9  sky130_fd_sc_hd__buf_2
xdb10 code_source 0 0 vdd vdd B10 sky130_fd_sc_hd__buf_2
xdb11 code_source 0 0 vdd vdd B11 sky130_fd_sc_hd__buf_2
xdb12 code_source 0 0 vdd vdd B12 sky130_fd_sc_hd__buf_2
xdb13 code_source 0 0 vdd vdd B13 sky130_fd_sc_hd__buf_2
xdb14 code_source 0 0 vdd vdd B14 sky130_fd_sc_hd__buf_2

* trim at its reset code 10000
xdt0 0   0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xdt1 0   0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xdt2 0   0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xdt3 0   0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xdt4 vdd 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------
* microphone at rest, preamplifier and its load
*----------------------------------------------------------------------
rmic vcm inp 2.2k

xdut inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ t0 t1 t2 t3 t4 vdd 0 preamp
cload out 0 5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out vcm
tran 1u 10m 0 2u
let output = v(out) - v(vcm)
wrdata settle output
.endc
.end
