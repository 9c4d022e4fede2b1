.subckt tl_seq_inv VDD VSS a y
xn y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; small logic gate, leakage before speed
xp y a VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; l 0.2 um leaks 4x less than 0.13 um at ff 105 C
.ends tl_seq_inv

* the interlock path gates, where the rising edge sets the non-overlap at the slow corner
.subckt tl_seq_inv_fast VDD VSS a y
xn y a VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; twice the inverter
xp y a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; short pmos, its rise took the non-overlap past 1 ns at the slow corner
.ends tl_seq_inv_fast

.subckt tl_seq_nand2 VDD VSS a b y
xna y a mid VSS sg13_lv_nmos w=0.3u l=0.13u ; stack of two at the inverter width, its fall is not timed
xnb mid b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; stack of two at the inverter width, its fall is not timed
xpa y a VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
xpb y b VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
.ends tl_seq_nand2

.subckt tl_seq_nand3 VDD VSS a b c y
xna y a m1 VSS sg13_lv_nmos w=0.45u l=0.13u ; stack of three, 1.5x to keep the fall near the inverter
xnb m1 b m2 VSS sg13_lv_nmos w=0.45u l=0.13u ; stack of three
xnc m2 c VSS VSS sg13_lv_nmos w=0.45u l=0.13u ; stack of three
xpa y a VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
xpb y b VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
xpc y c VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
.ends tl_seq_nand3

.subckt tl_seq_nor2 VDD VSS a b y
xna y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xnb y b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xpa mid a VDD VDD sg13_lv_pmos w=1.2u l=0.2u ; stack of two at twice the width, rises as fast as the inverter
xpb y b mid VDD sg13_lv_pmos w=1.2u l=0.2u ; stack of two at twice the width, rises as fast as the inverter
.ends tl_seq_nor2

.subckt tl_seq_nor3 VDD VSS a b c y
xna y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xnb y b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xnc y c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xpa m1 a VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; slow stacked rise is harmless here
xpb m2 b m1 VDD sg13_lv_pmos w=0.6u l=0.2u ; slow stacked rise is harmless here
xpc y c m2 VDD sg13_lv_pmos w=0.6u l=0.2u ; slow stacked rise is harmless here
.ends tl_seq_nor3

.subckt tl_seq_aoi21 VDD VSS a1 a2 b y
xna1 y a1 mid VSS sg13_lv_nmos w=0.3u l=0.13u ; stack of two, latch feedback needs no speed
xna2 mid a2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; stack of two, latch feedback needs no speed
xnb y b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xpa1 top a1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
xpa2 top a2 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
xpb y b top VDD sg13_lv_pmos w=0.6u l=0.2u ; as the inverter
.ends tl_seq_aoi21

.subckt tl_seq_pass VDD VSS a y on on_n
xn y on a VSS sg13_lv_nmos w=0.3u l=0.13u ; drives one gate input only
xp y on_n a VDD sg13_lv_pmos w=0.3u l=0.13u ; drives one gate input only
.ends tl_seq_pass

* edge-triggered flag, both latches cleared by r
* The master is cleared by a pull-down rather than through a gate in its loop, because a
* gate input that rises at the release kicked the loop and let the master flip in a
* transient with 5 ns steps. The falling gate of the pull-down pushes the master further low.
* r also shuts the input gate, so that a high d never fights the pull-down while the
* clock is low, which in a sleep can last indefinitely.
.subckt tl_seq_dffr VDD VSS d ck r q
xck VDD VSS ck clock_n tl_seq_inv
xckd VDD VSS clock_n clock tl_seq_inv
xld VDD VSS ck r load tl_seq_nor2
xldn VDD VSS load load_n tl_seq_inv
xm1 VDD VSS d master load load_n tl_seq_pass
xmr master r VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; overpowers the master's own loop while reset
xm2 VDD VSS master master_q tl_seq_inv
xm3 VDD VSS master_q master_f tl_seq_inv
xm4 VDD VSS master_f master clock clock_n tl_seq_pass
xs1 VDD VSS master_q slave clock clock_n tl_seq_pass
xs2 VDD VSS slave r q tl_seq_nor2
xs3 VDD VSS q slave_f tl_seq_inv
xs4 VDD VSS slave_f slave clock_n clock tl_seq_pass
.ends tl_seq_dffr

