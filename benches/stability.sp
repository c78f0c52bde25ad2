* stability.sp    loop gain of the amplifier and of the VCM follower
*======================================================================
* stability.sp    loop gain of the amplifier and of the VCM follower
*======================================================================
.include cells.inc
.include drivers.inc
.include trim_drivers.inc

*----------------------------------------------------------------------
* supply, reference and microphone
*----------------------------------------------------------------------
vdd   vdd  0    {vdd}
iref  vdd  iref 100n
vsig  src  vcm  dc 0
rmic  src  inp  2.2k

*----------------------------------------------------------------------
* signal path, wired as in the preamp cell
*----------------------------------------------------------------------
xcode B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8
+ bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13
+ bb14 vdd 0 codebuf
xbias iref vbp bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2
+ bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 idac

xamp inp vcm fb vcm amp sx sy vbp vdd 0 dda
xrsx rsx 0 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=1
xrsy rsy 0 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=1
xrpx rsx 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrpy rsy 0 0 sky130_fd_pr__res_high_po w=0.35 l=4290
xrfx sx  rsx 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
xrfy sy  rsy 0 sky130_fd_pr__res_high_po w=0.35 l=3.4
xr2 out fb bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=9
xr1 fb vcm bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bb0 bb1 bb2 bb3
+ bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 bb12 bb13 bb14 vdd 0 rdac units=1
xc1 out fb t0 t1 t2 t3 t4 vdd 0 c1trim

* The follower drives buf. vcm is the reference node with its capacitor
* and every return, as in the vcm cell.
xref vcm buf iref vdd 0 vcmcore

* Rated load of the next stage, 10 pF. Its DC current is left at zero,
* where the class-AB output runs at its quiescent current and the
* follower's margin is lowest.
cnext vcm  0 10p

cwfb  fb   0 60f
cwvbp vbp  0 30f
cwout out  0 60f
cload out  0 5p

*----------------------------------------------------------------------
* loop probes
*----------------------------------------------------------------------
* Each probe is a short with an idle current source beside it. Only the
* probe being measured has an AC source turned on.
vmain   out  amp  dc 0 ac 0
imain   0    out  dc 0 ac 0
vfollow vcm  buf  dc 0 ac 0
ifollow 0    vcm  dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* loop state in the const plot
setplot const
let vsup = 0
let k = 0
let i = 0
let j = 0
let side = 0
let setting = 0
let drive = 0

* Each code's plots are dropped once written, and only the probed nodes
* are kept, because 16 codes of every node reached 2.8 GB a run.
save vdd out vcm i(vmain) i(vfollow)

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

  * amplifier loop at both ends of the trim range
  let const.side = 0
  while side < 2
    let const.setting = 31*side
    set prefix = low
    if side > 0
      set prefix = high
    end
    let const.j = 0
    while j < 5
      let const.drive = vsup*(floor(setting/2^j) - 2*floor(setting/2^(j+1)))
      alter vt$&j dc=$&drive
      let const.j = j + 1
    end

    alter vmain acmag=1
    ac dec 40 1 1g
    wrdata {$prefix}_v_$&k v(out) i(vmain)
    alter vmain acmag=0

    alter imain acmag=1
    ac dec 40 1 1g
    wrdata {$prefix}_i_$&k v(out) i(vmain)
    alter imain acmag=0

    setplot const
    let const.side = side + 1
  end

  * follower loop at the reset trim code 10000
  let const.j = 0
  while j < 4
    alter vt$&j dc=0
    let const.j = j + 1
  end
  alter vt4 dc=$supply

  alter vfollow acmag=1
  ac dec 40 1 1g
  wrdata follow_v_$&k v(vcm) i(vfollow)
  alter vfollow acmag=0

  alter ifollow acmag=1
  ac dec 40 1 1g
  wrdata follow_i_$&k v(vcm) i(vfollow)
  alter ifollow acmag=0

  setplot const
  destroy all
  let const.k = k + 1
end
.endc
.end
