* closed_loop.sp    closed-loop response and noise at every code
*======================================================================
* closed_loop.sp    closed-loop response and noise at every code
*======================================================================
.include cells.inc
.include drivers.inc
.include trim_drivers.inc

* supply and reference
vdd vdd 0 dc {vdd} ac 0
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
let code = 0
let bit = 0
let trial = 0
let setting = 0
let drive = 0
let target = 0
let reference = 0
let low = 0
let best = 0
let error = 0
let offset = 0
let reject_low = 0
let reject_high = 0
let supply = 0

* Each code's plots are dropped once written, because 16 codes of every
* node reached 3.5 GB a run. A save list would leave .noise with no data.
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
  * output offset against VCM, and the supply current with IREF
  op
  let const.offset = 1000*(v(out) - v(vcm))
  echo "out_offset_mv = $&offset"
  let const.supply = -1e6*i(vdd)
  echo "supply_ua = $&supply"

  let const.target = 250*(k+1)
  let const.reference = target/10
  set reference = "$&reference"

  * trim search against the target corner, MSB first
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
    ac dec 20 10 1meg
    let gain = db(v(out)-v(vcm))
    meas ac passband find gain at=$reference
    let edge = passband - 3
    meas ac corner when gain=$&edge fall=1
    if corner > target
      let const.code = trial
    end
    let const.bit = bit - 1
  end

  * round: the search truncates, so the next code up may land closer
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
      ac dec 20 10 1meg
      let gain = db(v(out)-v(vcm))
      meas ac passband find gain at=$reference
      let edge = passband - 3
      meas ac corner when gain=$&edge fall=1
      if abs(corner - target) < error
        let const.error = abs(corner - target)
        let const.best = low
      end
    end
    let const.low = low + 1
  end
  let const.code = best

  * final response and noise at the chosen trim
  let const.setting = code
  let const.j = 0
  while j < 5
    let const.drive = vsup*(floor(setting/2^j) - 2*floor(setting/2^(j+1)))
    alter vt$&j dc=$&drive
    let const.j = j + 1
  end
  echo "trim_code = $&code"
  ac dec 20 10 1meg
  let response = v(out)-v(vcm)
  wrdata ac_$&k response
  noise v(out,vcm) vsig dec 20 100 100k
  setplot previous
  wrdata noise_$&k inoise_spectrum
  setplot const

  * supply rejection at the lowest and top codes, OUT against VCM
  if k = 0 or k = 15
    alter vsig acmag=0
    alter vdd acmag=1
    ac lin 1 217 217
    let const.reject_low = -db(v(out) - v(vcm))
    ac lin 1 1000 1000
    let const.reject_high = -db(v(out) - v(vcm))
    if k = 0
      echo "psr_lowest_217hz_db = $&reject_low"
      echo "psr_lowest_1khz_db = $&reject_high"
    else
      echo "psr_top_217hz_db = $&reject_low"
      echo "psr_top_1khz_db = $&reject_high"
    end
    alter vdd acmag=0
    alter vsig acmag=1
    setplot const
  end
  destroy all
  let const.k = k + 1
end

* current sources' V_SD at the top code, where the pairs' V_GS is largest
op
let tail1 = v(vdd) - v(xdut.xamp.s1)
let tail2 = v(vdd) - v(xdut.xamp.s2)
let load = v(vdd) - v(out)
let pairs = v(xdut.xamp.s1) - v(xdut.xamp.x)
foreach drain_side x y
  if v(xdut.xamp.s1) - v(xdut.xamp.$drain_side) < pairs
    let pairs = v(xdut.xamp.s1) - v(xdut.xamp.$drain_side)
  end
  if v(xdut.xamp.s2) - v(xdut.xamp.$drain_side) < pairs
    let pairs = v(xdut.xamp.s2) - v(xdut.xamp.$drain_side)
  end
end
echo "tail1_vsd_v = $&tail1"
echo "tail2_vsd_v = $&tail2"
echo "load_vsd_v = $&load"
echo "pair_vsd_v = $&pairs"
.endc
.end
