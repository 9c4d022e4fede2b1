textor-latch longest phase: 1 mV pairs with the longest reference phase of the pin timing
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/longphase.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata longphase.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.endc
.end
