textor-latch noise: .noise estimate of the hold network and preamplifier, referred to the held difference

.param vc=0.575 delta=5m
.param track_s=1 track_r=1 compare=0
.csparam vc_value={vc}

.options method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vpd pd 0 0
ven en 0 {vdd}
vclk clk 0 0

* loop-filter model with the test source in series
* The loop-filter resistors are noiseless so that only the macro is counted. The
* 10 MOhm path sets vc in the operating point, against the switches' gate leakage, and
* cuts off near 150 Hz.
vvc vc_source 0 {vc}
rdc vc_source lf 10meg noisy=0
cshunt lf 0 10p
rseries lf lf_mid 10k noisy=0
cseries lf_mid 0 100p
vtest vc lf dc 0 ac 1 pwl(0 0 20n 0 21n {delta} 1026n {delta} 1027n 0 2020n 0 2021n {-delta})

* switch controls
* Each control has a dc level for the .noise states and a pwl for the gain transient.
* The transient samples C_R first and steps vtest while C_S alone tracks, so the held
* difference sees the same loop-filter loading as the ac gain of the track state. The
* loop filter settles for 1 us before C_S is sampled. Both signs of delta are run.
vst st 0 dc {vdd*track_s} pwl(0 {vdd} 1000n {vdd} 1000.1n 0 1026n 0 1026.1n {vdd} 3000n {vdd} 3000.1n 0)
vsb sb 0 dc {vdd*track_s} pwl(0 {vdd} 1000.5n {vdd} 1000.6n 0 1026n 0 1026.1n {vdd} 3000.5n {vdd} 3000.6n 0)
vrt rt 0 dc {vdd*track_r} pwl(0 {vdd} 10n {vdd} 10.1n 0 1026n 0 1026.1n {vdd} 2010n {vdd} 2010.1n 0)
vrb rb 0 dc {vdd*track_r} pwl(0 {vdd} 10.5n {vdd} 10.6n 0 1026n 0 1026.1n {vdd} 2010.5n {vdd} 2010.6n 0)
vx x 0 dc {vdd*compare} pwl(0 0 1001n 0 1001.1n {vdd} 1025.5n {vdd} 1025.6n 0 3001n 0 3001.1n {vdd})
vp p 0 dc {vdd*(1-compare)} pwl(0 {vdd} 1001n {vdd} 1001.1n 0 1025.5n 0 1025.6n {vdd} 3001n {vdd} 3001.1n 0)
vj j 0 dc {vdd*compare} pwl(0 0 1001.5n 0 1001.6n {vdd} 1025n {vdd} 1025.1n 0 3001.5n 0 3001.6n {vdd})

* complements
estb stb vdd st 0 -1
esbb sbb vdd sb 0 -1
ertb rtb vdd rt 0 -1
erbb rbb vdd rb 0 -1
exb xb vdd x 0 -1
ejb jb vdd j 0 -1
* crossed join open, order 0
vk k 0 0
vkb kb 0 {vdd}
epb pb vdd p 0 -1

* blocks
xbias vdd 0 ibias pd vcm awake tl_bias
xsampler vdd 0 vc vcm inp inn st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb tl_sampler
xpreamp vdd 0 inp inn outp outn ibias en tl_preamp
xlatch vdd 0 outp outn clk latch_p latch_n tl_strongarm

* wire loads between blocks
xcw_vc vc 0 cparasitic c=8f
xcw_vcm vcm 0 cparasitic c=15f
xcw_inp inp 0 cparasitic c=3f
xcw_inn inn 0 cparasitic c=3f
xcw_outp outp 0 cparasitic c=3f
xcw_outn outn 0 cparasitic c=3f

* operating point of the floating top plates
* In the compare state the top plates and preamplifier gates have no dc path, so
* noiseless 10 MOhm resistors hold them at vcm with the preamplifier balanced. With
* the hold network they cut off near 10 kHz, and in the 20 ns compare window of the
* transient they move the held difference by about 0.1 %.
rhold_p inp vcm 10meg noisy=0
rhold_n inn vcm 10meg noisy=0

* operating point of a held capacitor
* In a track state the other capacitor's plates float, and at -40 C their leakage is too
* small for the operating point to converge: ngspice fell back to a transient operating
* point with VC far off. A shunt on every node solved it at some corners only, and left the
* held bottom plate far from VC, whose open switch then leaked VC away by up to 120 mV.
* Noiseless 10 GOhm resistors hold the plates where a sample would leave them; they cut
* off near 8 Hz.
rkeep_bs xsampler.bs vc 10g noisy=0
rkeep_br xsampler.br vc 10g noisy=0
rkeep_ts xsampler.ts vcm 10g noisy=0
rkeep_tr xsampler.tr vcm 10g noisy=0

