textor-latch model: top-plate divider of the sampler into the preamplifier gates
.include header.spice
.include cells.spice

.param vc=0.575 sign=1 dheld=10m edge=100p
.param t_s=20n t_r=145n t_read={t_r+8n} t_stop={t_read+0.5n}

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rout_ibias ibias 0 10meg
cpad_ibias ibias 0 1p

* loop filter, and vc set by a source in series with it
* vc sits dheld/2 above its level while C_S tracks and dheld/2 below while C_R does. The
* divider is read from the held difference that vc really had.
vvc vc_source 0 {vc}
rvc vc_source lf 10meg
cshunt lf 0 10p
rseries lf lf_mid 10k
cseries lf_mid 0 100p
vstep vc lf pwl(0 {sign*dheld/2} {t_s+5n} {sign*dheld/2} {t_s+6n} {-sign*dheld/2})

* switch controls
vst st_drive 0 pwl(0 {vdd} {t_s} {vdd} {t_s+edge} 0)
vsb sb_drive 0 pwl(0 {vdd} {t_s+0.5n} {vdd} {t_s+0.5n+edge} 0)
vrt rt_drive 0 pwl(0 {vdd} {t_r} {vdd} {t_r+edge} 0)
vrb rb_drive 0 pwl(0 {vdd} {t_r+0.5n} {vdd} {t_r+0.5n+edge} 0)
vx x_drive 0 pwl(0 0 {t_r+1n} 0 {t_r+1n+edge} {vdd})
vp p_drive 0 pwl(0 {vdd} {t_r+1.5n} {vdd} {t_r+1.5n+edge} 0)
vj j_drive 0 pwl(0 0 {t_r+2n} 0 {t_r+2n+edge} {vdd})

* complements
estb stb_drive vdd st_drive 0 -1
esbb sbb_drive vdd sb_drive 0 -1
ertb rtb_drive vdd rt_drive 0 -1
erbb rbb_drive vdd rb_drive 0 -1
exb xb_drive vdd x_drive 0 -1
epb pb_drive vdd p_drive 0 -1
ejb jb_drive vdd j_drive 0 -1

* drivers through 1 kOhm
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
* crossed join held open, order 0
rk 0 k 1k
rkb vdd kb 1k

* core
xbias vdd 0 ibias pd vcm awake tl_bias
xsampler vdd 0 vc vcm inp inn st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb tl_sampler
xpreamp vdd 0 inp inn pre_p pre_n ibias vdd tl_preamp
vclk clkl 0 0
xlatch vdd 0 pre_p pre_n clkl latch_p latch_n tl_strongarm

* top-level wire loads
xcw_vc vc 0 cparasitic c=8f
xcw_vcm vcm 0 cparasitic c=15f
xcw_ibias ibias 0 cparasitic c=6f
xcw_awake awake 0 cparasitic c=4f
xcw_inp inp 0 cparasitic c=3f
xcw_inn inn 0 cparasitic c=3f
xcw_prep pre_p 0 cparasitic c=3f
xcw_pren pre_n 0 cparasitic c=3f
xcw_st st 0 cparasitic c=6f
xcw_stb stb 0 cparasitic c=6f
xcw_sb sb 0 cparasitic c=6f
xcw_sbb sbb 0 cparasitic c=6f
xcw_rt rt 0 cparasitic c=6f
xcw_rtb rtb 0 cparasitic c=6f
xcw_rb rb 0 cparasitic c=6f
xcw_rbb rbb 0 cparasitic c=6f
xcw_x x 0 cparasitic c=6f
xcw_xb xb 0 cparasitic c=6f
xcw_j j 0 cparasitic c=6f
xcw_jb jb 0 cparasitic c=6f
xcw_k k 0 cparasitic c=6f
xcw_kb kb 0 cparasitic c=6f
xcw_p p 0 cparasitic c=6f
xcw_pb pb 0 cparasitic c=6f

.option noopiter
.save v(vdd) v(vc) v(inp) v(inn)
.tran 1n {t_stop} 0 10n

.csparam t_sample_sensor={t_s}
.csparam t_sample_reference={t_r}
.csparam t_read_top={t_read}

.control
set num_threads=1
run
meas tran vc_sensor find v(vc) at=$&t_sample_sensor
meas tran vc_reference find v(vc) at=$&t_sample_reference
let top_wave = v(inp) - v(inn)
meas tran top_plates find top_wave at=$&t_read_top
let held_mv = 1e3*(vc_sensor - vc_reference)
let top_mv = 1e3*top_plates
print held_mv top_mv
.endc
.end
