EURAMP model bench: closed-loop response and noise on transistors at given trims
*======================================================================
* transistors.sp    closed loop at every code, trim from the model
*======================================================================
.include ../../cells/codebuf.spice
.include ../../cells/idac.spice
.include ../../cells/dda.spice
.include ../../cells/rdac.spice
.include ../../cells/c1trim.spice
.include ../../cells/vcmbuf.spice
.include ../../cells/vcm.spice
.include ../../cells/preamp.spice
.include ../drivers.inc
.include ../trim_drivers.inc

* trim code for each setting, set again after these lines by the run
.param trim_0=16  trim_1=16  trim_2=16  trim_3=16  trim_4=16  trim_5=16  trim_6=16  trim_7=16
.param trim_8=16  trim_9=16  trim_10=16 trim_11=16 trim_12=16 trim_13=16 trim_14=16 trim_15=16
.csparam trim_0=trim_0   trim_1=trim_1   trim_2=trim_2   trim_3=trim_3
.csparam trim_4=trim_4   trim_5=trim_5   trim_6=trim_6   trim_7=trim_7
.csparam trim_8=trim_8   trim_9=trim_9   trim_10=trim_10 trim_11=trim_11
.csparam trim_12=trim_12 trim_13=trim_13 trim_14=trim_14 trim_15=trim_15

* supply and reference
vdd vdd 0 dc {vdd}
iref vdd iref 100n

* microphone: 2.2 kOhm source returning to VCM, noiseless
vsig src vcm dc 0 ac 1
rmic src inp 2.2k noisy=0

xdut inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ t0 t1 t2 t3 t4 vdd 0 preamp
cload out 0 5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* loop state lives in the const plot, which every analysis can see
setplot const
let vsup = 0
let k = 0
let i = 0
let j = 0
let trim = 0
let drive = 0

op
let const.vsup = v(vdd)
set supply = "$&vsup"
while k < 16

  * bandwidth code
  let const.i = 0
  while i < 15
    if i < k
      alter vb$&i dc=$supply
    else
      alter vb$&i dc=0
    end
    let const.i = i + 1
  end

  * trim code
  let const.trim = const.trim_$&k
  let const.j = 0
  while j < 5
    let const.drive = vsup*(floor(trim/2^j) - 2*floor(trim/2^(j+1)))
    alter vt$&j dc=$&drive
    let const.j = j + 1
  end

  * response and noise, each code's plots dropped once written
  ac dec 20 10 1meg
  let response = v(out)-v(vcm)
  wrdata ac_$&k response
  noise v(out,vcm) vsig dec 20 100 100k
  setplot previous
  wrdata noise_$&k inoise_spectrum
  setplot const
  destroy all
  let const.k = k + 1
end
.endc
.end
