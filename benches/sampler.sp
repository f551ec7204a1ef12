Samplers of stages 1 and 2 on their capdacs, tracking, steered and normal samples

* supply and references, each behind 10 ohm with 100 pF like VREFP and VREFN
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 1.4
rrefp vrefp_s vrefp 10
crefp vrefp 0 100p
vrefn_src vrefn_s 0 0.4
rrefn vrefn_s vrefn 10
crefn vrefn 0 100p
vtop_src vtop_s 0 1.0
rtop vtop_s vtop 10
ctop vtop 0 100p
vcal0_src vcal0_s 0 0.300
rcal0 vcal0_s vcal0 10
ccal0 vcal0 0 100p
vcal1_src vcal1_s 0 0.425
rcal1 vcal1_s vcal1 10
ccal1 vcal1 0 100p
vcal2_src vcal2_s 0 0.550
rcal2 vcal2_s vcal2 10
ccal2 vcal2 0 100p

* phases, 8 ns period, 100 ps edges, 50 ohm
vph1 ph1_s 0 pulse(0 {vdd} 0.15n 0.1n 0.1n 3.9n 8n)
vph1b ph1_b_s 0 pulse({vdd} 0 0.15n 0.1n 0.1n 3.9n 8n)
vph1e ph1e_s 0 pulse(0 {vdd} 0.15n 0.1n 0.1n 3.8n 8n)
vph1eb ph1e_b_s 0 pulse({vdd} 0 0.15n 0.1n 0.1n 3.8n 8n)
vph2 ph2_s 0 pulse(0 {vdd} 4.35n 0.1n 0.1n 3.7n 8n)
vph2b ph2_b_s 0 pulse({vdd} 0 4.35n 0.1n 0.1n 3.7n 8n)
vph2e ph2e_s 0 pulse(0 {vdd} 4.35n 0.1n 0.1n 3.6n 8n)
vph2eb ph2e_b_s 0 pulse({vdd} 0 4.35n 0.1n 0.1n 3.6n 8n)
rph1 ph1_s ph1 50
rph1b ph1_b_s ph1_b 50
rph1e ph1e_s ph1e 50
rph1eb ph1e_b_s ph1e_b 50
rph2 ph2_s ph2 50
rph2b ph2_b_s ph2_b 50
rph2e ph2e_s ph2e 50
rph2eb ph2e_b_s ph2e_b 50

* stage-1 steering, cycle 5 a, 6 b, 7 c, lines change 0.1 ns after the clock edge
vs1a s1a_s 0 pwl(0 {vdd} 40.05n {vdd} 40.15n 0 48.05n 0 48.15n {vdd})
vs1b s1b_s 0 pwl(0 {vdd} 48.05n {vdd} 48.15n 0 56.05n 0 56.15n {vdd})
vs1c s1c_s 0 pwl(0 {vdd} 56.05n {vdd} 56.15n 0 64.05n 0 64.15n {vdd})
vs1h s1h_s 0 pwl(0 {vdd} 40.05n {vdd} 40.15n 0 64.05n 0 64.15n {vdd})
rs1a s1a_s s1a 50
rs1b s1b_s s1b 50
rs1c s1c_s s1c 50
rs1h s1h_s s1h 50

* stage-1 input, 25 ohm a side: held levels in cycles 1 to 4 and 8, then from 70 ns
* a -1 dBFS sine at 15/32 of the clock
vinp_dc vinp_s vinp_a pwl(0 0 6n 0 6.5n 0.225 14n 0.225 14.5n -0.225
+ 22n -0.225 22.5n 0.1 30n 0.1 30.5n -0.05 38n -0.05
+ 38.5n 0 62n 0 62.5n 0.15 70n 0.15 70.5n 0)
vinn_dc vinn_s vinn_a pwl(0 0 6n 0 6.5n -0.225 14n -0.225 14.5n 0.225
+ 22n 0.225 22.5n -0.1 30n -0.1 30.5n 0.05 38n 0.05
+ 38.5n 0 62n 0 62.5n -0.15 70n -0.15 70.5n 0)
vinp_src vinp_a 0 sin(0.9 0.22282 58.59375meg 70n 0 0)
vinn_src vinn_a 0 sin(0.9 0.22282 58.59375meg 70n 0 180)
rinp vinp_s vinp 25
rinn vinn_s vinn 25

