textor-latch strongarm: decision time at 1 mV of alternating sign from the preamplifier's output impedance
.include ../cells/tl_strongarm.spice

.param vcm={vdd-0.4} vhalf=0.5m

vdd vdd 0 {vdd}

* preamplifier outputs, 5 kOhm loads with their 150 fF band limit
* the difference flips right after each CLK fall, so it has settled by the next rise
vinp inp_drive 0 pwl(0 {vcm+vhalf} 8.1n {vcm+vhalf} 8.2n {vcm-vhalf} 18.1n {vcm-vhalf} 18.2n {vcm+vhalf}
+ 28.1n {vcm+vhalf} 28.2n {vcm-vhalf})
vinn inn_drive 0 pwl(0 {vcm-vhalf} 8.1n {vcm-vhalf} 8.2n {vcm+vhalf} 18.1n {vcm+vhalf} 18.2n {vcm-vhalf}
+ 28.1n {vcm-vhalf} 28.2n {vcm+vhalf})
rinp inp_drive inp 5k
rinn inn_drive inn 5k
cinp inp 0 150f
cinn inn 0 150f

* latch clock through a kit buffer, 10 ns period, high for 3 ns from 5 ns
vclk clk_drive 0 pulse(0 {vdd} 4.9n 100p 100p 2.9n 10n)
rclk clk_drive clk_in 1k
xclk clk clk_in vdd 0 sg13g2_buf_4

xdut vdd 0 inp inn clk outp outn tl_strongarm

* each output through the output crossing (order 0) into an sr latch input inverter and a
* decision-detect inverter, with the crossing's wiring from its extraction
xxsn outn_x vdd outn 0 sg13_lv_nmos w=2.5u l=0.13u
xxsp outn_x 0 outn vdd sg13_lv_pmos w=1.5u l=0.13u
xxrn outp_x vdd outp 0 sg13_lv_nmos w=2.5u l=0.13u
xxrp outp_x 0 outp vdd sg13_lv_pmos w=1.5u l=0.13u
xxcn outn_x 0 outp 0 sg13_lv_nmos w=2.5u l=0.13u
xxcp outn_x vdd outp vdd sg13_lv_pmos w=1.5u l=0.13u
xxdn outp_x 0 outn 0 sg13_lv_nmos w=2.5u l=0.13u
xxdp outp_x vdd outn vdd sg13_lv_pmos w=1.5u l=0.13u
xcwp outp 0 cparasitic c=9f
xcwn outn 0 cparasitic c=9f
xlpp setp outp_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpn setp outp_x 0 0 sg13_lv_nmos w=2u l=0.13u
xdpp donep outp_x vdd vdd sg13_lv_pmos w=0.15u l=2u
xdpn donep outp_x 0 0 sg13_lv_nmos w=1u l=0.13u
xlnp setn outn_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xlnn setn outn_x 0 0 sg13_lv_nmos w=2u l=0.13u
xdnp donen outn_x vdd vdd sg13_lv_pmos w=0.15u l=2u
xdnn donen outn_x 0 0 sg13_lv_nmos w=1u l=0.13u

.save v(vdd) v(clk) v(outp) v(outn)
.tran 5p 40n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2
let split = v(outp) - v(outn)
let worst = 0
let wrong = 0

* cycles 1 and 3 see +1 mV, cycles 2 and 4 see -1 mV
foreach k 1 2 3 4
  let sign = 1 - 2*(($k - 1) % 2)
  let t_rise = 5n + ($k - 1)*10n
  let t_sample = t_rise + 2.5n
  let target = sign*half
  meas tran held$k find split at=$&t_sample
  if held$k*sign < half
    echo "error: cycle $k decided the wrong way or not at all"
    let wrong = wrong + 1
  else
    if sign > 0
      meas tran delay$k trig v(clk) val=$&half rise=$k targ split val=$&target td=$&t_rise rise=1
    else
      meas tran delay$k trig v(clk) val=$&half rise=$k targ split val=$&target td=$&t_rise fall=1
    end
    if delay$k > worst
      let worst = delay$k
    end
  end
end

if wrong = 0
  let t_decision_ns = worst*1e9
  print t_decision_ns
end
.endc
.end