* non-inverting delay, about 0.25 ns at typical
.subckt tl_seq_slow VDD VSS a y
xn1a mid a n1 VSS sg13_lv_nmos w=0.3u l=0.13u ; stacked pull-down slows the edge without the leakage of a long NMOS
xn1b n1 a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; stacked pull-down slows the edge without the leakage of a long NMOS
xp1 mid a VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; long PMOS matches the stacked pull-down
xn2a y mid n2 VSS sg13_lv_nmos w=0.3u l=0.13u ; second stage as the first
xn2b n2 mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; second stage as the first
xp2 y mid VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; second stage as the first
xcw mid VSS cparasitic c=1f ; local wire between the stages
.ends tl_seq_slow

* switch control and complement through matched paths
* the sampler's gates and their antiphase dummies cancel feedthrough into VC only if
* ctl and ctl_n cross together with equal slopes, so the complement passes an always-on
* pass gate where the control passes an inverter, and each output pulls up as hard as it pulls down
.subckt tl_seq_drive VDD VSS on ctl ctl_n
xns on_n on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; split inverter, delay matched to the pass gate
xps on_n on VDD VDD sg13_lv_pmos w=1.2u l=0.2u ; rise as fast as the fall, so both edges track the pass gate
xnp on_d VDD on VSS sg13_lv_nmos w=0.3u l=0.13u ; always-on pass gate, skew within 25 ps over the corners
xpp on_d VSS on VDD sg13_lv_pmos w=0.6u l=0.13u ; always-on pass gate, skew within 25 ps over the corners
xnd ctl on_n VSS VSS sg13_lv_nmos w=1u l=0.13u ; about 50 fF of sampler gate and wire in 0.2 ns
xpd ctl on_n VDD VDD sg13_lv_pmos w=3.4u l=0.2u ; rises as fast as the nmos falls, equal slopes on both outputs
xnb ctl_n on_d VSS VSS sg13_lv_nmos w=1u l=0.13u ; as the control output
xpb ctl_n on_d VDD VDD sg13_lv_pmos w=3.4u l=0.2u ; as the control output
.ends tl_seq_drive

.subckt tl_seq VDD VSS PHI CMP PD ORDER AWAKE SET_B RESET_B ST STB SB SBB RT RTB RB RBB X XB J JB K KB P PB SWAP SWAPB EN CLKL READY

* power-on reset
* The timer is held empty until vdd stands a diode and a pmos threshold above vss, so the
* reset asserts at any ramp rate. The released reset opens the detector branch, which then
* draws nothing, so a later supply dip is not detected. A Schmitt trigger reads the timer,
* so the release is one fast edge that the slow detector loop cannot pull back.
xdets det_top por_n VDD VDD sg13_lv_pmos w=1u l=0.13u ; opens the branch once released, above the resistor so that no node floats
xdetr det_top det_ref VSS rppd w=0.5u l=192u ; 100 kOhm, a few uA while the reset is held, rppd because rhigh stalled gear integration
xdetd det_ref det_ref VSS VSS sg13_lv_nmos w=5u l=0.5u ; wide diode, near one threshold at a few uA
xdetc det_ref por_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; grounds the open branch, whose decay through the diode stalled gear integration
xdetp supply_ok det_ref VDD VDD sg13_lv_pmos w=2u l=0.13u ; conducts once vdd clears det_ref by a threshold
xdetn supply_ok por VSS VSS sg13_lv_nmos w=0.15u l=4u ; weak pull-down, supply low by default, off once released so that it draws nothing
xdeti VDD VSS supply_ok supply_low tl_seq_inv
xporh por_cap supply_low por_hold VSS sg13_lv_nmos w=1u l=0.13u ; empties the timer while the supply is low
xporr por_hold por VSS VSS sg13_lv_nmos w=1u l=0.13u ; acts only during the reset, so a release is final
xporc por_cap VSS VDD VDD sg13_lv_pmos w=0.15u l=3u ; weak charger sets the release delay
xporm VSS por_cap cap_cmim w=12u l=12u ; 0.22 pF sets the reset release after a fast ramp
xporw por_cap VSS cparasitic c=2.9f ; bottom plate, 0.02 fF/um2 of the 144 um2 MIM

