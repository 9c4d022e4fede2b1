textor-latch function: decisions over a pattern of pairs at the corner
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/function.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.save v(xdut.st) v(xdut.sb) v(xdut.rt) v(xdut.rb) v(xdut.x) v(xdut.j) v(xdut.p)
* Newton stalled at the IBIAS node at the fast corner, 5.5 us into this pattern, whatever
* gmin, abstol, itl4 or maxord. A tenfold tighter vntol runs it through. It is set in the
* decks that stalled alone, because the same option stopped the reset bench's 100 us ramp.
.options vntol=1e-7
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready) v(xdut.st) v(xdut.sb) v(xdut.rt) v(xdut.rb) v(xdut.x) v(xdut.j) v(xdut.p)
.endc
.end
