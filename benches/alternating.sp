textor-latch alternating order: decisions, decision time, kickback and ready timing with ORDER toggling each pair
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/alternating.inc

.save v(vdd) v(phi) v(cmp) v(pd) v(order) v(vc) v(vc_twin) v(dout) v(ready)
.save v(xdut.j) v(xdut.k) v(xdut.swap)
* Newton stalled at the IBIAS node at the fast corner, in the supply ramp and at a wake-up
* with a free CMP and 200 mV pairs, whatever gmin, abstol, itl4 or maxord. A tenfold
* tighter vntol runs both through. It is set here alone, because the same option stopped
* the 100 us ramp of the reset bench at the fast corner.
.options vntol=1e-7
.tran 1n {tstop} 0 10n
.csparam t_measure_from={t_measure_from}
.csparam t_measure_to={t_measure_to}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata alternating.dat v(vdd) v(phi) v(cmp) v(pd) v(order) v(vc) v(dout) v(ready) v(xdut.j) v(xdut.k) v(xdut.swap)

* disturbance at vc against the twin over the stretch in lock at 0.35 V, from its start
let kick = v(vc) - v(vc_twin)
meas tran offset find kick at=$&t_measure_from
meas tran highest max kick from=$&t_measure_from to=$&t_measure_to
meas tran lowest min kick from=$&t_measure_from to=$&t_measure_to
let vc_peak_mv = 1e3 * max(abs(highest - offset), abs(lowest - offset))
echo "vc_peak_mv = $&vc_peak_mv"
.endc
.end
