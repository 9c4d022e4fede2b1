textor-latch wake: sleeps with a window armed and the first decision after each wake-up
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/wake.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
* Newton stalled at a wake-up at the fast corner, 105 C and 1.08 V, whatever the step, with
* the node shunt of board.inc. A tenfold tighter vntol runs it through, as in the function
* and alternating decks.
.options vntol=1e-7
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.endc
.end
