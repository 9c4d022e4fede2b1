* Newton stalled at one operating point whatever the step at some wake-ups, latch firings
* and reset releases. A 1 TOhm shunt on every node (1 pA/V) runs them through. The droop
* bench, which measures leakage, has none.
.options rshunt=1e12

* supplies, with the bias current fed from its own rail so vdd carries the macro alone
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vbias_supply bias_supply 0 pwl(0 0 {t_ramp} {vdd})
* the bias source has a finite output resistance and the pin its pad capacitance
.param i_bias=10u
ibias bias_supply ibias {i_bias}
rout_ibias ibias 0 10meg
cpad_ibias ibias 0 1p

* pins through 1 kOhm from the drivers of the stimulus
rphi phi_drive phi 1k
rcmp cmp_drive cmp 1k
rpd pd_drive pd 1k
rorder order_drive order 1k

* loop-filter model at vc, and a twin with no macro on it
cshunt vc 0 10p
rseries vc lf_mid 10k
cseries lf_mid 0 100p
cshunt_twin vc_twin 0 10p
rseries_twin vc_twin lf_mid_twin 10k
cseries_twin lf_mid_twin 0 100p

xdut vdd 0 vc phi cmp pd ibias dout ready order textor_latch

* outputs into a standard-cell input and 10 fF
xload_dout dout_load dout vdd 0 sg13g2_inv_1
cload_dout dout 0 10f
xload_ready ready_load ready vdd 0 sg13g2_inv_1
cload_ready ready 0 10f
