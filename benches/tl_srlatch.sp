textor-latch srlatch: falling StrongARM output to Q through the output crossing, both edges, both orders, into a cell input and 10 fF
.include ../cells/tl_srlatch.spice

vdd vdd 0 {vdd}

* strongarm-like inputs: both high in reset, one falls for 2 ns at a time
* A first reset pulse clears the latch, then IN_SET raises Q and IN_RESET lowers it.
* SWAP rises at 14 ns, while both inputs are high, and the same pair of pulses is
* repeated in the other order, IN_RESET raising Q and IN_SET lowering it.
vset set_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 24n {vdd} 24.1n 0 26n 0 26.1n {vdd})
vreset reset_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd}
+ 19n {vdd} 19.1n 0 21n 0 21.1n {vdd})
rset set_drive in_set 1k
rreset reset_drive in_reset 1k

* order
vswap swap_drive 0 pwl(0 0 14n 0 14.1n {vdd})
eswapb swapb_drive vdd swap_drive 0 -1
rswap swap_drive swap 1k
rswapb swapb_drive swapb 1k

xdut vdd 0 in_set in_reset swap swapb set_b reset_b q qb tl_srlatch

* completion detector of the sequencer on each crossing output
xdetect_set_n set_low set_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_set_p set_low set_b vdd vdd sg13_lv_pmos w=0.15u l=2u
xdetect_reset_n reset_low reset_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_reset_p reset_low reset_b vdd vdd sg13_lv_pmos w=0.15u l=2u

xload_q q_load q vdd 0 sg13g2_inv_1
cload_q q 0 10f
xload_qb qb_load qb vdd 0 sg13g2_inv_1
cload_qb qb 0 10f

.save v(vdd) v(in_set) v(in_reset) v(q) v(qb)
.tran 2p 28n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=0.5n
let half = supply/2
meas tran q_cleared find v(q) at=4.5n
meas tran q_set find v(q) at=9.5n
meas tran q_reset find v(q) at=13.5n
meas tran q_set_swapped find v(q) at=23.5n
meas tran q_reset_swapped find v(q) at=27.5n
if q_cleared > half or q_set < half or q_reset > half or q_set_swapped < half or q_reset_swapped > half
  echo "error: Q did not follow the inputs through the crossing"
else
  meas tran rise_delay trig v(in_set) val=$&half td=4n fall=1 targ v(q) val=$&half td=4n rise=1
  meas tran fall_delay trig v(in_reset) val=$&half td=9n fall=1 targ v(q) val=$&half td=9n fall=1
  meas tran rise_delay_swapped trig v(in_reset) val=$&half td=18n fall=1 targ v(q) val=$&half td=18n rise=1
  meas tran fall_delay_swapped trig v(in_set) val=$&half td=23n fall=1 targ v(q) val=$&half td=23n fall=1
  let straight_ns = 1e9*(rise_delay > fall_delay ? rise_delay : fall_delay)
  let swapped_ns = 1e9*(rise_delay_swapped > fall_delay_swapped ? rise_delay_swapped : fall_delay_swapped)
  let t_delay_ns = straight_ns > swapped_ns ? straight_ns : swapped_ns
  print straight_ns swapped_ns t_delay_ns
end
.endc
.end