.control
set num_threads=1
set vc_start = $&vc_value

* gain of the compare state
tran 1n 3025n
let step = v(vc) - v(lf)
let held = v(xsampler.bs) - v(xsampler.ts) - v(xsampler.br) + v(xsampler.tr)
let top = v(xsampler.tr) - v(xsampler.ts)
let out = v(outp) - v(outn)
meas tran step_pos find step at=999n
meas tran step_neg find step at=2999n
meas tran held_pos find held at=1000.9n
meas tran held_neg find held at=3000.9n
meas tran top_pos find top at=1020n
meas tran top_neg find top at=3020n
meas tran out_pos find out at=1020n
meas tran out_neg find out at=3020n
let gain = (out_pos - out_neg)/(step_pos - step_neg)
set gain_compare = $&gain
let gain = (held_pos - held_neg)/(step_pos - step_neg)
set gain_held = $&gain
let gain = (top_pos - top_neg)/(held_pos - held_neg)
set top_plate_divider = $&gain
let gain = (out_pos - out_neg)/(top_pos - top_neg)
set preamp_gain = $&gain

* track C_S
* Noise is integrated from 1 kHz, the slowest phase clock, because slower noise is
* common to both samples.
alterparam track_s=1
alterparam track_r=0
alterparam compare=0
reset
op
let op_error = abs(v(xsampler.bs) - v(vc)) + abs(v(xsampler.ts) - v(vcm)) + abs(v(vc) - $vc_start) / 20
if op_error gt 1m
  set op_failed = "track C_S"
end
if v(rt) gt 0.1
  set op_failed = "track C_S"
end
ac lin 1 1k 1k
let gain = mag(v(xsampler.bs) - v(xsampler.ts))
set gain_track_s = $&gain
noise v(xsampler.ts,xsampler.bs) vtest dec 20 1k 100g 1
let vn = 1e3*onoise_total/$gain_track_s
set vn_track_s_mv = $&vn

* track C_R
alterparam track_s=0
alterparam track_r=1
alterparam compare=0
reset
op
let op_error = abs(v(xsampler.br) - v(vc)) + abs(v(xsampler.tr) - v(vcm)) + abs(v(vc) - $vc_start) / 20
if op_error gt 1m
  set op_failed = "track C_R"
end
if v(st) gt 0.1
  set op_failed = "track C_R"
end
ac lin 1 1k 1k
let gain = mag(v(xsampler.br) - v(xsampler.tr))
set gain_track_r = $&gain
noise v(xsampler.tr,xsampler.br) vtest dec 20 1k 100g 1
let vn = 1e3*onoise_total/$gain_track_r
set vn_track_r_mv = $&vn

* compare
alterparam track_s=0
alterparam track_r=0
alterparam compare=1
reset
op
print v(vcm) v(inp) v(inn) v(outp) v(outn) v(xsampler.bs) v(xsampler.br)
let op_error = abs(v(inp) - v(inn)) + abs(v(outp) - v(outn))
if op_error gt 1m
  set op_failed = "compare"
end
if v(x) lt 0.5*v(vdd)
  set op_failed = "compare"
end
noise v(outp,outn) vtest dec 20 1k 100g 1
let vn = 1e3*onoise_total/$gain_compare
set vn_compare_mv = $&vn

* results
if $?op_failed
  echo "error: the operating point of the $op_failed state is wrong, no noise figure"
else
  let gain_held = $gain_held
  let top_plate_divider = $top_plate_divider
  let preamp_gain = $preamp_gain
  let gain_track_s = $gain_track_s
  let gain_track_r = $gain_track_r
  let gain_compare = $gain_compare
  let vn_track_s_mv = $vn_track_s_mv
  let vn_track_r_mv = $vn_track_r_mv
  let vn_compare_mv = $vn_compare_mv
  let vn_rms_mv = sqrt(vn_track_s_mv^2 + vn_track_r_mv^2 + vn_compare_mv^2)
  print gain_held top_plate_divider preamp_gain
  print gain_track_s gain_track_r gain_compare
  print vn_track_s_mv vn_track_r_mv vn_compare_mv
  print vn_rms_mv
  echo "vn_rms_mv is a .noise estimate that adds the sampled noise of both track states and the compare state in power"
end
.endc
.end
