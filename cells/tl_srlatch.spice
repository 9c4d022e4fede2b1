.subckt tl_srlatch VDD VSS IN_SET IN_RESET SWAP SWAPB SET_B RESET_B Q QB

* output crossing
* SWAP is set before the window and held through it, so the gates only pass the
* falling StrongARM output. Each input sees one closed and one open gate in either order.
xsw1n SET_B SWAPB IN_SET VSS sg13_lv_nmos w=2.5u l=0.13u ; least delay at slow_cold, a wider one adds more junction than it saves
xsw1p SET_B SWAP IN_SET VDD sg13_lv_pmos w=1.5u l=0.13u ; restores the precharged high and carries the start of the fall, before the nmos turns on
xsw2n RESET_B SWAPB IN_RESET VSS sg13_lv_nmos w=2.5u l=0.13u ; as the set side
xsw2p RESET_B SWAP IN_RESET VDD sg13_lv_pmos w=1.5u l=0.13u ; as the set side
xsw3n SET_B SWAP IN_RESET VSS sg13_lv_nmos w=2.5u l=0.13u ; crossed pair, same sizes
xsw3p SET_B SWAPB IN_RESET VDD sg13_lv_pmos w=1.5u l=0.13u ; crossed pair, same sizes
xsw4n RESET_B SWAP IN_SET VSS sg13_lv_nmos w=2.5u l=0.13u ; crossed pair, same sizes
xsw4p RESET_B SWAPB IN_SET VDD sg13_lv_pmos w=1.5u l=0.13u ; crossed pair, same sizes

* input inverters
* The StrongARM outputs drive only these inverters, whose outputs start low in
* every cycle. A NAND latch on SET_B and RESET_B loads them by its held state
* and gave a decision memory above 0.3 mV at the StrongARM input.
xmpis set SET_B VDD VDD sg13_lv_pmos w=2u l=0.13u ; equal widths put the threshold low, so the loser dip to 0.5 V is ignored
xmnis set SET_B VSS VSS sg13_lv_nmos w=2u l=0.13u ; equal widths put the threshold low, so the loser dip to 0.5 V is ignored
xmpir reset RESET_B VDD VDD sg13_lv_pmos w=2u l=0.13u ; same as the set side
xmnir reset RESET_B VSS VSS sg13_lv_nmos w=2u l=0.13u ; same as the set side

* nor latch
xmp1a p1 set VDD VDD sg13_lv_pmos w=3u l=0.13u ; series pair only restores the held state
xmp1b qbi qi p1 VDD sg13_lv_pmos w=3u l=0.13u ; late input next to the output
xmn1a qbi set VSS VSS sg13_lv_nmos w=3u l=0.13u ; fast fall of qbi sets the latch
xmn1b qbi qi VSS VSS sg13_lv_nmos w=3u l=0.13u ; feedback, equal to the set device
xmp2a p2 reset VDD VDD sg13_lv_pmos w=3u l=0.13u ; mirror of the set side
xmp2b qi qbi p2 VDD sg13_lv_pmos w=3u l=0.13u ; mirror of the set side
xmn2a qi reset VSS VSS sg13_lv_nmos w=3u l=0.13u ; mirror of the set side
xmn2b qi qbi VSS VSS sg13_lv_nmos w=3u l=0.13u ; mirror of the set side

* output gates
* Q and QB are copies of the latch gates rather than inverters after them, so a
* falling RESET_B reaches Q through two gates instead of four.
xmp3a p3 reset VDD VDD sg13_lv_pmos w=6u l=0.13u ; series pull-up drives a cell input and 10 fF
xmp3b Q qbi p3 VDD sg13_lv_pmos w=6u l=0.13u ; series pull-up drives a cell input and 10 fF
xmn3a Q reset VSS VSS sg13_lv_nmos w=2u l=0.13u ; single device pull-down for the same load
xmn3b Q qbi VSS VSS sg13_lv_nmos w=2u l=0.13u ; single device pull-down for the same load
xmp4a p4 set VDD VDD sg13_lv_pmos w=6u l=0.13u ; same as Q so both latch nodes see one load
xmp4b QB qi p4 VDD sg13_lv_pmos w=6u l=0.13u ; same as Q so both latch nodes see one load
xmn4a QB set VSS VSS sg13_lv_nmos w=2u l=0.13u ; same as Q so both latch nodes see one load
xmn4b QB qi VSS VSS sg13_lv_nmos w=2u l=0.13u ; same as Q so both latch nodes see one load

.ends
