textor-latch power-on reset: sequencer flags after supply ramps of 1 us, 100 us and 1 ms
.param t_ramp=1u i_bias=10u

vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vbias_supply bias_supply 0 pwl(0 0 {t_ramp} {vdd})
* the bias source has a finite output resistance and the pin its pad capacitance
ibias bias_supply ibias {i_bias}
rout_ibias ibias 0 10meg
cpad_ibias ibias 0 1p

* pins held low through 1 kOhm, latch outputs in their precharged state
vlow low 0 0
rphi low phi 1k
rcmp low cmp 1k
rpd low pd 1k
rorder low order 1k
rset_b vdd set_b 1k
rreset_b vdd reset_b 1k

xbias vdd 0 ibias pd vcm awake tl_bias
xseq vdd 0 phi cmp pd order awake set_b reset_b st stb sb sbb rt rtb rb rbb x xb j jb k kb p pb swap swapb en clkl ready tl_seq

* sampler and latch loads
cst st 0 50f
cstb stb 0 50f
csb sb 0 50f
csbb sbb 0 50f
crt rt 0 50f
crtb rtb 0 50f
crb rb 0 50f
crbb rbb 0 50f
cx x 0 50f
cxb xb 0 50f
cj j 0 10f
cjb jb 0 10f
ck k 0 10f
ckb kb 0 10f
cswap swap 0 20f
cswapb swapb 0 20f
cp p 0 10f
cpb pb 0 10f
cen en 0 30f
cclkl clkl 0 30f
xload_ready ready_load ready vdd 0 sg13g2_inv_1
cload_ready ready 0 10f

* upsets
* 10 nA pulls bias every flag toward its unsafe state, so a flag that the reset
* misses comes up set at any ramp rate instead of wherever the simulator resolves it.
rup_valid_s xseq.xvs.slave 0 100meg
rup_valid_r xseq.xvr.slave 0 100meg
rup_armed xseq.armed_store 0 100meg
rup_arm xseq.arm_store 0 100meg
rup_ready xseq.dec_n 0 100meg
rup_order xseq.xord.slave 0 100meg

* The release of the reset is a fast event inside a slow ramp. With the default truncation
* tolerance, gear integration stepped across it and flipped a flag latch that a 0.2 ns
* step leaves clear, and with steps of 250 ns or more on the slow ramps it stalled or
* flipped a flag there, so the tolerance is tightened and steps are kept at 100 ns or less.
* Newton also stalled at the release on some ramps, whatever the step. A charge tolerance
* a hundred times tighter and the whole-circuit benches' 1 TOhm node shunt run it through.
.options trtol=1 chgtol=1e-16 rshunt=1e12

.control
set num_threads=1
let errors = 0
let ramps = vector(3)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let ramps[2] = 1e-3
let n = 0
while n < 3
  let t_ramp = ramps[n]
  alterparam t_ramp = $&t_ramp
  reset
  let t_stop = t_ramp + 2e-6
  let t_max = min(t_ramp / 200, 100e-9)
  tran 1n $&t_stop 0 $&t_max
  let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
  let last = length(v(vdd)) - 1
  let high = (v(ready)[last] gt half) + (v(xseq.valid_s)[last] gt half) + (v(xseq.valid_r)[last] gt half)
  let high = high + (v(xseq.armed)[last] gt half) + (v(xseq.arm)[last] gt half) + (v(x)[last] gt half)
  let high = high + (v(j)[last] gt half) + (v(k)[last] gt half) + (v(xseq.por)[last] gt half)
  let high = high + (v(swap)[last] gt half)
  let por_above_half = v(xseq.por) - 0.5 * v(vdd)
  meas tran t_release when por_above_half=0 fall=last
  let release_ns = (t_release - t_ramp) * 1e9
  echo "ramp $&t_ramp s: $&high flags high at the end, reset released $&release_ns ns after the ramp"
  let errors = errors + high
  let n = n + 1
end
echo "errors = $&errors"
.endc
.end
