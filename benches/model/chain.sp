textor-latch model: the core decides a 1 mV pair, CLK to DOUT
.include header.spice
.include cells.spice

.param vc=0.575 sign=1 dheld=1m trim=0.05 edge=100p
.param t_s=20n t_r=145n t_fire={t_r+10n} t_stop={t_fire+2n}

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rout_ibias ibias 0 10meg
cpad_ibias ibias 0 1p

* loop filter, and vc set by a source in series with it
* vc sits dheld/2 above its level while C_S tracks and dheld/2 below while C_R does. C_R
* draws its step from the loop filter, which gives back about a twentieth of it by the
* sampling edge, so the step is made larger by trim.
vvc vc_source 0 {vc}
rvc vc_source lf 10meg
cshunt lf 0 10p
rseries lf lf_mid 10k
cseries lf_mid 0 100p
vstep vc lf pwl(0 {sign*dheld/2} {t_s+5n} {sign*dheld/2} {t_s+6n} {-sign*dheld*(0.5+trim)})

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

* latch clock through a kit buffer
vclk clk_drive 0 pwl(0 0 {t_fire} 0 {t_fire+edge} {vdd})
rclk clk_drive clk_in 1k
xclk clkl clk_in vdd 0 sg13g2_buf_4

* core
xbias vdd 0 ibias pd vcm awake tl_bias
xsampler vdd 0 vc vcm inp inn st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb tl_sampler
xpreamp vdd 0 inp inn pre_p pre_n ibias vdd tl_preamp
xlatch vdd 0 pre_p pre_n clkl latch_p latch_n tl_strongarm
xsr vdd 0 latch_n latch_p swap swapb set_b reset_b dout doutb tl_srlatch
* output crossing straight, order 0
rswap 0 swap 1k
rswapb vdd swapb 1k

* sequencer decision detect
xdetect_pn detect_p reset_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_pp detect_p reset_b vdd vdd sg13_lv_pmos w=0.15u l=2u
xdetect_nn detect_n set_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_np detect_n set_b vdd vdd sg13_lv_pmos w=0.15u l=2u

* top-level wire loads
xcw_vc vc 0 cparasitic c=8f
xcw_vcm vcm 0 cparasitic c=15f
xcw_ibias ibias 0 cparasitic c=6f
xcw_awake awake 0 cparasitic c=4f
xcw_inp inp 0 cparasitic c=3f
xcw_inn inn 0 cparasitic c=3f
xcw_prep pre_p 0 cparasitic c=3f
xcw_pren pre_n 0 cparasitic c=3f
xcw_clkl clkl 0 cparasitic c=8f
xcw_latchp latch_p 0 cparasitic c=4f
xcw_latchn latch_n 0 cparasitic c=4f
xcw_setb set_b 0 cparasitic c=3f
xcw_resetb reset_b 0 cparasitic c=3f
xcw_swap swap 0 cparasitic c=4f
xcw_swapb swapb 0 cparasitic c=4f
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
xcw_dout dout 0 cparasitic c=5f

* output into a cell input and 10 fF
xload_dout dout_load dout vdd 0 sg13g2_inv_1
cload_dout dout 0 10f

* step limit at the decision
* breakpoints every 20 ps from just before the firing edge hold the steps to those of the
* latch runs and leave the tracking at the usual steps
vgrid grid 0 pwl(0 0 10p 1 20p 0 r=0 td={t_fire-0.2n})
rgrid grid 0 1k

* DOUT starts on the side that the pair must leave
.ic v(xsr.qi)={sign > 0 ? 0 : vdd} v(xsr.qbi)={sign > 0 ? vdd : 0}

.option noopiter
.save v(vdd) v(vc) v(clk_in) v(dout)
.tran 1n {t_stop} 0 10n

.csparam t_sample_sensor={t_s}
.csparam t_sample_reference={t_r}
.csparam t_from={t_fire-1n}
.csparam t_check={t_stop-0.1n}
.csparam sign_value={sign}

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran vc_sensor find v(vc) at=$&t_sample_sensor
meas tran vc_reference find v(vc) at=$&t_sample_reference
meas tran dout_start find v(dout) at=$&t_from
meas tran dout_end find v(dout) at=$&t_check
let held_mv = 1e3*(vc_sensor - vc_reference)
let right = 0
if sign_value > 0
  if dout_start < half and dout_end > half
    let right = 1
    meas tran delay trig v(clk_in) val=$&half rise=1 targ v(dout) val=$&half td=$&t_from rise=1
  end
else
  if dout_start > half and dout_end < half
    let right = 1
    meas tran delay trig v(clk_in) val=$&half rise=1 targ v(dout) val=$&half td=$&t_from fall=1
  end
end
if right = 1
  let delay_ns = 1e9*delay
  print held_mv delay_ns
else
  echo "error: the pair decided the wrong way, or DOUT did not start on the other side"
  print held_mv dout_start dout_end
end
.endc
.end
