vcm check: VCM, follower current and headroom, output impedance and loop margin under load

*======================================================================
* vcm_check.sp    VCM reference and its follower loop under load
*======================================================================

.include ../../cells/codebuf.spice
.include ../../cells/idac.spice
.include ../../cells/vcmbuf.spice
.include ../../cells/vcm.spice

.param k=15

*----------------------------------------------------------------------
* supplies, bias and code
*----------------------------------------------------------------------
* The reference has a supply of its own, so that its current reads apart.
vdd  vdd  0 {vdd}
vddv vddv 0 {vdd}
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
cvbp vbp 0 5p   $ estimated gate load of the DDA's current sources

*----------------------------------------------------------------------
* reference, its follower loop opened by a probe
*----------------------------------------------------------------------
xref vcm buf iref vddv 0 vcmcore
vfollow vcm buf dc 0 ac 0
ifollow 0   vcm dc 0 ac 0

* Next stage, 10 pF and a DC current drawn out of VCM (negative when sunk).
* Its AC part is the injection for the output impedance.
cnext vcm  0 10p
inext vcm  0 dc 0 ac 0

* R1's current at the top code and 45 mVrms in, at f_k
itone vcm  0 dc 0 sin(0 1.43u 4k)

.control
set num_threads=1

* loop state in the const plot
setplot const
let pairs = 0
let sources = 0

* Rated load both ways, and the tone's crests added to it. The follower
* does not depend on the code, so the top code stands for every code.
foreach load 0 1u -1u 2.43u -2.43u
  alter inext dc=$load

  * DC: VCM against 7/15 of VDD, follower current and headroom
  op
  let vcm_err_mv = (v(vcm) - 7*v(vdd)/15)/1m
  let ivcm_ua = -i(vddv)/1u
  let vds_tail = v(xref.xbuf.cs)
  let const.pairs = v(xref.xbuf.gp) - v(xref.xbuf.cs)
  if v(xref.xbuf.dm) - v(xref.xbuf.cs) < pairs
    let const.pairs = v(xref.xbuf.dm) - v(xref.xbuf.cs)
  end
  let vds_pair = pairs
  let vsd_mirror = v(vddv) - v(xref.xbuf.gp)
  let const.sources = v(xref.xbuf.gn)
  if v(xref.xbuf.pc) < sources
    let const.sources = v(xref.xbuf.pc)
  end
  if v(xref.xbuf.pn) - v(xref.xbuf.nc) < sources
    let const.sources = v(xref.xbuf.pn) - v(xref.xbuf.nc)
  end
  let vds_bias = sources
  let load_ua = $load/1e-6
  let ip_ua = @m.xref.xbuf.xmp.msky130_fd_pr__pfet_01v8_lvt[id]/1u
  let in_ua = @m.xref.xbuf.xmn.msky130_fd_pr__nfet_01v8_lvt[id]/1u
  print load_ua vcm_err_mv ivcm_ua ip_ua in_ua vds_tail vds_pair vsd_mirror vds_bias

  * output impedance, probe shorted
  alter inext acmag=1
  ac dec 20 1 100meg
  let zout = mag(v(vcm))
  let zout_peak_ohm = -1
  let zout_4k_ohm = -1
  meas ac zout_peak_ohm max zout from=1 to=4k
  meas ac zout_4k_ohm find zout at=4k
  if zout_peak_ohm < 0 | zout_4k_ohm < 0
    echo "vcm_check: output impedance not measured"
  end
  alter inext acmag=0

  * loop gain by double injection, voltage run then current run
  alter vfollow acmag=1
  ac dec 20 1 100meg
  set voltage_run = $curplot
  let v1 = v(vcm)
  let i1 = i(vfollow)
  alter vfollow acmag=0
  alter ifollow acmag=1
  ac dec 20 1 100meg
  alter ifollow acmag=0
  let d = 2*({$voltage_run}.i1*v(vcm) - {$voltage_run}.v1*i(vfollow)) + {$voltage_run}.v1 + i(vfollow)
  let loop = d/(1 - d)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossover_hz = -1
  meas ac crossover_hz when loop_mag=1 fall=1
  if crossover_hz > 0
    meas ac crossover_phase find loop_phase at=crossover_hz
    let pm_deg = 180 + crossover_phase
    let loop_dc_db = db(loop_mag[0])
    print pm_deg loop_dc_db
  else
    echo "vcm_check: no loop crossover"
  end

  setplot const
end

* transient: 1 uA drawn, and R1's current at 45 mVrms and the top code
alter inext dc=1u
tran 1u 2m
let vcm_pp = -1
meas tran vcm_pp pp v(vcm) from=1m to=2m
if vcm_pp < 0
  echo "vcm_check: VCM swing not measured"
else
  let vcm_swing_mv = vcm_pp/2/1m
  print vcm_swing_mv
end
.endc

.end
