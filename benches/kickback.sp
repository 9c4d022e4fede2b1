textor-latch kickback: vc against a twin loop filter with no macro, in lock
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/kickback.inc

.save v(vc) v(vc_twin)
.tran 1n {tstop} 0 10n

* disturbance is taken from the difference at the start of the measured pairs
.meas tran offset find par('v(vc)-v(vc_twin)') at={t_measure_from}
.meas tran highest max par('v(vc)-v(vc_twin)') from={t_measure_from} to={t_measure_to}
.meas tran lowest min par('v(vc)-v(vc_twin)') from={t_measure_from} to={t_measure_to}
.meas tran vc_peak_mv param='max(abs(highest-offset),abs(lowest-offset))*1e3'

.control
set num_threads=1
.endc
.end
