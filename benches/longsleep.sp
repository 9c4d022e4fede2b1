textor-latch long sleep: a sleep longer than the armed-sleep limit, entered with READY high
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/longsleep.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.tran 1n {tstop} 0 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata longsleep.dat v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)
.endc
.end