* stage 1: sampler_s1 on capdac_s1
* Kit MIM units stand in for the amplifier input, 0.1 pF a side, and the two comparators on the bottom plates, 20 fF.
xs1 vinp vinn botp botn topp topn vtop vcal0 vcal1 vcal2 s1a s1b s1c s1h ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd 0 sampler_s1
xd1 topp topn botp botn 0 0 vrefp vrefn vdd 0 capdac_s1
xampp topp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=5
xampn topn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=5
xcmpp botp 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1
xcmpn botn 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1

* stage-2 steering, cycle 7 a, 8 b, 9 c
* Even stages sample across the clock edge, so these lines change on the falling clock edge.
vs2a s2a_s 0 pwl(0 {vdd} 60.05n {vdd} 60.15n 0 68.05n 0 68.15n {vdd})
vs2b s2b_s 0 pwl(0 {vdd} 68.05n {vdd} 68.15n 0 76.05n 0 76.15n {vdd})
vs2c s2c_s 0 pwl(0 {vdd} 76.05n {vdd} 76.15n 0 84.05n 0 84.15n {vdd})
vs2h s2h_s 0 pwl(0 {vdd} 60.05n {vdd} 60.15n 0 84.05n 0 84.15n {vdd})
rs2a s2a_s s2a 50
rs2b s2b_s s2b 50
rs2c s2c_s s2c 50
rs2h s2h_s s2h 50

* stage-2 input, held levels at the amplifier's output common mode, 600 ohm a side like its loads
.param cm2 = {vdd - 0.55}
vin2p in2p_s 0 pwl(0 {cm2} 10n {cm2} 10.5n {cm2+0.25} 18n {cm2+0.25} 18.5n {cm2-0.25} 26n {cm2-0.25} 26.5n {cm2+0.125}
+ 34n {cm2+0.125} 34.5n {cm2-0.05} 42n {cm2-0.05} 42.5n {cm2+0.2} 50n {cm2+0.2} 50.5n {cm2-0.15}
+ 58n {cm2-0.15} 58.5n {cm2+0.225} 82n {cm2+0.225} 82.5n {cm2+0.1} 90n {cm2+0.1} 90.5n {cm2-0.225})
vin2n in2n_s 0 pwl(0 {cm2} 10n {cm2} 10.5n {cm2-0.25} 18n {cm2-0.25} 18.5n {cm2+0.25} 26n {cm2+0.25} 26.5n {cm2-0.125}
+ 34n {cm2-0.125} 34.5n {cm2+0.05} 42n {cm2+0.05} 42.5n {cm2-0.2} 50n {cm2-0.2} 50.5n {cm2+0.15}
+ 58n {cm2+0.15} 58.5n {cm2-0.225} 82n {cm2-0.225} 82.5n {cm2-0.1} 90n {cm2-0.1} 90.5n {cm2+0.225})
rin2p in2p_s in2p 600
rin2n in2n_s in2n 600

* stage 2: sampler_cal on capdac_s2, with 60 fF for amp_s2 and 20 fF for its comparators
xs2 in2p in2n bot2p bot2n top2p top2n vtop vcal0 vcal1 vcal2 s2a s2b s2c s2h ph2 ph2_b ph2e ph2e_b ph1 ph1_b vdd 0 sampler_cal
xd2 top2p top2n bot2p bot2n 0 0 vrefp vrefn vdd 0 capdac_s2
xamp2p top2p 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=3
xamp2n top2n 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=3
xcmp2p bot2p 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1
xcmp2n bot2n 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1

.save v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(botp) v(botn) v(topp) v(topn) v(xs1.gp) v(xs1.gn)
.save v(in2p) v(in2n) v(bot2p) v(bot2n) v(top2p) v(top2n)

.control
set num_threads=1
tran 2p 169n 0 5p

