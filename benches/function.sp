textor-latch function: decisions over a pattern of pairs at the corner
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/function.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.save v(xdut.st) v(xdut.sb) v(xdut.rt) v(xdut.rb) v(xdut.x) v(xdut.j) v(xdut.p)
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready) v(xdut.st) v(xdut.sb) v(xdut.rt) v(xdut.rb) v(xdut.x) v(xdut.j) v(xdut.p)
.endc
.end
