Residue amplifiers in their stages: windowed and static stage gain, cubic term, offset, settling
* Three chains, each a real stage driving the real next stage: stage_s1 into
* stage_s2, stage_s2 into stage, stage into stage. The clock generator runs at
* 16 ns with the converter's 4 ns high time, so every stage under test samples,
* latches and is released exactly as in the converter, then amplifies for about
* 11 ns so the static output can be read too. Its comparators are held in
* reset, so d = 0 and the residue is G times the sampled input. The next stage
* tracks through the whole amplify phase with its top plates at VTOP; its
* bottom-plate difference at the instant where the converter's ph2e would open
* them, half a converter period after the clock's fall plus the generator's own
* delay to that edge, is the value that the next stage would hold.

* supplies and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 1.4
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_source vrefn_s 0 0.4
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
vtop_source vtop_s 0 1.0
rtop vtop_s vtop 10
ctop vtop 0 100p
vcal0_source vcal0_s 0 0.300
rcal0 vcal0_s vcal0 10
ccal0 vcal0 0 100p
vcal1_source vcal1_s 0 0.425
rcal1 vcal1_s vcal1 10
ccal1 vcal1 0 100p
vcal2_source vcal2_s 0 0.550
rcal2 vcal2_s vcal2 10
ccal2 vcal2 0 100p
ibias_source vdd ibias 20u

xbias ibias vtail vchp vchn vdd 0 bias
cwtail vtail 0 30f

.include spice/stage_s1.sp
.include spice/stage_s2.sp
.include spice/stage.sp

* clock generator, 16 ns clock through 50 ohm with 100 ps edges, high for 4 ns
vclk clk_s 0 pulse(0 {vdd} 1n 0.1n 0.1n 3.9n 16n)
rclk clk_s clk 50
xclock clk ph1 ph1_b ph1e ph1e_b ph1d ph2 ph2_b ph2e ph2e_b ph2d ck1 ck2 vdd 0 clockgen
cwph1 ph1 0 30f
cwph1b ph1_b 0 30f
cwph2 ph2 0 30f
cwph2b ph2_b 0 30f

* steering and hold lines idle, comparator clocks held in reset
vidle idle 0 {vdd}
vck ck 0 0

* levels: 0, +-s, +-Vref/8, +-Vref/4, +-3Vref/8, +-Vref/2 (s = Vref/32), one a cycle
.param cm1 = 0.9
.param cm2 = {vdd - 0.55}