* schmitt trigger on the timer
xpsp1 por_pm por_cap VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; holds the reset asserted while the timer is low
xpsp2 por_sense por_cap por_pm VDD sg13_lv_pmos w=0.6u l=0.13u ; stack of two with the hysteresis tap
xpsn2 por_sense por_cap por_nm VSS sg13_lv_nmos w=0.3u l=0.13u ; stack of two with the hysteresis tap
xpsn1 por_nm por_cap VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; stack of two with the hysteresis tap
xpspf por_pm por_sense VSS VDD sg13_lv_pmos w=0.3u l=0.13u ; hysteresis feedback
xpsnf por_nm por_sense VDD VSS sg13_lv_nmos w=0.3u l=0.13u ; hysteresis feedback, raises the release threshold
xpor1 VDD VSS por_sense por_n tl_seq_inv
xpor2 VDD VSS por_n por tl_seq_inv

* pin buffers
xphin VDD VSS PHI phi_n tl_seq_inv
xpdb1 VDD VSS PD power_down_n tl_seq_inv
xpdb2 VDD VSS power_down_n power_down tl_seq_inv
xawb VDD VSS AWAKE awake_n tl_seq_inv
xrun VDD VSS awake_n power_down running tl_seq_nor2
xasl VDD VSS running asleep tl_seq_inv
xenn EN power_down VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; 15 fF of preamp enable, edge speed uncritical
xenp EN power_down VDD VDD sg13_lv_pmos w=1.2u l=0.2u ; 15 fF of preamp enable, edge speed uncritical

* freeze and its stretched copy
* the flags stay clear for about 0.8 ns after freeze falls, so the phase jump at release is never counted
xfrz VDD VSS freeze window asleep freeze_n tl_seq_aoi21
xfrzi VDD VSS freeze_n freeze tl_seq_inv
xfd1 VDD VSS freeze freeze_d1 tl_seq_slow
xfd2 VDD VSS freeze_d1 freeze_d2 tl_seq_slow
xfd3 VDD VSS freeze_d2 freeze_late tl_seq_slow
xhold VDD VSS freeze freeze_late hold_n tl_seq_nor2
xholdi VDD VSS hold_n hold tl_seq_inv
xclr VDD VSS hold_n por_n clear tl_seq_nand2

* internal phase
xphl1 VDD VSS phi_n phase_store freeze_n freeze tl_seq_pass
xphl2 VDD VSS phase_store phase tl_seq_inv
xphl3 VDD VSS phase phase_f tl_seq_inv
xphl4 VDD VSS phase_f phase_store freeze freeze_n tl_seq_pass
xph0n VDD VSS phase phase0_n tl_seq_inv
xph0 VDD VSS phase0_n phase0 tl_seq_inv
xph1n VDD VSS phase0 phase1_n tl_seq_inv
xph1 VDD VSS phase1_n phase1 tl_seq_inv
xph2n VDD VSS phase1 phase2_n tl_seq_inv
xph2 VDD VSS phase2_n phase2 tl_seq_inv

* order latch
* clocked by the internal phase, so it takes ORDER at the pair end that arms the window
* and holds through a sleep, when the phase is frozen
xordi1 VDD VSS ORDER order_pin_n tl_seq_inv
xordi2 VDD VSS order_pin_n order_pin tl_seq_inv
xord VDD VSS order_pin phase por order_q tl_seq_dffr
xordn VDD VSS order_q order_qn tl_seq_inv
xswd VDD VSS order_q SWAP SWAPB tl_seq_drive

* valid flags
* valid_s is clocked by the C_S close request with hold_n delayed by about 0.75 ns as data.
* a close released by the end of a freeze follows it by 0.2 to 0.4 ns and clocks in a zero.
* closing X clears the flag for the window
xvsd1 VDD VSS hold_n thaw1 tl_seq_slow
xvsd2 VDD VSS thaw1 thaw2 tl_seq_slow
xvsd3 VDD VSS thaw2 thawed tl_seq_slow
xvsc VDD VSS hold_n por_n x_on_n valid_s_clear tl_seq_nand3
xvs VDD VSS thawed st_on valid_s_clear valid_s tl_seq_dffr
xvr VDD VSS VDD phase2_n clear valid_r tl_seq_dffr
xpair VDD VSS valid_s valid_r pair_n tl_seq_nand2

