.subckt textor_latch VDD VSS VC PHI CMP PD IBIAS DOUT READY ORDER

xbias VDD VSS IBIAS PD VCM AWAKE tl_bias
xsampler VDD VSS VC VCM INP INN ST STB SB SBB RT RTB RB RBB X XB J JB K KB P PB tl_sampler
xpreamp VDD VSS INP INN PRE_P PRE_N IBIAS EN tl_preamp
xlatch VDD VSS PRE_P PRE_N CLKL LATCH_P LATCH_N tl_strongarm
xsr VDD VSS LATCH_N LATCH_P SWAP SWAPB SET_B RESET_B DOUT DOUTB tl_srlatch
xseq VDD VSS PHI CMP PD ORDER AWAKE SET_B RESET_B ST STB SB SBB RT RTB RB RBB X XB J JB K KB P PB SWAP SWAPB EN CLKL READY tl_seq

* wire loads between blocks, from a floorplan of about 120 um by 90 um
xcw_vc VC VSS cparasitic c=8f            ; pin to the bottom-plate switches
xcw_vcm VCM VSS cparasitic c=15f         ; bias corner to sampler and both park switches
xcw_ibias IBIAS VSS cparasitic c=6f    ; bias diode to the preamplifier tail
xcw_awake AWAKE VSS cparasitic c=4f
xcw_inp INP VSS cparasitic c=3f          ; short, join switches sit at the preamp
xcw_inn INN VSS cparasitic c=3f
xcw_prep PRE_P VSS cparasitic c=3f
xcw_pren PRE_N VSS cparasitic c=3f
xcw_clkl CLKL VSS cparasitic c=8f        ; sequencer to latch tail
xcw_latchp LATCH_P VSS cparasitic c=4f
xcw_latchn LATCH_N VSS cparasitic c=4f
xcw_en EN VSS cparasitic c=6f
xcw_st ST VSS cparasitic c=6f            ; switch controls run across the sampler
xcw_stb STB VSS cparasitic c=6f
xcw_sb SB VSS cparasitic c=6f
xcw_sbb SBB VSS cparasitic c=6f
xcw_rt RT VSS cparasitic c=6f
xcw_rtb RTB VSS cparasitic c=6f
xcw_rb RB VSS cparasitic c=6f
xcw_rbb RBB VSS cparasitic c=6f
xcw_x X VSS cparasitic c=6f
xcw_xb XB VSS cparasitic c=6f
xcw_j J VSS cparasitic c=6f
xcw_jb JB VSS cparasitic c=6f
xcw_k K VSS cparasitic c=6f
xcw_kb KB VSS cparasitic c=6f
xcw_swap SWAP VSS cparasitic c=4f           ; sequencer to the crossing beside the latch
xcw_swapb SWAPB VSS cparasitic c=4f
xcw_setb SET_B VSS cparasitic c=3f          ; crossing to the completion detector
xcw_resetb RESET_B VSS cparasitic c=3f
xcw_order ORDER VSS cparasitic c=5f
xcw_p P VSS cparasitic c=6f
xcw_pb PB VSS cparasitic c=6f
xcw_dout DOUT VSS cparasitic c=5f
xcw_ready READY VSS cparasitic c=5f
.ends
