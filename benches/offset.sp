textor-latch offset: binary search of the held difference, one pair after power-on per step
.include ../cells/textor_latch.spice
.include board.inc
.param dheld=0 vc=0.575
.include ../tests/cases/offset.inc

.save v(dout)
.tran 1n {tstop} 0 10n
.meas tran bit find v(dout) at={t_read}

* dout is 1 when the held difference is above the offset; the search spans +-16 mV in eight steps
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
  if bit > 0.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vos_mv = 1e3 * (low + high) / 2
echo "vos_mv = $&vos_mv"
.endc
.end
