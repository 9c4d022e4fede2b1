textor-latch offset: binary search of the held difference on the core in both orders, one pair a step
.include ../cells/tl_bias.spice
.include ../cells/tl_sampler.spice
.include ../cells/tl_preamp.spice
.include ../cells/tl_strongarm.spice
.include ../cells/tl_srlatch.spice

.param vc=0.575 dheld=0 edge=100p order=0
.param t_sensor=5n t_step=8n t_reference=128n
.param t_fire={t_reference+10n} t_read={t_reference+13n} t_stop={t_read+0.5n}
.param c_step=12p tau_filter=1u

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* pad and clamps at IBIAS
* gear integration stalls at a pin fed by a current source alone, so the pin gets the
* 1 pF that its pad would add
cpad_ibias ibias 0 1p

* loop filter at vc
* the 10 MOhm path only sets the operating point, and its 1 ms time constant leaves the
* transient alone
vvc vc_source 0 {vc}
rvc vc_source vc 10meg
cshunt vc 0 10p
rseries vc lf_mid 10k
cseries lf_mid 0 100p

* step of vc between the samples
* a 10 ns charge moves the shunt and the tracking C_R by dheld, with the current that the
* 100 pF draws through 10 kOhm added so that vc stays flat after it. the step also pushes
* charge through C_R into VCM, whose replica recovers with a time constant of about 20 ns,
* so C_R is sampled 120 ns later, when VCM is back within 0.2 % of the step.
istep vc 0 pwl(0 0 {t_step} 0 {t_step+5n} {c_step*dheld/5n+dheld/20k} {t_step+10n} {dheld/10k}
+ {t_stop} {dheld/10k*exp(-(t_stop-t_step-10n)/tau_filter)})

* switch controls
vst st_drive 0 pwl(0 {vdd} {t_sensor} {vdd} {t_sensor+edge} 0)
vsb sb_drive 0 pwl(0 {vdd} {t_sensor+0.5n} {vdd} {t_sensor+0.5n+edge} 0)
vrt rt_drive 0 pwl(0 {vdd} {t_reference} {vdd} {t_reference+edge} 0)
vrb rb_drive 0 pwl(0 {vdd} {t_reference+0.5n} {vdd} {t_reference+0.5n+edge} 0)
vx x_drive 0 pwl(0 0 {t_reference+1n} 0 {t_reference+1n+edge} {vdd})
vp p_drive 0 pwl(0 {vdd} {t_reference+1.5n} {vdd} {t_reference+1.5n+edge} 0)
* order 0 joins through J and passes the latch outputs straight, order 1 through K and crossed
vj j_drive 0 pwl(0 0 {t_reference+2n} 0 {t_reference+2n+edge} {vdd*(1-order)})
vk k_drive 0 pwl(0 0 {t_reference+2n} 0 {t_reference+2n+edge} {vdd*order})
vswap swap_drive 0 {vdd*order}

* complements
estb stb_drive vdd st_drive 0 -1
esbb sbb_drive vdd sb_drive 0 -1
ertb rtb_drive vdd rt_drive 0 -1
erbb rbb_drive vdd rb_drive 0 -1
exb xb_drive vdd x_drive 0 -1
epb pb_drive vdd p_drive 0 -1
ejb jb_drive vdd j_drive 0 -1
ekb kb_drive vdd k_drive 0 -1
eswapb swapb_drive vdd swap_drive 0 -1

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
rk k_drive k 1k
rkb kb_drive kb 1k
rswap swap_drive swap 1k
rswapb swapb_drive swapb 1k

* latch clock
vclk clk_drive 0 pwl(0 0 {t_fire} 0 {t_fire+edge} {vdd})
rclk clk_drive clk_in 1k
xclk clkl clk_in vdd 0 sg13g2_buf_4

