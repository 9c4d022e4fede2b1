textor-latch model: capacitance of one hold capacitor as extracted, from an ac current
.include header.spice
* the C_S units between ts and bs, copied from the sampler's netlist by the model bench
.include hold.inc

vtop ts 0 dc 0 ac 1
vbottom bs 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_hold_pf = 1e12*abs(imag(i(vtop)))/(2*pi*1meg)
print c_hold_pf
.endc
.end
