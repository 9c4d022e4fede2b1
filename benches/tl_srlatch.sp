textor-latch srlatch: falling set or reset input to Q, both edges, into a cell input and 10 fF
.include ../cells/tl_srlatch.spice

vdd vdd 0 {vdd}

* strongarm-like inputs: both high in reset, one falls for 2 ns at a time
* a first reset pulse clears the latch, then SET_B raises Q and RESET_B lowers it
vset set_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd})
vreset reset_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd})
rset set_drive set_b 1k
rreset reset_drive reset_b 1k

xdut vdd 0 set_b reset_b q qb tl_srlatch

xload_q q_load q vdd 0 sg13g2_inv_1
cload_q q 0 10f
xload_qb qb_load qb vdd 0 sg13g2_inv_1
cload_qb qb 0 10f

.save v(vdd) v(set_b) v(reset_b) v(q) v(qb)
.tran 2p 14n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran q_cleared find v(q) at=4.5n
meas tran q_set find v(q) at=9.5n
meas tran q_reset find v(q) at=13.5n
if q_cleared > half or q_set < half or q_reset > half
  echo "error: Q did not follow the set and reset inputs"
else
  meas tran rise_delay trig v(set_b) val=$&half fall=1 targ v(q) val=$&half rise=1 td=4n
  meas tran fall_delay trig v(reset_b) val=$&half fall=2 targ v(q) val=$&half fall=1 td=9n
  let t_delay_ns = 1e9*(rise_delay > fall_delay ? rise_delay : fall_delay)
  print t_delay_ns
end
.endc
.end