vin1p in1p_s 0 pwl(0 {cm1} 17.05n {cm1+0} 17.15n {cm1+0.0078125} 33.05n {cm1+0.0078125} 33.15n {cm1-0.0078125}
+ 49.05n {cm1-0.0078125} 49.15n {cm1+0.03125} 65.05n {cm1+0.03125} 65.15n {cm1-0.03125}
+ 81.05n {cm1-0.03125} 81.15n {cm1+0.0625} 97.05n {cm1+0.0625} 97.15n {cm1-0.0625}
+ 113.05n {cm1-0.0625} 113.15n {cm1+0.09375} 129.05n {cm1+0.09375} 129.15n {cm1-0.09375}
+ 145.05n {cm1-0.09375} 145.15n {cm1+0.125} 161.05n {cm1+0.125} 161.15n {cm1-0.125})
vin1n in1n_s 0 pwl(0 {cm1} 17.05n {cm1+0} 17.15n {cm1-0.0078125} 33.05n {cm1-0.0078125} 33.15n {cm1+0.0078125}
+ 49.05n {cm1+0.0078125} 49.15n {cm1-0.03125} 65.05n {cm1-0.03125} 65.15n {cm1+0.03125}
+ 81.05n {cm1+0.03125} 81.15n {cm1-0.0625} 97.05n {cm1-0.0625} 97.15n {cm1+0.0625}
+ 113.05n {cm1+0.0625} 113.15n {cm1-0.09375} 129.05n {cm1-0.09375} 129.15n {cm1+0.09375}
+ 145.05n {cm1+0.09375} 145.15n {cm1-0.125} 161.05n {cm1-0.125} 161.15n {cm1+0.125})
vin2p in2p_s 0 pwl(0 {cm2} 17.05n {cm2+0} 17.15n {cm2+0.0078125} 33.05n {cm2+0.0078125} 33.15n {cm2-0.0078125}
+ 49.05n {cm2-0.0078125} 49.15n {cm2+0.03125} 65.05n {cm2+0.03125} 65.15n {cm2-0.03125}
+ 81.05n {cm2-0.03125} 81.15n {cm2+0.0625} 97.05n {cm2+0.0625} 97.15n {cm2-0.0625}
+ 113.05n {cm2-0.0625} 113.15n {cm2+0.09375} 129.05n {cm2+0.09375} 129.15n {cm2-0.09375}
+ 145.05n {cm2-0.09375} 145.15n {cm2+0.125} 161.05n {cm2+0.125} 161.15n {cm2-0.125})
vin2n in2n_s 0 pwl(0 {cm2} 17.05n {cm2+0} 17.15n {cm2-0.0078125} 33.05n {cm2-0.0078125} 33.15n {cm2+0.0078125}
+ 49.05n {cm2+0.0078125} 49.15n {cm2-0.03125} 65.05n {cm2-0.03125} 65.15n {cm2+0.03125}
+ 81.05n {cm2+0.03125} 81.15n {cm2-0.0625} 97.05n {cm2-0.0625} 97.15n {cm2+0.0625}
+ 113.05n {cm2+0.0625} 113.15n {cm2-0.09375} 129.05n {cm2-0.09375} 129.15n {cm2+0.09375}
+ 145.05n {cm2+0.09375} 145.15n {cm2-0.125} 161.05n {cm2-0.125} 161.15n {cm2+0.125})
* converter input through 25 ohm a side, later stages through about their driver's load
rin1p in1p_s in1p 25
rin1n in1n_s in1n 25
rin2p in2p_s in2p 600
rin2n in2n_s in2n 600
rin3p in2p_s in3p 600
rin3n in2n_s in3n 600

* stage 1 into stage 2
xdut1 in1p in1n op1 on1 vtop vcal0 vcal1 vcal2 idle idle idle idle ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck ph2d
+ vrefp vrefn vtail vchp vchn u1 d1 vdd 0 stage_s1
xnext1 op1 on1 n1p n1n vtop vcal0 vcal1 vcal2 idle idle idle idle ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck 0
+ vrefp vrefn vtail vchp vchn nu1 nd1 vdd 0 stage_s2
cw1p op1 0 15f
cw1n on1 0 15f

* stage 2 into stage 3
xdut2 in2p in2n op2 on2 vtop vcal0 vcal1 vcal2 idle idle idle idle ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck ph2d
+ vrefp vrefn vtail vchp vchn u2 d2 vdd 0 stage_s2
xnext2 op2 on2 n2p n2n vtop ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck 0 vrefp vrefn vtail vchp vchn nu2 nd2 vdd 0 stage
cw2p op2 0 12f
cw2n on2 0 12f

* stage 3 into stage 4
xdut3 in3p in3n op3 on3 vtop ph1 ph1_b ph1e ph1e_b ph2 ph2_b ck ph2d vrefp vrefn vtail vchp vchn u3 d3 vdd 0 stage
xnext3 op3 on3 n3p n3n vtop ph2 ph2_b ph2e ph2e_b ph1 ph1_b ck 0 vrefp vrefn vtail vchp vchn nu3 nd3 vdd 0 stage
cw3p op3 0 12f
cw3n on3 0 12f

* digit lines: route to the logic and a flop input, 20 fF each
cdu1 u1 0 20f
cdd1 d1 0 20f
cdnu1 nu1 0 20f
cdnd1 nd1 0 20f
cdu2 u2 0 20f
cdd2 d2 0 20f
cdnu2 nu2 0 20f
cdnd2 nd2 0 20f
cdu3 u3 0 20f
cdd3 d3 0 20f
cdnu3 nu3 0 20f
cdnd3 nd3 0 20f