* differential nets on a 2 ps grid, so samples are read by index
let source = v(vinp_s) - v(vinn_s)
let pin = v(vinp) - v(vinn)
let bot = v(botp) - v(botn)
let top = v(topp) - v(topn)
let slope = deriv(source) * 1n
let pinslope = deriv(pin) * 1n
let drivep = v(xs1.gp) - v(vinp)
let driven = v(xs1.gn) - v(vinn)
let drive = 0.5 * (drivep + driven) - 0.5 * abs(drivep - driven)
let in2 = v(in2p) - v(in2n)
let bot2 = v(bot2p) - v(bot2n)
let top2 = v(top2p) - v(top2n)
linearize source pin bot top slope pinslope drive in2 bot2 top2
let step = 2p

* stage 1, twelve sine samples in cycles 9 to 20: source at the ph1e midpoint, top plates at the end of ph2
let sv = vector(12)
let ss = vector(12)
let st = vector(12)
let lag = vector(12)
let steep = vector(12)
let gate = vector(12)
let short1 = 0
let k = 0
repeat 12
  let c = k + 9
  let isample = floor((c * 8n + 4.1n) / step + 0.5)
  let iamp = floor((c * 8n + 8.0n) / step + 0.5)
  let itrack = floor((c * 8n + 4.0n) / step + 0.5)
  let istart = floor((c * 8n + 1.0n) / step + 0.5)
  let sv[k] = source[isample]
  let ss[k] = slope[isample]
  let st[k] = top[iamp]
  let lag[k] = (pin[itrack] - bot[itrack]) / pinslope[itrack] * 1000
  let steep[k] = abs(pinslope[itrack])
  let gate[k] = vecmin(drive[istart,itrack])
  if abs(bot[iamp]) > short1
    let short1 = abs(bot[iamp])
  end
  let k = k + 1
end

* ratio and a fixed delay by least squares, top = a source + b slope
let svv = mean(sv * sv)
let sss = mean(ss * ss)
let svs = mean(sv * ss)
let svt = mean(sv * st)
let sst = mean(ss * st)
let det = svv * sss - svs * svs
let a = (svt * sss - sst * svs) / det
let b = (svv * sst - svs * svt) / det
let ratio = -a
let delay = b / ratio * 1000
let worst = vecmax(abs(st - a * sv - b * ss)) / ratio * 1000
let rawratio = -mean(sv * st) / svv
let rawerr = vecmax(abs(st + rawratio * sv)) / rawratio * 1000

* bottom-plate lag where the input is steep
let steepmax = vecmax(steep)
let lagsum = 0
let lagn = 0
let lagmax = -1e30
let lagmin = 1e30
let k = 0
repeat 12
  if steep[k] > 0.5 * steepmax
    let lagsum = lagsum + lag[k]
    let lagn = lagn + 1
    if lag[k] > lagmax
      let lagmax = lag[k]
    end
    if lag[k] < lagmin
      let lagmin = lag[k]
    end
  end
  let k = k + 1
end
let lagmean = lagsum / lagn
let lagspread = lagmax - lagmin

* stage 1, held levels in cycles 1 to 4 and 8, steered a, b and c in 5 to 7
let cycles1 = vector(5)
let cycles1[0] = 1
let cycles1[1] = 2
let cycles1[2] = 3
let cycles1[3] = 4
let cycles1[4] = 8
let hv1 = vector(5)
let ht1 = vector(5)
let k = 0
repeat 5
  let c = cycles1[k]
  let isample = floor((c * 8n + 4.1n) / step + 0.5)
  let iamp = floor((c * 8n + 8.0n) / step + 0.5)
  let hv1[k] = source[isample]
  let ht1[k] = top[iamp]
  if abs(bot[iamp]) > short1
    let short1 = abs(bot[iamp])
  end
  let k = k + 1
