EURAMP VCM drive testbench
*======================================================================
* vcm_drive.sp    VCM output impedance under the rated load
*======================================================================
.include cells.inc
.include drivers.inc
.include trim_drivers.inc

*----------------------------------------------------------------------
* supply, reference and microphone
*----------------------------------------------------------------------
* The tone only plays in the transient. The .op and .ac runs see the
* source at its DC value of zero.
vdd  vdd  0    {vdd}
iref vdd  iref 100n
vsig src  vcm  dc 0 sin(0 63.64m 1k)
rmic src  inp  2.2k

xdut inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ t0 t1 t2 t3 t4 vdd 0 preamp
cload out 0 5p

*----------------------------------------------------------------------
* next stage
*----------------------------------------------------------------------
* 10 pF and a DC current drawn out of VCM (negative when it is sunk).
* The AC part injects 1 A, so V(vcm) is the output impedance.
cnext vcm  0 10p
inext vcm  0 dc 0 ac 1

*----------------------------------------------------------------------
* R1's unit at this corner
*----------------------------------------------------------------------
* This resistor is one R1 leg with the 45 mVrms tone's peak (63.64 mV)
* across it. R1's peak current at code k is (k + 1) times its current.
vunit_hi unit_hi 0 {7*vdd/15 + 63.64m}
vunit_lo unit_lo 0 {7*vdd/15}
xunit    unit_hi unit_lo 0 sky130_fd_pr__res_high_po w=0.35 l=715

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* loop state in the const plot
setplot const
let vsup    = 0
let unit    = 0
let k       = 0
let i       = 0
let j       = 0
let peak    = 0
let f_start = 0
let f_top   = 0
let side    = 0
let load    = 0

op
let const.vsup = v(vdd)
let const.unit = i(vunit_lo)
set supply = "$&vsup"

* trim at its reset code 10000
alter vt4 dc=$supply

* With no current in the unit resistor no record is written, so the post
* script fails.
if const.unit < 1n
  echo "vcm_drive: no current in the unit resistor"
  let const.k = 16
end

save vcm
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
  let const.peak = (k + 1)*unit
  let const.f_top = 250*(k + 1)
  let const.f_start = f_top/1000
  set code = "$&k"
  let tone_peak_ua = 1e6*const.peak
  echo "code $code"
  print tone_peak_ua

  * The next stage draws anything from zero to 1 uA either way, and the
  * tone adds R1's peak current in both directions. The five points are
  * the ends of both ranges and zero, where the class-AB output has its
  * lowest transconductance.
  let const.j = 0
  while j < 5
    if j = 0
      let const.load = 0
      set point = zero
    end
    if j = 1
      let const.load = 1u + peak
      set point = source_crest
    end
    if j = 2
      let const.load = -peak
      set point = source_trough
    end
    if j = 3
      let const.load = -1u - peak
      set point = sink_crest
    end
    if j = 4
      let const.load = peak
      set point = sink_trough
    end
    alter inext dc=$&load

    * The sweep ends exactly on f_k, with 10 points a decade from f_k/1000.
    ac dec 10 $&f_start $&f_top
    wrdata zout_{$code}_$point v(vcm)
    destroy all
    setplot const
    let const.j = j + 1
  end

  let const.k = k + 1
end

*----------------------------------------------------------------------
* tone at the top code
*----------------------------------------------------------------------
* 45 mVrms at 1 kHz through the 2.2 kOhm source, with 1 uA drawn and then
* 1 uA sunk. The first millisecond is dropped and two periods are kept.
* R1's current is its voltage over R_u/16.
save vcm xdut.fb
if const.unit < 1n
  let const.side = 2
end
while side < 2
  let const.load = 1u - 2u*side
  set direction = source
  if side > 0
    set direction = sink
  end
  alter inext dc=$&load
  tran 2u 3m 1m 2u
  linearize v(vcm) v(xdut.fb)
  let vcm_ac = v(vcm)
  let r1_current = (v(xdut.fb) - v(vcm))*16*const.unit/63.64m
  wrdata tone_$direction vcm_ac r1_current
  destroy all
  setplot const
  let const.side = side + 1
end
.endc

.end
