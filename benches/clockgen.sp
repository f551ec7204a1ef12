* clockgen: phase timing with estimated loads
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclk clks clk 50
xclk clk ph1 ph1_b ph1e ph1e_b ph1d ph2 ph2_b ph2e ph2e_b ph2d ck1 ck2 vdd 0 clockgen

* estimated loads of the pipeline's switches, comparators and wiring
c1 ph1 0 200f
c2 ph1_b 0 200f
c3 ph1e 0 60f
c4 ph1e_b 0 120f
c5 ph2 0 200f
c6 ph2_b 0 200f
c7 ph2e 0 60f
c8 ph2e_b 0 100f
c9 ph1d 0 80f
c10 ph2d 0 100f
c11 ck1 0 60f
c12 ck2 0 50f

.csparam half = {vdd/2}
.csparam vsup = {vdd}

.control
set num_threads=1
save clk ph1 ph1e ph2 ph2e ph2d ph1d ck1 i(vdd)
tran 2p 26n

meas tran t_clk_rise when v(clk)=half rise=2
meas tran t_clk_fall when v(clk)=half fall=2
meas tran t_ph1_rise when v(ph1)=half rise=2
meas tran t_ph1e_fall when v(ph1e)=half fall=2
meas tran t_ph1_fall when v(ph1)=half fall=2
meas tran t_ph2_rise when v(ph2)=half rise=2
meas tran t_ph2d_rise when v(ph2d)=half rise=2
meas tran t_ph2e_fall when v(ph2e)=half fall=3
meas tran t_ph2_fall when v(ph2)=half fall=2
meas tran t_ph1d_rise when v(ph1d)=half rise=2
meas tran t_ph1d_fall when v(ph1d)=half fall=2
meas tran t_ck1_rise when v(ck1)=half rise=2
meas tran t_ck1_fall when v(ck1)=half fall=3
meas tran i_avg avg i(vdd) from=9n to=25n
let ph1e_after_clk_fall_ns = (t_ph1e_fall - t_clk_fall)*1e9
let early_ns = (t_ph1_fall - t_ph1e_fall)*1e9
let nonoverlap_ns = (t_ph2_rise - t_ph1_fall)*1e9
let release_after_latch_ns = (t_ph2d_rise - t_ph1e_fall)*1e9
let window_ns = (t_ph2e_fall - t_ph2d_rise)*1e9
let latch_after_early_ns = (t_ck1_rise - t_ph1e_fall)*1e9
let reset_after_clk_ns = (t_ck1_fall - t_clk_rise - 8e-9)*1e9
let flash_hold_ns = (t_ph1d_fall - t_ph1e_fall)*1e9
let power_mw = -i_avg*vsup*1e3
print ph1e_after_clk_fall_ns early_ns nonoverlap_ns release_after_latch_ns window_ns latch_after_early_ns reset_after_clk_ns flash_hold_ns power_mw
.endc
.end
