EURAMP input range testbench: noise and THD over rising levels at the top code
*======================================================================
* range.sp    input range and noise at the top code
*======================================================================
.include cells.inc
.include drivers.inc
.include trim_drivers.inc

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
vdd  vdd  0    {vdd}
iref vdd  iref 100n

*----------------------------------------------------------------------
* microphone: a 1 kHz tone that rises every 2 ms
*----------------------------------------------------------------------
* Each source adds its step of level (mVrms) from its delay on. The
* delays are whole periods, so every step starts at a zero crossing and
* the tones add in phase: 20, 25, 30, 35, 40, 42.5, 45, 47.5, 50, 55,
* 60, 65 and 70 mVrms.
vsig0  src0  vcm   dc 0 ac 1 sin(0 {sqrt(2)*20e-3}  1k 0)
vsig1  src1  src0  dc 0 sin(0 {sqrt(2)*5e-3}   1k 2m)
vsig2  src2  src1  dc 0 sin(0 {sqrt(2)*5e-3}   1k 4m)
vsig3  src3  src2  dc 0 sin(0 {sqrt(2)*5e-3}   1k 6m)
vsig4  src4  src3  dc 0 sin(0 {sqrt(2)*5e-3}   1k 8m)
vsig5  src5  src4  dc 0 sin(0 {sqrt(2)*2.5e-3} 1k 10m)
vsig6  src6  src5  dc 0 sin(0 {sqrt(2)*2.5e-3} 1k 12m)
vsig7  src7  src6  dc 0 sin(0 {sqrt(2)*2.5e-3} 1k 14m)
vsig8  src8  src7  dc 0 sin(0 {sqrt(2)*2.5e-3} 1k 16m)
vsig9  src9  src8  dc 0 sin(0 {sqrt(2)*5e-3}   1k 18m)
vsig10 src10 src9  dc 0 sin(0 {sqrt(2)*5e-3}   1k 20m)
vsig11 src11 src10 dc 0 sin(0 {sqrt(2)*5e-3}   1k 22m)
vsig12 src12 src11 dc 0 sin(0 {sqrt(2)*5e-3}   1k 24m)

* noiseless in .noise, because the source's noise is left out of
* input-referred figures
rmic src12 inp 2.2k noisy=0

xdut inp vcm out vcm iref B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14
+ t0 t1 t2 t3 t4 vdd 0 preamp
cload out 0 5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

*----------------------------------------------------------------------
* loop state, kept in the const plot
*----------------------------------------------------------------------
setplot const
let vsup      = 0
let code      = 0
let bit       = 0
let trial     = 0
let setting   = 0
let j         = 0
let drive     = 0
let low       = 0
let best      = 0
let error     = 0
let target    = 4000
let reference = 400
let ok        = 1

op
let const.vsup = v(vdd)
set supply = "$&vsup"

* top code
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vb$i dc=$supply
end

*----------------------------------------------------------------------
* C1 trim against the 4 kHz corner, MSB first
*----------------------------------------------------------------------
let const.code = 0
let const.bit = 4
while bit >= 0
  let const.trial = code + 2^bit
  let const.setting = trial
  let const.j = 0
  while j < 5
    let const.drive = vsup*(floor(setting/2^j) - 2*floor(setting/2^(j+1)))
    alter vt$&j dc=$&drive
    let const.j = j + 1
  end
  ac dec 20 100 100k
  let gain = db(v(out)-v(vcm))
  let passband = -1e3
  let corner = -1
  meas ac passband find gain at=$&reference
  let edge = passband - 3
  meas ac corner when gain=$&edge fall=1
  if corner < 0
    echo "range: no corner found at trim code $&trial"
    let const.ok = 0
  end
  if corner > target
    let const.code = trial
  end
  destroy all
  let const.bit = bit - 1
end

* The search truncates, so the next code up is tried as well.
let const.low = code
let const.best = code
let const.error = 1e9
while low <= code + 1
  if low < 32
    let const.setting = low
    let const.j = 0
    while j < 5
      let const.drive = vsup*(floor(setting/2^j) - 2*floor(setting/2^(j+1)))
      alter vt$&j dc=$&drive
      let const.j = j + 1
    end
    ac dec 20 100 100k
    let gain = db(v(out)-v(vcm))
    let passband = -1e3
    let corner = -1
    meas ac passband find gain at=$&reference
    let edge = passband - 3
    meas ac corner when gain=$&edge fall=1
    if corner < 0
      echo "range: no corner found at trim code $&low"
      let const.ok = 0
    end
    if abs(corner - target) < error
      let const.error = abs(corner - target)
      let const.best = low
    end
    destroy all
  end
  let const.low = low + 1
end

let const.setting = best
let const.j = 0
while j < 5
  let const.drive = vsup*(floor(setting/2^j) - 2*floor(setting/2^(j+1)))
  alter vt$&j dc=$&drive
  let const.j = j + 1
end
echo "trim_code = $&best"

*----------------------------------------------------------------------
* response and input noise at the chosen trim
*----------------------------------------------------------------------
* No record is written after a failed search, so the post script fails.
ac dec 20 10 1meg
let response = v(out) - v(vcm)
if const.ok > 0
  wrdata response response
end
noise v(out,vcm) vsig0 dec 20 100 100k
setplot previous
if const.ok > 0
  wrdata noise inoise_spectrum
end
destroy all

*----------------------------------------------------------------------
* rising tone
*----------------------------------------------------------------------
* A maximum step of 1 us, linearized on the same step, keeps the
* integration and interpolation floor far below the harmonics.
save out vcm src12
tran 1u 26m 0 1u
linearize v(out) v(vcm) v(src12)
let relative = v(out) - v(vcm)
let absolute = v(out)
let input = v(src12) - v(vcm)
if const.ok > 0
  wrdata tone relative absolute input
end
.endc

.end
