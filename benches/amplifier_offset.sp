Stage-1 amplifier offset, referred to the stage input
* stage_s1 on its real sampler and DAC, loaded by stage_s2 and clocked by the
* clock generator at 16 ns. Three cycles sample 0, +s and -s (s = Vref/32) with
* the comparators held in reset, so d = 0. The settled output at zero input over
* the small-signal stage gain is the offset at the stage input, top-plate
* switches and bootstrap included.
.include ../spice/stage_s1.sp
.include ../spice/stage_s2.sp

vsup vdd 0 {vdd}
vgnd vss 0 0

* references, calibration levels and bias current
.include levels.sp
xbias ibias vtail vchp vchn vdd vss bias
cwtail vtail vss 30f

* clock generator, 16 ns clock through 50 ohm with 100 ps edges, high for 4 ns
vclk clk_s 0 pulse(0 {vdd} 1n 0.1n 0.1n 3.9n 16n)
rclk clk_s clk 50
xclock clk ph1 ph1_b ph1e ph1e_b ph1d ph2 ph2_b ph2e ph2e_b ph2d ck1 ck2 vdd vss clockgen
cwph1 ph1 vss 30f
cwph1b ph1_b vss 30f
cwph2 ph2 vss 30f
cwph2b ph2_b vss 30f

* steering lines idle, comparators held in reset
vidle idle 0 {vdd}
vck ck 0 0

* input 0, +s, -s about 0.9 V, one level a cycle, 25 ohm a side
vip sp 0 pwl(0 0.9 17.05n 0.9 17.15n 0.9078125 33.05n 0.9078125 33.15n 0.8921875)
vin sn 0 pwl(0 0.9 17.05n 0.9 17.15n 0.8921875 33.05n 0.8921875 33.15n 0.9078125)
rip sp inp 25
rin sn inn 25

xs1 inp inn o1p o1n vtop vcal0 vcal1 vcal2 idle idle idle idle ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck ph2d
+ vrefp vrefn vtail vchp vchn u1 d1 vdd vss stage_s1
xs2 o1p o1n o2p o2n vtop vcal0 vcal1 vcal2 idle idle idle idle ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck vss
+ vrefp vrefn vtail vchp vchn u2 d2 vdd vss stage_s2
cw1p o1p vss 15f
cw1n o1n vss 15f

* digit lines: route to the logic and a flop input, 20 fF each
cdu1 u1 vss 20f
cdd1 d1 vss 20f
cdu2 u2 vss 20f
cdd2 d2 vss 20f

.save v(o1p) v(o1n)

.control
set num_threads=1
tran 10p 49.05n

* settled just before each next clock edge
let out = v(o1p) - v(o1n)
let zero = -99
let plus = -99
let minus = -99
meas tran zero find out at=16.9n
meas tran plus find out at=32.9n
meas tran minus find out at=48.9n
if zero < -9
  echo "error: zero-step output not measured"
  quit 1
end
if plus < -9
  echo "error: positive-step output not measured"
  quit 1
end
if minus < -9
  echo "error: negative-step output not measured"
  quit 1
end

let gain = (plus - minus) / (2 * 0.015625)
let output_offset_mv = zero * 1000
let offset_mv = zero / gain * 1000
echo "gain = $&gain"
echo "output_offset_mv = $&output_offset_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
