textor-latch offset: binary search of the held difference, one pair after power-on per step
.include ../cells/textor_latch.spice
.include board.inc
.param dheld=0 vc=0.575
.include ../tests/cases/offset.inc

.save v(dout) v(vc)
.tran 1n {tstop} 0 10n
.csparam t_read_vector={t_read}
.csparam t_sensor_vector={t_sensor}
.csparam t_reference_vector={t_reference}

* dout is 1 when the held difference is above the offset; the search spans +-16 mV in eight steps.
* the offset is referred to the difference that vc really held at the two PHI edges, which
* the first tracking of both capacitors after power-on moves away from dheld by a fixed amount
.control
set num_threads=1
let low = -16e-3
let high = 16e-3
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam dheld = $&middle
  reset
  run
  meas tran bit find v(dout) at=$&t_read_vector
  meas tran vc_sensor find v(vc) at=$&t_sensor_vector
  meas tran vc_reference find v(vc) at=$&t_reference_vector
  let shift = vc_sensor - vc_reference - middle
  if bit > 0.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vos_mv = 1e3 * ((low + high) / 2 + shift)
echo "vos_mv = $&vos_mv"
.endc
.end
