textor-latch power-down current: vdd current in sleeps entered in either phase and with a window armed
.include ../cells/textor_latch.spice
.include board.inc
.include ../tests/cases/pdcurrent.inc

.save i(vdd)
.tran 1n {tstop} 0 10n

* entered in a reference phase, PHI and CMP running
.meas tran idd_reference avg i(vdd) from={t_reference_from} to={t_reference_to}

* entered in a sensor phase with READY high, PHI and CMP held low and then high
.meas tran idd_pins_low avg i(vdd) from={t_pins_low_from} to={t_pins_low_to}
.meas tran idd_pins_high avg i(vdd) from={t_pins_high_from} to={t_pins_high_to}

* entered 2 ns after the PHI rise that arms a window
.meas tran idd_armed avg i(vdd) from={t_armed_from} to={t_armed_to}

.meas tran idd_pd_reference_ua param='-idd_reference*1e6'
.meas tran idd_pd_sensor_pins_low_ua param='-idd_pins_low*1e6'
.meas tran idd_pd_sensor_pins_high_ua param='-idd_pins_high*1e6'
.meas tran idd_pd_armed_ua param='-idd_armed*1e6'
.meas tran idd_pd_ua param='max(max(idd_pd_reference_ua, idd_pd_sensor_pins_low_ua), max(idd_pd_sensor_pins_high_ua, idd_pd_armed_ua))'

.control
set num_threads=1
.endc
.end
