.subckt tl_preamp VDD VSS INP INN OUTP OUTN VBN EN

* input pair
xinp OUTN INP tail VSS sg13_lv_nmos w=40u l=0.5u ng=8 ; 20 um2 for 1.4 mV pair offset, wide for gm
xinn OUTP INN tail VSS sg13_lv_nmos w=40u l=0.5u ng=8 ; matched to the INP device
xpairdummy tail VSS tail VSS sg13_lv_nmos w=10u l=0.5u ng=2 ; end fingers of the interdigitated row, off

* loads
xrlp VDD OUTP VSS rppd w=2u l=38u ; 5 kOhm, 0.4 V drop at 80 uA
xrln VDD OUTN VSS rppd w=2u l=38u ; matched to the OUTP load

* tail and enable
xtail tailen VBN VSS VSS sg13_lv_nmos w=64u l=0.5u ng=16 ; sixteen bias diode units, 160 uA
xen tail EN tailen VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; about 15 mV at 160 uA, keeps tail headroom

* band limit
xcbp OUTP VSS cap_cmim w=10u l=10u ; 150 fF, with the load and latch input near 200 MHz
xcbn OUTN VSS cap_cmim w=10u l=10u ; matched to OUTP

.ends tl_preamp
