textor-latch model: StrongARM and SR latch decision time at four overdrives of both signs
.include header.spice
.include cells.spice

.param vocm=0.8 v1=1m v2=3m v3=10m v4=30m

vdd vdd 0 {vdd}

* preamplifier outputs, 5 kOhm loads with their 150 fF band limit
* a warm-up cycle at -v4 sets DOUT low, then +v1, -v1, +v2, -v2 and so on, so DOUT flips
* in every measured cycle. each difference is applied right after a CLK fall.
vdp diff_drive 0 pwl(0 {-v4/2} 8.1n {-v4/2} 8.2n {v1/2} 18.1n {v1/2} 18.2n {-v1/2}
+ 28.1n {-v1/2} 28.2n {v2/2} 38.1n {v2/2} 38.2n {-v2/2} 48.1n {-v2/2} 48.2n {v3/2}
+ 58.1n {v3/2} 58.2n {-v3/2} 68.1n {-v3/2} 68.2n {v4/2} 78.1n {v4/2} 78.2n {-v4/2})
einp inp_drive 0 vol='vocm + v(diff_drive)'
einn inn_drive 0 vol='vocm - v(diff_drive)'
rinp inp_drive pre_p 5k
rinn inn_drive pre_n 5k
cinp pre_p 0 150f
cinn pre_n 0 150f

* latch clock through a kit buffer, 10 ns period, high for 3 ns from 5 ns
vclk clk_drive 0 pulse(0 {vdd} 4.9n 100p 100p 2.9n 10n)
rclk clk_drive clk_in 1k
xclk clkl clk_in vdd 0 sg13g2_buf_4

xlatch vdd 0 pre_p pre_n clkl latch_p latch_n tl_strongarm
xsr vdd 0 latch_n latch_p swap swapb set_b reset_b dout doutb tl_srlatch
* output crossing straight, order 0
rswap 0 swap 1k
rswapb vdd swapb 1k

* sequencer decision detect
xdetect_pn detect_p reset_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_pp detect_p reset_b vdd vdd sg13_lv_pmos w=0.15u l=2u
xdetect_nn detect_n set_b 0 0 sg13_lv_nmos w=1u l=0.13u
xdetect_np detect_n set_b vdd vdd sg13_lv_pmos w=0.15u l=2u

* top-level wire loads
xcw_prep pre_p 0 cparasitic c=3f
xcw_pren pre_n 0 cparasitic c=3f
xcw_clkl clkl 0 cparasitic c=8f
xcw_latchp latch_p 0 cparasitic c=4f
xcw_latchn latch_n 0 cparasitic c=4f
xcw_setb set_b 0 cparasitic c=3f
xcw_resetb reset_b 0 cparasitic c=3f
xcw_swap swap 0 cparasitic c=4f
xcw_swapb swapb 0 cparasitic c=4f
xcw_dout dout 0 cparasitic c=5f

* output into a cell input and 10 fF
xload_dout dout_load dout vdd 0 sg13g2_inv_1
cload_dout dout 0 10f

.save v(vdd) v(clk_in) v(dout)
* steps of at most 20 ps keep the measured delays within 1 % of a 5 ps run
.tran 20p 90n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran warm_up find v(dout) at=14n
if warm_up > half
  echo "error: the warm-up cycle left DOUT high"
end

* cycle k fires at the (k+1)th clock rise; odd cycles raise DOUT and even ones lower it
let missed = 0
foreach k 1 2 3 4 5 6 7 8
  let rise = $k + 1
  let t_from = 5n + $k*10n
  let t_check = t_from + 4n
  meas tran level$k find v(dout) at=$&t_check
  let delay$k = 0
  if $k % 2 = 1
    meas tran delay$k trig v(clk_in) val=$&half rise=$&rise targ v(dout) val=$&half td=$&t_from rise=1
    if level$k < half
      let missed = missed + 1
    end
  else
    meas tran delay$k trig v(clk_in) val=$&half rise=$&rise targ v(dout) val=$&half td=$&t_from fall=1
    if level$k > half
      let missed = missed + 1
    end
  end
end
print missed
print delay1 delay2 delay3 delay4 delay5 delay6 delay7 delay8
.endc
.end