* amplifier power: its own bias and one amplifier of each kind, outputs released
vpower_bias vdd_bias 0 {vdd}
vpower1 vdd_amp1 0 {vdd}
vpower2 vdd_amp2 0 {vdd}
vpower3 vdd_amp3 0 {vdd}
ibias_power vdd_bias ibias_p 20u
xbias_power ibias_p vtail_p vchp_p vchn_p vdd_bias 0 bias
xamp_power1 vtop vtop p1p p1n vdd_amp1 vtail_p vdd_amp1 0 amp_s1
xamp_power2 vtop vtop p2p p2n vdd_amp2 vtail_p vdd_amp2 0 amp_s2
xamp_power3 vtop vtop p3p p3n vdd_amp3 vtail_p vdd_amp3 0 amp

.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3)
.save v(xnext1.botp) v(xnext1.botn) v(xnext2.botp) v(xnext2.botn) v(xnext3.botp) v(xnext3.botn)
.save v(xdut1.topp) v(xdut1.topn) v(xdut2.topp) v(xdut2.topn) v(xdut3.topp) v(xdut3.topn)
.save i(vpower_bias) i(vpower1) i(vpower2) i(vpower3) v(clk) v(ph1e) v(ph2e) v(ph2d)
.csparam half_supply = {vdd/2}
.csparam supply_level = {vdd}

.control
set num_threads=1
tran 10p 177.05n

* edges of the first cycle, the same in every cycle
let t_latch = -1
let t_release = -1
let t_fall = -1
let t_rise = -1
let t_open = -1
meas tran t_latch when v(ph1e)=half_supply fall=1 from=3n
meas tran t_release when v(ph2d)=half_supply rise=1 from=3n
meas tran t_fall when v(clk)=half_supply fall=1
meas tran t_rise when v(clk)=half_supply rise=2
meas tran t_open when v(ph2e)=half_supply fall=1 from=10n
if t_latch < 0
  echo "error: latch edge not found"
  quit 1
end
if t_release < 0
  echo "error: release edge not found"
  quit 1
end
if t_fall < 0
  echo "error: clock fall not found"
  quit 1
end
if t_rise < 0
  echo "error: clock rise not found"
  quit 1
end
if t_open lt t_rise
  echo "error: ph2e fall not found"
  quit 1
end
let t_hold = t_fall + 4e-9 + (t_open - t_rise)
let t_settled = t_rise - 0.15e-9

let x = vector(11)

let x[0] = 0
let x[1] = 0.015625
let x[2] = -0.015625
let x[3] = 0.0625
let x[4] = -0.0625
let x[5] = 0.125
let x[6] = -0.125
let x[7] = 0.1875
let x[8] = -0.1875
let x[9] = 0.25
let x[10] = -0.25

