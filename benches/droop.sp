textor-latch droop: held difference after a long reference phase against a short one

.param vc=0.575 dvc=1m t_hold=2u t_move=300n sleep=0 edge=100p
.param t_phase=1.4u t_sleep=20u i_bias=10u
.csparam t_phase_value={t_phase}
.csparam t_sleep_value={t_sleep}
.csparam vc_value={vc}
.param t_s=1u t_r={t_s+t_hold}

* supplies and bias
vdd vdd 0 {vdd}
* the bias source has a finite output resistance and the pin its pad capacitance
ibias vdd ibias {i_bias}
rout_ibias ibias 0 10meg
cpad_ibias ibias 0 1p
* a sleep, when asked for, starts 5 ns after the window arms
vpd pd 0 pwl(0 0 {t_r+5n} 0 {t_r+5.1n} {sleep*vdd})
ven en 0 pwl(0 {vdd} {t_r+5n} {vdd} {t_r+5.1n} {(1-sleep)*vdd})

* loop-filter model at vc
* The 1 MOhm path only sets the operating point; at fast and 105 C the switch leakage
* moves vc by a few mV through it. After C_S is sampled, a current step ramps vc by
* dvc in t_move, as slowly as a charge pump would.
vvc vc_source 0 {vc-dvc/2}
rvc vc_source vc 1meg
cshunt vc 0 10p
rseries vc lf_mid 10k
cseries lf_mid 0 100p
istep 0 vc pwl(0 0 {t_s+10n} 0 {t_s+20n} {dvc*112p/t_move} {t_s+10n+t_move} {dvc*112p/t_move} {t_s+20n+t_move} 0)

* switch controls
* both capacitors track from the start, C_S is sampled at t_s and C_R at t_r, then
* the window closes X, opens P and closes J
vst st_drive 0 pwl(0 {vdd} {t_s} {vdd} {t_s+edge} 0)
vsb sb_drive 0 pwl(0 {vdd} {t_s+0.5n} {vdd} {t_s+0.5n+edge} 0)
vrt rt_drive 0 pwl(0 {vdd} {t_r} {vdd} {t_r+edge} 0)
vrb rb_drive 0 pwl(0 {vdd} {t_r+0.5n} {vdd} {t_r+0.5n+edge} 0)
vx x_drive 0 pwl(0 0 {t_r+1n} 0 {t_r+1n+edge} {vdd})
vp p_drive 0 pwl(0 {vdd} {t_r+1.5n} {vdd} {t_r+1.5n+edge} 0)
vj j_drive 0 pwl(0 0 {t_r+2n} 0 {t_r+2n+edge} {vdd})
estb stb_drive vdd st_drive 0 -1
esbb sbb_drive vdd sb_drive 0 -1
ertb rtb_drive vdd rt_drive 0 -1
erbb rbb_drive vdd rb_drive 0 -1
exb xb_drive vdd x_drive 0 -1
epb pb_drive vdd p_drive 0 -1
ejb jb_drive vdd j_drive 0 -1
rst st_drive st 1k
rstb stb_drive stb 1k
rsb sb_drive sb 1k
rsbb sbb_drive sbb 1k
rrt rt_drive rt 1k
rrtb rtb_drive rtb 1k
rrb rb_drive rb 1k
rrbb rbb_drive rbb 1k
rx x_drive x 1k
rxb xb_drive xb 1k
rp p_drive p 1k
rpb pb_drive pb 1k
rj j_drive j 1k
rjb jb_drive jb 1k
* crossed join open, order 0
rk 0 k 1k
rkb vdd kb 1k

xbias vdd 0 ibias pd vcm awake tl_bias
xsampler vdd 0 vc vcm inp inn st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb tl_sampler
xpreamp vdd 0 inp inn outp outn ibias en tl_preamp

* in lock, vc moves by 1 mV in 300 ns between the samples: the error of the held
* difference after a reference phase of t_phase against one of 0.5 us. The top-plate
* divider k that refers the top plates back to vc comes from two pairs out of lock, vc
* moved by +400 mV and -400 mV in 10 us around the middle of its range. Last, the drift
* of the held difference in a sleep of t_sleep with the window armed.
.control
set num_threads=1
set vc_start = $&vc_value
let dvcs = vector(4)
let holds = vector(4)
let dvcs[0] = 1e-3
let dvcs[1] = 1e-3
let dvcs[2] = 0.4
let dvcs[3] = -0.4
let holds[0] = 0.5e-6
let holds[1] = t_phase_value
let holds[2] = 12e-6
let holds[3] = 12e-6
let tops = vector(4)
let helds = vector(4)
let run_index = 0
while run_index < 4
  let dvc_now = dvcs[run_index]
  let hold_now = holds[run_index]
  let move_now = 300e-9 + (run_index gt 1) * 9.7e-6
  let centre = $vc_start + (run_index gt 1) * (0.575 - $vc_start)
  alterparam vc = $&centre
  alterparam dvc = $&dvc_now
  alterparam t_hold = $&hold_now
  alterparam t_move = $&move_now
  alterparam sleep = 0
  reset
  let t_s = 1e-6
  let t_r = t_s + hold_now
  let t_read = t_r + 25e-9
  let t_stop = t_read + 1e-9
  tran 1n $&t_stop 0 10n
  meas tran vc_s find v(vc) at=$&t_s
  meas tran vc_r find v(vc) at=$&t_r
  let top_plates = v(inp) - v(inn)
  meas tran top_now find top_plates at=$&t_read
  let tops[run_index] = top_now
  let helds[run_index] = vc_s - vc_r
  let run_index = run_index + 1
end
let k = (tops[2] - tops[3]) / (helds[2] - helds[3])
let errors = tops / k - helds
let droop_mv = abs(errors[1] - errors[0]) * 1e3
echo "top-plate divider k = $&k"
echo "droop_mv = $&droop_mv"
set divider = $&k
let sleep_start = 2.1e-6
let sleep_end = sleep_start + t_sleep_value
let sleep_stop = sleep_end + 10e-9
set sleep_start = $&sleep_start
set sleep_end = $&sleep_end
set sleep_stop = $&sleep_stop

alterparam vc = $vc_start
alterparam dvc = 1e-3
alterparam t_hold = 1e-6
alterparam t_move = 300e-9
alterparam sleep = 1
reset
tran 1n $sleep_stop 0 10n
let top_difference = v(inp) - v(inn)
meas tran difference_start find top_difference at=$sleep_start
meas tran difference_end find top_difference at=$sleep_end
let sleep_droop_mv = abs(difference_end - difference_start) / $divider * 1e3
echo "sleep_droop_mv = $&sleep_droop_mv"
.endc
.end
