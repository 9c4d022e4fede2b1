textor-latch model: preamplifier gain, output common mode and output noise
.include header.spice
.include cells.spice

.param vc=0.575

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rout_ibias ibias 0 10meg
cpad_ibias ibias 0 1p

* inputs around vcm, as the joined top plates hold them
* one source sets the difference and a noiseless copy mirrors it, so the noise analysis
* has a single input
vdiff inp vcm dc 0 ac 0.5
einn inn vcm inp vcm -1

* blocks, the latch in reset as the load
xbias vdd 0 ibias pd vcm awake tl_bias
xpreamp vdd 0 inp inn pre_p pre_n ibias vdd tl_preamp
vclk clkl 0 0
xlatch vdd 0 pre_p pre_n clkl latch_p latch_n tl_strongarm

* top-level wire loads
xcw_vcm vcm 0 cparasitic c=15f
xcw_ibias ibias 0 cparasitic c=6f
xcw_inp inp 0 cparasitic c=3f
xcw_inn inn 0 cparasitic c=3f
xcw_prep pre_p 0 cparasitic c=3f
xcw_pren pre_n 0 cparasitic c=3f

.control
set num_threads=1
dc vdiff -1m 1m 1m
let out = v(pre_p) - v(pre_n)
let gain = (out[2] - out[0]) / (4m)
let vocm = (v(pre_p)[1] + v(pre_n)[1]) / 2
let vcm_level = v(vcm)[1]
print gain vocm vcm_level

* the band limit rolls the output noise off near 200 MHz, so 100 GHz holds all of it
op
noise v(pre_p, pre_n) vdiff dec 20 1k 100g 1
setplot noise2
let out_noise_uv = 1e6 * onoise_total
print out_noise_uv
.endc
.end
