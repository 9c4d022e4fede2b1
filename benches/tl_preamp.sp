tl_preamp gain: differential output change between +1 mV and -1 mV inputs at the macro's common mode

.param t_step=40n t_stop=60n i_bias=10u

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd vbn {i_bias}
xdiode vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u
ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_drive en 1k

* vcm replica of one preamplifier half
xrepsw reptop 0 vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8
xrepload reptop vcm 0 rppd w=2u l=38u
xrepin vcm vcm repsrc 0 sg13_lv_nmos w=40u l=0.5u ng=8
xrepen repsrc vdd reptail 0 sg13_lv_nmos w=10u l=0.13u ng=2
xreptail reptail vbn 0 0 sg13_lv_nmos w=32u l=0.5u ng=8

* inputs at +1 mV, then -1 mV from t_step
* EN rises at 1 ns and kicks VBN, and VCM with it, for about 30 ns, so the first state
* is read just before t_step.
vstepp inp_drive vcm pwl(0 0.5m {t_step} 0.5m {t_step+100p} -0.5m)
vstepn inn_drive vcm pwl(0 -0.5m {t_step} -0.5m {t_step+100p} 0.5m)
rinp inp_drive inp 1k
rinn inn_drive inn 1k

xdut vdd 0 inp inn outp outn vbn en tl_preamp

* next stage: one strongarm input device on each output
vlatch latch_channel 0 {vdd-0.6}
xloadp latch_channel outp latch_channel 0 sg13_lv_nmos w=8u l=0.3u ng=4
xloadn latch_channel outn latch_channel 0 sg13_lv_nmos w=8u l=0.3u ng=4

.save v(outp) v(outn)
.tran 10p {t_stop}

.meas tran vout_pos find par('v(outp)-v(outn)') at={t_step-0.1n}
.meas tran vout_neg find par('v(outp)-v(outn)') at={t_stop-0.1n}
.meas tran gain param='(vout_pos-vout_neg)/2m'

.control
set num_threads=1
.endc
.end