end
let heldratio1 = -mean(hv1 * ht1) / mean(hv1 * hv1)
let helderr1 = vecmax(abs(ht1 + heldratio1 * hv1)) / heldratio1 * 1000
let target = vector(3)
let target[0] = 0.250
let target[1] = 0.125
let target[2] = -0.125
* steered points against the held ratio, the gain figure signed as its worst point
let steer1 = vector(3)
let steererr1 = 0
let steergain1 = 0
let k = 0
repeat 3
  let iamp = floor(((k + 5) * 8n + 8.0n) / step + 0.5)
  let steer1[k] = top[iamp] * 1000
  let e = abs(top[iamp] / heldratio1 + target[k]) * 1000
  if e > steererr1
    let steererr1 = e
  end
  let g = (top[iamp] / (-target[k] * heldratio1) - 1) * 100
  if abs(g) > abs(steergain1)
    let steergain1 = g
  end
  if abs(bot[iamp]) > short1
    let short1 = abs(bot[iamp])
  end
  let k = k + 1
end

* stage 2, held inputs in cycles 1 to 6 and 10 to 11, steered a, b and c in 7 to 9
* An even stage samples at the ph2e midpoint, 8.1 ns, and amplifies in the next ph1.
let cycles2 = vector(8)
let cycles2[0] = 1
let cycles2[1] = 2
let cycles2[2] = 3
let cycles2[3] = 4
let cycles2[4] = 5
let cycles2[5] = 6
let cycles2[6] = 10
let cycles2[7] = 11
let sv2 = vector(8)
let st2 = vector(8)
let short2 = 0
let k = 0
repeat 8
  let c = cycles2[k]
  let ihold = floor((c * 8n + 8.0n) / step + 0.5)
  let iamp = floor((c * 8n + 12.0n) / step + 0.5)
  let sv2[k] = in2[ihold]
  let st2[k] = top2[iamp]
  if abs(bot2[iamp]) > short2
    let short2 = abs(bot2[iamp])
  end
  let k = k + 1
end
let ratio2 = -mean(sv2 * st2) / mean(sv2 * sv2)
let worst2 = vecmax(abs(st2 + ratio2 * sv2)) / ratio2 * 1000
let steer2 = vector(3)
let steererr2 = 0
let steergain2 = 0
let k = 0
repeat 3
  let iamp = floor(((k + 7) * 8n + 12.0n) / step + 0.5)
  let steer2[k] = top2[iamp] * 1000
  let e = abs(top2[iamp] / ratio2 + target[k]) * 1000
  if e > steererr2
    let steererr2 = e
  end
  let g = (top2[iamp] / (-target[k] * ratio2) - 1) * 100
  if abs(g) > abs(steergain2)
    let steergain2 = g
  end
  if abs(bot2[iamp]) > short2
    let short2 = abs(bot2[iamp])
  end
  let k = k + 1
end

* figures
let gatemin = vecmin(gate)
let short1 = short1 * 1000
let short2 = short2 * 1000
let s1a = steer1[0]
let s1b = steer1[1]
let s1c = steer1[2]
let s2a = steer2[0]
let s2b = steer2[1]
let s2c = steer2[2]
echo s1_ratio = $&heldratio1
echo s1_error_mv = $&helderr1
echo s1_sine_ratio = $&ratio
echo s1_sine_error_mv = $&worst
echo s1_sine_error_raw_mv = $&rawerr
echo s1_sine_delay_ps = $&delay
echo s1_lag_ps = $&lagmean
echo s1_lag_spread_ps = $&lagspread
echo s1_gate_drive_v = $&gatemin
echo s1_steer_a_mv = $&s1a
echo s1_steer_b_mv = $&s1b
echo s1_steer_c_mv = $&s1c
echo s1_steer_error_mv = $&steererr1
echo s1_steer_gain_pct = $&steergain1
echo s1_short_mv = $&short1
echo s2_ratio = $&ratio2
echo s2_error_mv = $&worst2
echo s2_steer_a_mv = $&s2a
echo s2_steer_b_mv = $&s2b
echo s2_steer_c_mv = $&s2c
echo s2_steer_error_mv = $&steererr2
echo s2_steer_gain_pct = $&steergain2
echo s2_short_mv = $&short2
.endc
.end
