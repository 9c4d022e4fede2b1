textor-latch sampler: held difference of two 1 mV pairs against the top-plate difference

.param vc=0.575 delta=1m edge=100p
.param ts1=100n tr1=400n tw1=430n ts2=700n tr2=1000n tend=1030n
.param cvc=12p tau=1u

* supplies
vdd vdd 0 {vdd}
vvcm vcm_source 0 {vdd-0.4}
rvcm vcm_source vcm 5k
cvcm vcm 0 2p

* loop-filter model at vc
* The 1 MOhm path sets the operating point. It is low enough that the switches'
* leakage at 105 C moves vc by about 1 mV, and its 110 us time constant leaves
* the transient alone.
vvc vc_source 0 {vc+delta/2}
rvc vc_source vc 1meg
cshunt vc 0 10p
rseries vc lf_mid 10k
cseries lf_mid 0 100p

* steps of vc
* Each step is a charge into the shunt and the tracking capacitor, then the current
* that the 100 pF draws through 10 kOhm, so vc stays flat after the step.
istep_down 0 vc pwl(0 0 {ts1+10n} 0 {ts1+10.1n} {-cvc*delta/1n} {ts1+11n} {-cvc*delta/1n}
+ {ts1+11.1n} {-delta/10k} {ts1+60n} {-delta/10k*exp(-50n/tau)} {ts1+110n} {-delta/10k*exp(-100n/tau)}
+ {ts1+210n} {-delta/10k*exp(-200n/tau)} {ts1+410n} {-delta/10k*exp(-400n/tau)}
+ {ts1+710n} {-delta/10k*exp(-700n/tau)} {ts1+910n} {-delta/10k*exp(-900n/tau)})
istep_up 0 vc pwl(0 0 {ts2+10n} 0 {ts2+10.1n} {cvc*delta/1n} {ts2+11n} {cvc*delta/1n}
+ {ts2+11.1n} {delta/10k} {ts2+60n} {delta/10k*exp(-50n/tau)} {ts2+110n} {delta/10k*exp(-100n/tau)}
+ {ts2+210n} {delta/10k*exp(-200n/tau)} {ts2+410n} {delta/10k*exp(-400n/tau)})

* switch controls
* C_S and C_R both track from the start, so every node has a dc path. After the first
* window C_S tracks again, and C_R closes once C_S is sampled.
* In each window J joins the top plates first. Then the inputs are parked again and K
* joins them crossed, so the same held charge is read through both join pairs.
vst st_drive 0 pwl(0 {vdd} {ts1} {vdd} {ts1+edge} 0 {tw1+0.5n} 0 {tw1+0.5n+edge} {vdd} {ts2} {vdd} {ts2+edge} 0)
vsb sb_drive 0 pwl(0 {vdd} {ts1+0.5n} {vdd} {ts1+0.5n+edge} 0 {tw1+0.5n} 0 {tw1+0.5n+edge} {vdd} {ts2+0.5n} {vdd} {ts2+0.5n+edge} 0)
vrt rt_drive 0 pwl(0 {vdd} {tr1} {vdd} {tr1+edge} 0 {ts2+1n} 0 {ts2+1n+edge} {vdd} {tr2} {vdd} {tr2+edge} 0)
vrb rb_drive 0 pwl(0 {vdd} {tr1+0.5n} {vdd} {tr1+0.5n+edge} 0 {ts2+1n} 0 {ts2+1n+edge} {vdd} {tr2+0.5n} {vdd} {tr2+0.5n+edge} 0)
vx x_drive 0 pwl(0 0 {tr1+1n} 0 {tr1+1n+edge} {vdd} {tw1} {vdd} {tw1+edge} 0 {tr2+1n} 0 {tr2+1n+edge} {vdd})
vp p_drive 0 pwl(0 {vdd} {tr1+1.5n} {vdd} {tr1+1.5n+edge} 0 {tr1+13.5n} 0 {tr1+13.5n+edge} {vdd}
+ {tr1+15n} {vdd} {tr1+15n+edge} 0 {tw1+0.5n} 0 {tw1+0.5n+edge} {vdd} {tr2+1.5n} {vdd} {tr2+1.5n+edge} 0
+ {tr2+13.5n} 0 {tr2+13.5n+edge} {vdd} {tr2+15n} {vdd} {tr2+15n+edge} 0)
vj j_drive 0 pwl(0 0 {tr1+2n} 0 {tr1+2n+edge} {vdd} {tr1+13n} {vdd} {tr1+13n+edge} 0
+ {tr2+2n} 0 {tr2+2n+edge} {vdd} {tr2+13n} {vdd} {tr2+13n+edge} 0)
vk k_drive 0 pwl(0 0 {tr1+15.5n} 0 {tr1+15.5n+edge} {vdd} {tw1} {vdd} {tw1+edge} 0
+ {tr2+15.5n} 0 {tr2+15.5n+edge} {vdd})

* complements
estb stb_drive vdd st_drive 0 -1
esbb sbb_drive vdd sb_drive 0 -1
ertb rtb_drive vdd rt_drive 0 -1
erbb rbb_drive vdd rb_drive 0 -1
exb xb_drive vdd x_drive 0 -1
epb pb_drive vdd p_drive 0 -1
ejb jb_drive vdd j_drive 0 -1
ekb kb_drive vdd k_drive 0 -1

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

xdut vdd 0 vc vcm inp inn st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb tl_sampler

* preamplifier input pair as the load
vpre_drain pre_drain 0 {vdd-0.4}
xpre_p pre_drain inp pre_tail 0 sg13_lv_nmos w=40u l=0.5u ng=8
xpre_n pre_drain inn pre_tail 0 sg13_lv_nmos w=40u l=0.5u ng=8
ipre_tail pre_tail 0 160u

.save v(vc) v(inp) v(inn)
.tran 0.1n {tend} 0 1n

* held difference at the top-plate openings, top-plate difference 10 ns after the join
.meas tran vcs_pos find v(vc) at={ts1}
.meas tran vcr_pos find v(vc) at={tr1}
.meas tran vcs_neg find v(vc) at={ts2}
.meas tran vcr_neg find v(vc) at={tr2}
.meas tran top_pos find par('v(inp)-v(inn)') at={tr1+12n}
.meas tran top_neg find par('v(inp)-v(inn)') at={tr2+12n}
.meas tran held_pos param='vcs_pos-vcr_pos'
.meas tran held_neg param='vcs_neg-vcr_neg'
.meas tran k param='(top_pos-top_neg)/(held_pos-held_neg)'
.meas tran held_error_mv param='1e3*abs((top_pos+top_neg)/2/k-(held_pos+held_neg)/2)'

* the same through K, where TS drives INP
.meas tran crossed_pos find par('v(inn)-v(inp)') at={tr1+25.5n}
.meas tran crossed_neg find par('v(inn)-v(inp)') at={tr2+25.5n}
.meas tran k_crossed param='(crossed_pos-crossed_neg)/(held_pos-held_neg)'
.meas tran held_error_crossed_mv param='1e3*abs((crossed_pos+crossed_neg)/2/k_crossed-(held_pos+held_neg)/2)'

.control
set num_threads=1
.endc
.end
