textor-latch function: decisions over a pattern of pairs at the corner
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/function.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.endc
.end
