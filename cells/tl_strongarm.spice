.subckt tl_strongarm VDD VSS INP INN CLK OUTP OUTN

* clocked tail
xmtail tail CLK VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; wide so the tail reaches VSS within the CLK edge

* input pair
xmin1 diffn INP tail VSS sg13_lv_nmos w=8u l=0.3u ng=4 ; 2.4 um2 for 3.6 mV pair sigma, 9 fF input load in reset
xmin2 diffp INN tail VSS sg13_lv_nmos w=8u l=0.3u ng=4 ; 2.4 um2 for 3.6 mV pair sigma, 9 fF input load in reset

* cross-coupled pair
* The NMOS pair is drawn at 0.3 um because it regenerates faster there than at
* minimum length at slow_cold, where its threshold is higher.
xmn1 OUTN OUTP diffn VSS sg13_lv_nmos w=4u l=0.3u ng=2 ; 1.2 um2, its 5 mV pair sigma counts about half at the input
xmn2 OUTP OUTN diffp VSS sg13_lv_nmos w=4u l=0.3u ng=2 ; 1.2 um2, its 5 mV pair sigma counts about half at the input
xmp1 OUTN OUTP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; sized with the NMOS pair, wider gave no speed at slow_cold
xmp2 OUTP OUTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; sized with the NMOS pair, wider gave no speed at slow_cold

* precharge
xmr1 OUTN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; small for CLK load, resets the output in under 1 ns
xmr2 OUTP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; small for CLK load, resets the output in under 1 ns
xmr3 diffn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; clears the pair drain so no decision is remembered
xmr4 diffp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; clears the pair drain so no decision is remembered

.ends