* window
* armed closes on phase1 and the flags move on phase2, so a flag set by this edge counts from the next one
xarm1 VDD VSS pair_n armed_store phase2_n phase1 tl_seq_pass
xarm2 VDD VSS armed_store done por armed tl_seq_nor3
xarm3 VDD VSS armed armed_n tl_seq_inv
xarm4 VDD VSS armed_n armed_store phase1 phase2_n tl_seq_pass
xwin VDD VSS phase0 armed window_n tl_seq_nand2
xwini VDD VSS window_n window tl_seq_inv

* phase requests
* tracking of C_S is decided from armed, which settled before the edge, so ST never closes at a rise that arms the window
xreqs VDD VSS phase0 armed_n hold_n track_s_n tl_seq_nand3
xreqr VDD VSS phase0 hold track_r tl_seq_nor2

* non-overlap interlock
xsbc VDD VSS SB sb_clear tl_seq_inv_fast
xrbc VDD VSS RB rb_clear tl_seq_inv_fast
xxc VDD VSS X x_clear tl_seq_inv_fast
xdp1 VDD VSS P p_wait tl_seq_inv
xdp2 VDD VSS p_wait p_late tl_seq_inv
xpc VDD VSS P p_late p_clear tl_seq_nor2
xdj1 VDD VSS J j_wait tl_seq_inv
xdj2 VDD VSS j_wait j_late tl_seq_inv
xdk1 VDD VSS K k_wait tl_seq_inv
xdk2 VDD VSS k_wait k_late tl_seq_inv

* sensor capacitor switches
xst1 VDD VSS rb_clear x_clear P st_free_n tl_seq_nand3
* the NOR that closes ST is sized wide because its stacked pull-up set the longest
* interlock delay, from RB opening to ST closing
xst2na st_on track_s_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xst2nb st_on st_free_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xst2pa st_mid track_s_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; stack of two, 1.05 ns was over the 1 ns non-overlap at slow_cold
xst2pb st_on st_free_n st_mid VDD sg13_lv_pmos w=2.4u l=0.13u ; late input next to the output
xst3 VDD VSS st_on st_late tl_seq_slow
xsb1 VDD VSS st_on st_late sb_on_n tl_seq_nor2
xsb2 VDD VSS sb_on_n sb_on tl_seq_inv
xstd VDD VSS st_on ST STB tl_seq_drive
xsbd VDD VSS sb_on SB SBB tl_seq_drive

* reference capacitor switches
xrt1 VDD VSS track_r sb_clear x_clear rt_on_n tl_seq_nand3
xrt2 VDD VSS rt_on_n rt_on tl_seq_inv_fast
xrt3 VDD VSS rt_on rt_late tl_seq_slow
xrb1 VDD VSS rt_on rt_late rb_on_n tl_seq_nor2
xrb2 VDD VSS rb_on_n rb_on tl_seq_inv
xrtd VDD VSS rt_on RT RTB tl_seq_drive
xrbd VDD VSS rb_on RB RBB tl_seq_drive

* short, join and park switches
xx1 VDD VSS window sb_clear rb_clear x_on_n tl_seq_nand3
xx2 VDD VSS x_on_n x_on tl_seq_inv_fast
xj1 VDD VSS window p_clear order_qn j_on_n tl_seq_nand3
xj2 VDD VSS j_on_n j_on tl_seq_inv_fast
xk1 VDD VSS window p_clear order_q k_on_n tl_seq_nand3
xk2 VDD VSS k_on_n k_on tl_seq_inv_fast
* the NOR that closes P is sized like the one that closes ST, because a stack of three
* small pmos took the J-to-P interlock past 1 ns at slow_cold
xp1na p_on window VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xp1nb p_on j_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xp1nc p_on k_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as the inverter
xp1pa p_m1 window VDD VDD sg13_lv_pmos w=3.6u l=0.13u ; stack of three, early input at the supply
xp1pb p_m2 k_late p_m1 VDD sg13_lv_pmos w=3.6u l=0.13u ; stack of three
xp1pc p_on j_late p_m2 VDD sg13_lv_pmos w=3.6u l=0.13u ; stack of three
xxd VDD VSS x_on X XB tl_seq_drive
xjd VDD VSS j_on J JB tl_seq_drive
xkd VDD VSS k_on K KB tl_seq_drive
xpd VDD VSS p_on P PB tl_seq_drive

