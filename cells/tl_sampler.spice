.subckt tl_sampler VDD VSS VC VCM INP INN ST STB SB SBB RT RTB RB RBB X XB J JB P PB

* hold capacitors
xcs ts bs cap_cmim w=36.5u l=36.5u ; 2 pF for kT/C and a top-plate divider near 0.88
xcr tr br cap_cmim w=36.5u l=36.5u ; matched to C_S
xcbs bs VSS cparasitic c=27f ; MIM bottom plate, 0.02 fF/um2 of 1332 um2
xcbr br VSS cparasitic c=27f ; MIM bottom plate, 0.02 fF/um2 of 1332 um2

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

* park preamplifier gates at vcm
xpsn INN P VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; near minimum, parking has a whole phase
xpsp INN PB VCM VDD sg13_lv_pmos w=1u l=0.13u ; near minimum, parking has a whole phase
xprn INP P VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; matched to P_S
xprp INP PB VCM VDD sg13_lv_pmos w=1u l=0.13u ; matched to P_S

* wire loads
xcts ts VSS cparasitic c=10f ; top-plate strap to three switches
xctr tr VSS cparasitic c=10f ; top-plate strap to three switches
xcinn INN VSS cparasitic c=8f ; route to the preamplifier gate
xcinp INP VSS cparasitic c=8f ; route to the preamplifier gate
xcvc VC VSS cparasitic c=10f ; vc strap to both bottom switches

.ends tl_sampler