let failed = 0
let gains = vector(3)
let static_gains = vector(3)
let amp_gains = vector(3)
let cubics = vector(3)
let offsets = vector(3)
let taus = vector(3)
let out1 = v(op1) - v(on1)
let out2 = v(op2) - v(on2)
let out3 = v(op3) - v(on3)
let held1 = v(xnext1.botp) - v(xnext1.botn)
let held2 = v(xnext2.botp) - v(xnext2.botn)
let held3 = v(xnext3.botp) - v(xnext3.botn)
let top1 = v(xdut1.topn) - v(xdut1.topp)
let top2 = v(xdut2.topn) - v(xdut2.topp)
let top3 = v(xdut3.topn) - v(xdut3.topp)
foreach stage 1 2 3
  let out = out$stage
  let held = held$stage
  let top = top$stage

  * held where ph2e would open, and settled just before the next clock edge
  let y = vector(11)
  let z = vector(11)
  let k = 0
  while k < 11
    let twindow = 16e-9 * k + t_hold
    let tstatic = 16e-9 * k + t_settled
    let level = -99
    meas tran level find held at=$&twindow
    if level < -9
      let failed = 1
    end
    let y[k] = level
    let level = -99
    meas tran level find out at=$&tstatic
    if level < -9
      let failed = 1
    end
    let z[k] = level
    let k = k + 1
  end

  * amplifier alone, settled
  let tplus = 16e-9 + t_settled
  let tminus = 32e-9 + t_settled
  let topplus = -99
  let topminus = -99
  meas tran topplus find top at=$&tplus
  meas tran topminus find top at=$&tminus
  if topminus < -9
    let failed = 1
    let topminus = -1
  end
  let amp_gain = (z[1] - z[2]) / (topplus - topminus)

  * small-signal gains and output offset
  let g = (y[1] - y[2]) / (2 * x[1])
  let gs = (z[1] - z[2]) / (2 * x[1])
  let offset = y[0] * 1000

  * odd part of the windowed transfer, least-squares a1 x + a3 x^3
  let s11 = 0
  let s13 = 0
  let s33 = 0
  let b1 = 0
  let b3 = 0
  let k = 1
  while k < 11
    let odd = (y[k] - y[k + 1]) / 2
    let xx = x[k]
    let s11 = s11 + xx^2
    let s13 = s13 + xx^4
    let s33 = s33 + xx^6
    let b1 = b1 + odd * xx
    let b3 = b3 + odd * xx^3
    let k = k + 2
  end
  let det = s11 * s33 - s13^2
  let a1 = (b1 * s33 - b3 * s13) / det
  let a3 = (s11 * b3 - s13 * b1) / det
  let cubic = a3 * 0.25^2 / a1

  * settling of the +Vref/2 step, from 10% to 1% error of its static level
  let final = z[9]
  let v90 = final * 0.9
  let v99 = final * 0.99
  let tstart = 16e-9 * 9 + t_latch
  let tstop = 16e-9 * 9 + t_settled
  let t90 = -1
  let t99 = -1
  meas tran t90 when out=$&v90 rise=1 from=$&tstart to=$&tstop
  meas tran t99 when out=$&v99 rise=1 from=$&tstart to=$&tstop
  if t90 < 0
    let failed = 1
  end
  if t99 < 0
    let failed = 1
  end
  let tau = (t99 - t90) / ln(10) * 1e9

  let index = $stage - 1
  let gains[index] = g
  let static_gains[index] = gs
  let amp_gains[index] = amp_gain
  let cubics[index] = cubic
  let offsets[index] = offset
  let taus[index] = tau
end

* figures
let g1 = gains[0]
let g2 = gains[1]
let g3 = gains[2]
let static_g1 = static_gains[0]
let static_g2 = static_gains[1]
let static_g3 = static_gains[2]
let amp_gain1 = amp_gains[0]
let amp_gain2 = amp_gains[1]
let amp_gain3 = amp_gains[2]
let cubic1 = cubics[0]
let cubic2 = cubics[1]
let cubic3 = cubics[2]
let offset1 = offsets[0]
let offset2 = offsets[1]
let offset3 = offsets[2]
let tau1 = taus[0]
let tau2 = taus[1]
let tau3 = taus[2]
let window = (t_hold - t_release) * 1e9
let release = (t_release - t_latch) * 1e9
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "g3 = $&g3"
echo "static_g1 = $&static_g1"
echo "static_g2 = $&static_g2"
echo "static_g3 = $&static_g3"
echo "amp_gain1 = $&amp_gain1"
echo "amp_gain2 = $&amp_gain2"
echo "amp_gain3 = $&amp_gain3"
echo "cubic1 = $&cubic1"
echo "cubic2 = $&cubic2"
echo "cubic3 = $&cubic3"
echo "offset1_mv = $&offset1"
echo "offset2_mv = $&offset2"
echo "offset3_mv = $&offset3"
echo "tau1_ns = $&tau1"
echo "tau2_ns = $&tau2"
echo "tau3_ns = $&tau3"
echo "window_ns = $&window"
echo "release_ns = $&release"

* six amplifiers and the bias
let ibias_cell = -1
let iamp1 = -1
let iamp2 = -1
let iamp3 = -1
meas tran ibias_cell avg i(vpower_bias) from=151n to=160n
meas tran iamp1 avg i(vpower1) from=151n to=160n
meas tran iamp2 avg i(vpower2) from=151n to=160n
meas tran iamp3 avg i(vpower3) from=151n to=160n
if iamp3 > 0
  let failed = 1
end
let amplifier_power = -(ibias_cell + iamp1 + iamp2 + 4 * iamp3) * supply_level * 1000
echo "amplifier_power_mw = $&amplifier_power"
if failed > 0
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