* decision detect
* Completion is read after the output crossing, so READY waits for the crossing's delay
* in both orders. Each latch input sees one identical inverter, because unequal loads give
* the StrongARM a memory of a few mV. The weak pull-up keeps the trip below the
* common-mode dip of both outputs.
xdtsn set_low SET_B VSS VSS sg13_lv_nmos w=1u l=0.13u ; trip 0.40 V at typical, 0.46 V at slow_cold
xdtsp set_low SET_B VDD VDD sg13_lv_pmos w=0.15u l=2u ; weak pull-up sets the low trip
xdtrn reset_low RESET_B VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as the SET_B side
xdtrp reset_low RESET_B VDD VDD sg13_lv_pmos w=0.15u l=2u ; same as the SET_B side
xdone VDD VSS set_low reset_low done_n tl_seq_nor2
xdonei VDD VSS done_n done tl_seq_inv
xdonw done VSS cparasitic c=2f ; wire to the window latch and ready gate

* compare arm latch, open while CMP is low
xcmpa VDD VSS CMP running cmp_open tl_seq_nand2
xcmpi VDD VSS cmp_open cmp_open_n tl_seq_inv
xarmd VDD VSS window running freeze_n arm_d_n tl_seq_nand3
xal1 VDD VSS arm_d_n arm_store cmp_open cmp_open_n tl_seq_pass
xal2 VDD VSS arm_store por arm tl_seq_nor2
xal3 VDD VSS arm arm_f tl_seq_inv
xal4 VDD VSS arm_f arm_store cmp_open_n cmp_open tl_seq_pass
xaw1 VDD VSS arm window armw_n tl_seq_nand2
xaw2 VDD VSS armw_n armw tl_seq_inv
xwake VDD VSS freeze running window wake_fire_n tl_seq_nand3

* latch clock
xgn1 cmp_fire_n CMP gate_mid VSS sg13_lv_nmos w=2u l=0.13u ; CMP side at the output for the fastest fall, part of the 0.2 ns budget
xgn2 gate_mid armw VSS VSS sg13_lv_nmos w=2u l=0.13u ; static enable, sized with the CMP device
xgp1 cmp_fire_n CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; rise only ends the clock, small to load the pin less
xgp2 cmp_fire_n armw VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; rise only ends the clock, small to load the pin less
xgw cmp_fire_n VSS cparasitic c=2f ; short wire into the clock driver
xcln1 CLKL cmp_fire_n clk_mid VSS sg13_lv_nmos w=3u l=0.13u ; falling clock resets the latch, 30 fF in about 50 ps
xcln2 clk_mid wake_fire_n VSS VSS sg13_lv_nmos w=3u l=0.13u ; falling clock resets the latch, 30 fF in about 50 ps
xclp1 CLKL cmp_fire_n VDD VDD sg13_lv_pmos w=6u l=0.13u ; 30 fF of latch clock in 0.1 ns at slow_cold
xclp2 CLKL wake_fire_n VDD VDD sg13_lv_pmos w=2u l=0.13u ; wake-up firing has no timing budget

* ready, set by the decision and cleared by a new window or sleep
xkeep VDD VSS asleep por keep tl_seq_nor2
xdgp1 dec_n keep VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; latch gate, as the inverter
xdgp2 dec_n done dec_top VDD sg13_lv_pmos w=0.6u l=0.2u ; latch gate, as the inverter
xdgp3 dec_top decided VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; latch gate, as the inverter
xdgp4 dec_top window_n VDD VDD sg13_lv_pmos w=0.6u l=0.2u ; latch gate, as the inverter
xdgn1 dec_n keep dec_low VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, as the inverter
xdgn2 dec_low done VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, as the inverter
xdgn3 dec_low decided dec_hold VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, as the inverter
xdgn4 dec_hold window_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; latch gate, as the inverter
xdeci VDD VSS dec_n decided tl_seq_inv
xdd1 VDD VSS decided dec_d1 tl_seq_slow
xdd2 VDD VSS dec_d1 dec_d2 tl_seq_slow
xdd3 VDD VSS dec_d2 decided_late tl_seq_slow
xrdy VDD VSS decided decided_late ready_n tl_seq_nand2
xrdn READY ready_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; a cell input and 10 fF of pin wire
xrdp READY ready_n VDD VDD sg13_lv_pmos w=1.2u l=0.2u ; a cell input and 10 fF of pin wire

.ends tl_seq