* core
xbias vdd 0 ibias pd vcm awake tl_bias
xsampler vdd 0 vc vcm inp inn st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb tl_sampler
xpreamp vdd 0 inp inn pre_p pre_n ibias vdd tl_preamp
xlatch vdd 0 pre_p pre_n clkl latch_p latch_n tl_strongarm
xsr vdd 0 latch_n latch_p swap swapb set_b reset_b dout doutb tl_srlatch

* sequencer decision detect
* the macro loads each crossing output with one of these inverters, and the latch's offset
* depends on that load, so the bench keeps them
xdetect_sn detect_s set_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_sp detect_s set_b vdd vdd sg13_lv_pmos w=0.15u l=2u
xdetect_rn detect_r reset_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_rp detect_r reset_b vdd vdd sg13_lv_pmos w=0.15u l=2u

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
xcw_swap swap 0 cparasitic c=4f
xcw_swapb swapb 0 cparasitic c=4f
xcw_setb set_b 0 cparasitic c=3f
xcw_resetb reset_b 0 cparasitic c=3f
xcw_p p 0 cparasitic c=6f
xcw_pb pb 0 cparasitic c=6f
xcw_dout dout 0 cparasitic c=5f

* output into a cell input and 10 fF
xload_dout dout_load dout vdd 0 sg13g2_inv_1
cload_dout dout 0 10f

* the plain Newton start never converges on this core and gmin stepping always follows,
* so each step's operating point starts with gmin stepping
.option noopiter
.save v(vc) v(dout)
.tran 1n {t_stop} 0 10n
.csparam supply={vdd}
.csparam t_sample_sensor={t_sensor}
.csparam t_sample_reference={t_reference}
.csparam t_dout={t_read}

* dout is 1 when the held difference is above the offset, in either order. eight halvings
* of +-16 mV leave a bracket of 125 uV, and each trip point is the mean of the held
* differences that vc really had at its two ends, which puts it within 62.5 uV and takes
* the scale of the current step out. the deck loads with dheld at the first midpoint and
* order 0, so the first step needs no reload. the sample's mismatch stays across both
* searches, so their mean is the offset that the alternating order leaves.
.control
set num_threads=1
let failed = 0
let trip = vector(2)
let order = 0
while order < 2
  let low = -16e-3
  let high = 16e-3
  let held_low = 1
  let held_high = 1
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    destroy all
    if step > 0 or order > 0
      alterparam dheld = $&middle
      alterparam order = $&order
      reset
    end
    run

    let vc_sensor = -1
    let vc_reference = -1
    let dout_level = -1
    meas tran vc_sensor find v(vc) at=$&t_sample_sensor
    meas tran vc_reference find v(vc) at=$&t_sample_reference
    meas tran dout_level find v(dout) at=$&t_dout
    if vc_sensor < -0.5 or vc_reference < -0.5 or dout_level < -0.5
      let failed = 1
      break
    end
    if dout_level > 0.2 * supply and dout_level < 0.8 * supply
      echo "error: dout is not a logic level at step $&step, order $&order"
      let failed = 1
      break
    end

    let held = vc_sensor - vc_reference
    let held_uv = 1e6 * held
    if dout_level > 0.5 * supply
      let high = middle
      let held_high = held
      echo "order $&order step $&step: held $&held_uv uV, dout 1"
    else
      let low = middle
      let held_low = held
      echo "order $&order step $&step: held $&held_uv uV, dout 0"
    end
    let step = step + 1
  end
  if failed > 0
    break
  end
  if held_low > 0.5 or held_high > 0.5
    echo "error: the trip point in order $&order lies outside the search range of +-16 mV"
    let failed = 1
    break
  end
  let trip[order] = (held_low + held_high) / 2
  let order = order + 1
end

if failed > 0
  echo "error: a search did not simulate, measure or close"
else
  let vos_mv = 1e3 * trip[0]
  let vos_high_mv = 1e3 * trip[1]
  let vos_mean_mv = 1e3 * (trip[0] + trip[1]) / 2
  echo "vos_mv = $&vos_mv"
  echo "vos_high_mv = $&vos_high_mv"
  echo "vos_mean_mv = $&vos_mean_mv"
end
.endc
.end
