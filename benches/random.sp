textor-latch random: a seeded random pattern of pairs, sleeps and order changes, judged on the samples taken
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/random.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(order) v(vc) v(dout) v(ready)
.save v(xdut.st) v(xdut.rt) v(xdut.j) v(xdut.k) v(xdut.swap)
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata random.dat v(vdd) v(phi) v(cmp) v(pd) v(order) v(vc) v(dout) v(ready) v(xdut.st) v(xdut.rt) v(xdut.j) v(xdut.k) v(xdut.swap)
.endc
.end
