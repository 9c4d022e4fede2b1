textor-latch decision: alternating 1 mV pairs around vc, compare edge to dout
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/decision.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata decision.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.endc
.end
