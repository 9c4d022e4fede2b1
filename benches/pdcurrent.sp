textor-latch power-down current: vdd current with PD high, PHI and CMP running
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/pdcurrent.inc

.save i(vdd)
.tran 1n {tstop} 0 10n

.meas tran idd avg i(vdd) from={t_measure_from} to={t_measure_to}
.meas tran idd_pd_ua param='-idd*1e6'

.control
set num_threads=1
.endc
.end
