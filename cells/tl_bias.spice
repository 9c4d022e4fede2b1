.subckt tl_bias VDD VSS IBIAS PD VCM AWAKE

* power-down decode
xpdbp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ; replica enable gate
xpdbn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; replica enable gate

* bias diode, reservoir and mirror gate line
* The diode keeps its external current through power-down, so the reservoir and the
* mirror gates stay charged, and the tails are switched off by their enable devices. A
* switch on the gate line left it to recharge at every wake-up. The reservoir is kept
* small because a large one slows the tail's final approach. It is a gate capacitor: the
* kit's MIM model puts 55 mOhm in series with its plate, and that 20 fs pole on a node fed
* only by the pin current stopped transients with a timestep too small.
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ; one mirror unit at 10 uA
xcres VSS IBIAS VSS VSS sg13_lv_nmos w=6.5u l=6u ; about 400 fF near threshold, fastest tail settling at the fast corner

* vcm replica
* The replica is a full copy of one preamplifier half (80 uA) rather than a scaled
* one, because its load is the output impedance of VCM. A 10 kOhm replica left 0.28 mV
* of VCM error at the next sample after a 400 mV pair at slow_cold.
xrepsw reptop PD VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 ; 10 mV at 80 uA, long channel for low leakage
xrepload reptop VCM VSS rppd w=2u l=38u ; one preamplifier load unit, 5 kOhm
xrepin VCM VCM repsrc VSS sg13_lv_nmos w=40u l=0.5u ng=8 ; copy of one input device
xrepen repsrc pdb reptail VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; half of the enable switch
xreptail reptail IBIAS VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8 ; eight mirror units, 80 uA
xcvcm VCM VSS cap_cmim w=36.5u l=36.5u ; 2 pF, recovers in about 20 ns with the 5 kOhm load

* wake timer
xwkp wkr PD VDD VDD sg13_lv_pmos w=2u l=0.13u ; far below the timing resistor
xwkr wkr wkrc VSS rppd w=0.5u l=62u ; 32 kOhm, 25 ns to the trip point at typical
xwkc wkrc VSS cap_cmim w=20u l=20u ; 600 fF timing capacitor
xwkn wkrc PD VSS VSS sg13_lv_nmos w=2u l=0.13u ; empties the timer in about 1 ns

* schmitt trigger
xstp1 stm wkrc VDD VDD sg13_lv_pmos w=1u l=0.13u ; minimum stack
xstp2 wks wkrc stm VDD sg13_lv_pmos w=1u l=0.13u ; minimum stack
xstn2 wks wkrc snm VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum stack
xstn1 snm wkrc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum stack
xstpf stm wks VSS VDD sg13_lv_pmos w=0.5u l=0.13u ; hysteresis feedback
xstnf snm wks VDD VSS sg13_lv_nmos w=0.5u l=0.13u ; hysteresis feedback

* awake gate
xawp1 awm PD VDD VDD sg13_lv_pmos w=2u l=0.13u ; nor2 series pull-up
xawp2 awb wks awm VDD sg13_lv_pmos w=2u l=0.13u ; nor2 series pull-up
xawn1 awb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2 pull-down
xawn2 awb wks VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2 pull-down
xaw1p aw1 awb VDD VDD sg13_lv_pmos w=1u l=0.13u ; buffer stage
xaw1n aw1 awb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; buffer stage
xaw2p AWAKE aw1 VDD VDD sg13_lv_pmos w=2u l=0.13u ; drives the sequencer input and its wire
xaw2n AWAKE aw1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives the sequencer input and its wire

* wire loads
xcibias IBIAS VSS cparasitic c=10f ; gate line to the preamplifier tail
xcvcm2 VCM VSS cparasitic c=10f ; route to the sampler
xcwk wks VSS cparasitic c=2f ; timer to gate

.ends tl_bias
