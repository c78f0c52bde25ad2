EURAMP model: trim nearest the target, response and input noise at every code
*======================================================================
* behaviour.sp    Verilog-A model at every code
*======================================================================

* parameters from the block runs, set again after these lines by the run
.param r_u=714k r2_units=9 c1_fixed=64p c1_lsb=2.66p
.param gbw_low=105k gbw_top=1.2meg a0_low=6e3 a0_top=2e4
.param white_low=4e-14 white_top=1.6e-15 flicker_low=4.8e-12 flicker_top=1.3e-12

.model preamp_model euramp k=0 trim=16 r_u={r_u} r2_units={r2_units}
+ c1_fixed={c1_fixed} c1_lsb={c1_lsb} gbw_low={gbw_low} gbw_top={gbw_top}
+ a0_low={a0_low} a0_top={a0_top} white_low={white_low} white_top={white_top}
+ flicker_low={flicker_low} flicker_top={flicker_top}

* microphone: 2.2 kOhm source returning to VCM, noiseless
vref vcm 0 {7*vdd/15}
vsig src vcm dc 0 ac 1
rmic src inp 2.2k noisy=0

nmodel inp vcm out vcm preamp_model
cload out 0 5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* loop state lives in the const plot, which every analysis can see
setplot const
let k = 0
let trim = 0
let best = 0
let error = 0
let target = 0
let reference = 0

while k < 16
  altermod preamp_model k=$&k
  let const.target = 250*(k+1)
  let const.reference = target/10
  set reference = "$&reference"

  * trim code whose corner lies nearest the target
  let const.best = -1
  let const.error = 1e9
  let const.trim = 0
  while trim < 32
    altermod preamp_model trim=$&trim
    ac dec 20 10 1meg
    let gain = db(v(out)-v(vcm))
    * a failed measure leaves this value, which never wins
    let trial_corner_hz = -1e12
    meas ac trial_passband_db find gain at=$reference
    let edge = trial_passband_db - 3
    meas ac trial_corner_hz when gain=$&edge fall=1
    if abs(trial_corner_hz - target) < error
      let const.error = abs(trial_corner_hz - target)
      let const.best = trim
    end
    destroy all
    let const.trim = trim + 1
  end
  if best < 0
    echo "behaviour: no corner found at code $&k"
    quit 1
  end

  * response and noise at that code
  altermod preamp_model trim=$&best
  echo "model_trim_code = $&best"
  ac dec 20 10 1meg
  let response = v(out)-v(vcm)
  wrdata model_ac_$&k response
  noise v(out,vcm) vsig dec 20 100 100k
  setplot previous
  wrdata model_noise_$&k inoise_spectrum
  setplot const
  destroy all
  let const.k = k + 1
end
.endc
.end
