.subckt tl_sampler VDD VSS VC VCM INP INN ST STB SB SBB RT RTB RB RBB X XB J JB K KB P PB

* hold capacitors
* Four 18.22 um units a capacitor give 2.0035 pF against 2.0042 pF for one 36.5 um
* device, because the model counts each unit's periphery too.
xcs1 ts bs cap_cmim w=18.22u l=18.22u ; a quarter of C_S, 2 pF for kT/C and a top-plate divider near 0.88
xcs2 ts bs cap_cmim w=18.22u l=18.22u ; a quarter of C_S
xcs3 ts bs cap_cmim w=18.22u l=18.22u ; a quarter of C_S
xcs4 ts bs cap_cmim w=18.22u l=18.22u ; a quarter of C_S
xcr1 tr br cap_cmim w=18.22u l=18.22u ; a quarter of C_R, matched to C_S
xcr2 tr br cap_cmim w=18.22u l=18.22u ; a quarter of C_R
xcr3 tr br cap_cmim w=18.22u l=18.22u ; a quarter of C_R
xcr4 tr br cap_cmim w=18.22u l=18.22u ; a quarter of C_R

* bottom-plate switches
xsbn VC SB bs VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; with the pmos at most 5 kOhm over vc at slow_cold
xsbp VC SBB bs VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; equal to the nmos so feedthrough cancels
xrbn VC RB br VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; matched to S_SB
xrbp VC RBB br VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; matched to S_SB

* charge dummies on vc
* Half-size devices shorted to VC and driven in antiphase take back the channel
* charge that S_SB and S_RB release into the loop filter when they open.
xsdn VC SBB VC VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; half of the S_SB nmos
xsdp VC SB VC VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; half of the S_SB pmos
xrdn VC RBB VC VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; half of the S_RB nmos
xrdp VC RB VC VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; half of the S_RB pmos

* top-plate switches
xstn ts ST VCM VSS sg13_lv_nmos w=14u l=0.13u ng=2 ; equal to the pmos so feedthrough through C_S cancels
xstp ts STB VCM VDD sg13_lv_pmos w=14u l=0.13u ng=2 ; about 1.1 kOhm at vcm, slow_cold
xrtn tr RT VCM VSS sg13_lv_nmos w=14u l=0.13u ng=2 ; matched to S_ST
xrtp tr RTB VCM VDD sg13_lv_pmos w=14u l=0.13u ng=2 ; matched to S_ST

* bottom-plate short
xxn bs X br VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; at most 5 kOhm over vc at slow_cold, top plates settle in 2 ns
xxp bs XB br VDD sg13_lv_pmos w=20u l=0.13u ng=4 ; at most 5 kOhm over vc at slow_cold, top plates settle in 2 ns

* join top plates to the preamplifier
xjsn ts J INN VSS sg13_lv_nmos w=1u l=0.13u ; small, its junctions load the top plate
xjsp ts JB INN VDD sg13_lv_pmos w=4u l=0.13u ; about 4 kOhm at vcm, slow_cold
xjrn tr J INP VSS sg13_lv_nmos w=1u l=0.13u ; matched to J_S
xjrp tr JB INP VDD sg13_lv_pmos w=4u l=0.13u ; matched to J_S

* crossed join for the second comparison order
xksn ts K INP VSS sg13_lv_nmos w=1u l=0.13u ; same as J, so injection matches in both orders
xksp ts KB INP VDD sg13_lv_pmos w=4u l=0.13u ; same as J
xkrn tr K INN VSS sg13_lv_nmos w=1u l=0.13u ; same as J
xkrp tr KB INN VDD sg13_lv_pmos w=4u l=0.13u ; same as J

* park preamplifier gates at vcm
xpsn INN P VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; near minimum, parking has a whole phase
xpsp INN PB VCM VDD sg13_lv_pmos w=1u l=0.13u ; near minimum, parking has a whole phase
xprn INP P VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; matched to P_S
xprp INP PB VCM VDD sg13_lv_pmos w=1u l=0.13u ; matched to P_S

.ends tl_sampler
