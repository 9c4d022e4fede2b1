textor-latch active power: CMP at 50 MHz and PHI at 1 MHz over two pairs
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/power.inc

.save i(vdd) i(vbias_supply)
.tran 1n {tstop} 0 10n

* the bias input counts at vdd
.meas tran idd avg i(vdd) from={t_measure_from} to={t_measure_to}
.meas tran ibias avg i(vbias_supply) from={t_measure_from} to={t_measure_to}
.meas tran p_active_mw param='-(idd+ibias)*vdd*1e3'

.control
set num_threads=1
.endc
.end
