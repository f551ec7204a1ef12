* converter: whole converter with its logic, one blanking interval then a -1 dBFS sine near Nyquist
.include ../spice/adc_core.sp
.include ../spice/stage_s1.sp
.include ../spice/stage_s2.sp
.include ../spice/stage.sp
.include ../spice/flash.sp

* clock edges at 17.05 ns + 8 ns m; cycles -2 and -1 hold reset, cycles 0 to 5 are blanking
.param tclk = 8n
.param fsig = {61/128/tclk}
.param ain = {0.25*pwr(10, -1/20)}

vsup vdd 0 {vdd}
vgnd vss 0 0

* input, 25 ohm per side, running through blanking too
vip sp 0 sin(0.9 {ain} {fsig} 0 0 0)
vin sn 0 sin(0.9 {-ain} {fsig} 0 0 0)
rip sp inp 25
rin sn inn 25

* references, calibration levels and bias current
.include levels.sp

* clock and logic inputs, 50 ohm with 100 ps edges
vck cks 0 pulse(0 {vdd} 1n 100p 100p 3.9n {tclk})
rck cks clk 50
vrs rsts 0 pwl(0 0 5n 0 5.1n {vdd})
rrs rsts rst_n 50
vbl blks 0 pwl(0 0 15n 0 15.1n {vdd} 63n {vdd} 63.1n 0)
rbl blks blank 50

xcore inp inn vrefp vrefn vtop vcal0 vcal1 vcal2 ibias clk s1_a s1_b s1_c s1_hold s2_a s2_b s2_c s2_hold
+ c1u c1d c2u c2d c3u c3d c4u c4d c5u c5d c6u c6d f1 f2 f3 vdd vss adc_core

* digit lines: route to the logic and a flop input, 20 fF each
cdc1u c1u vss 20f
cdc1d c1d vss 20f
cdc2u c2u vss 20f
cdc2d c2d vss 20f
cdc3u c3u vss 20f
cdc3d c3d vss 20f
cdc4u c4u vss 20f
cdc4d c4d vss 20f
cdc5u c5u vss 20f
cdc5d c5d vss 20f
cdc6u c6u vss 20f
cdc6d c6d vss 20f
cdf1 f1 vss 20f
cdf2 f2 vss 20f
cdf3 f3 vss 20f

* logic through d_cosim
asense [clk rst_n blank c1u c1d c2u c2d c3u c3d c4u c4d c5u c5d c6u c6d f1 f2 f3]
+ [d_clk d_rst_n d_blank d_c1u d_c1d d_c2u d_c2d d_c3u d_c3d d_c4u d_c4d d_c5u d_c5d d_c6u d_c6d d_f1 d_f2 d_f3] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst_n d_blank d_c1u d_c1d d_c2u d_c2d d_c3u d_c3d d_c4u d_c4d d_c5u d_c5d d_c6u d_c6d d_f1 d_f2 d_f3]
+ [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid d_cal_fault
+ d_s1_a d_s1_b d_s1_c d_s1_hold d_s2_a d_s2_b d_s2_c d_s2_hold] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_cosim.vvp"]
adrive [d_s1_a d_s1_b d_s1_c d_s1_hold d_s2_a d_s2_b d_s2_c d_s2_hold] [s1_a s1_b s1_c s1_hold s2_a s2_b s2_c s2_hold] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.csparam vsupply = {vdd}
.control
set num_threads=1
save inp inn xcore.ph1e i(vsup) i(vrp) i(vrn) i(vtp) i(vc0) i(vc1) i(vc2) ibias vrp_s vrn_s vtp_s vc0_s vc1_s vc2_s
tran 25p 657n
meas tran i_vdd avg i(vsup) from=81n to=641n
meas tran i_vrefp avg i(vrp) from=81n to=641n
meas tran i_vrefn avg i(vrn) from=81n to=641n
meas tran i_vtop avg i(vtp) from=81n to=641n
meas tran i_vcal0 avg i(vc0) from=81n to=641n
meas tran i_vcal1 avg i(vc1) from=81n to=641n
meas tran i_vcal2 avg i(vc2) from=81n to=641n
meas tran v_ibias avg v(ibias) from=81n to=641n
meas tran v_vrefp avg v(vrp_s) from=81n to=641n
meas tran v_vrefn avg v(vrn_s) from=81n to=641n
meas tran v_vtop avg v(vtp_s) from=81n to=641n
meas tran v_vcal0 avg v(vc0_s) from=81n to=641n
meas tran v_vcal1 avg v(vc1_s) from=81n to=641n
meas tran v_vcal2 avg v(vc2_s) from=81n to=641n
linearize inp inn xcore.ph1e
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(inp) v(inn) v(xcore.ph1e)
echo "supply = $&vsupply"
.endc
.end
