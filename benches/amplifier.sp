Residue amplifiers: stage gain, cubic term, offset and settling
* Each amplifier sits behind its own capdac and drives the next stage's input
* switch and capdac plus 30 fF for two comparators and a threshold tap. Eleven
* 16 ns cycles step the Cs bottom plates by 0, +-s, +-Vref/8, +-Vref/4,
* +-3Vref/8 and +-Vref/2 (s = Vref/32), and the output is read 10 ns after
* release. The cubic term is a3 (Vref/2)^2 / a1 from a fit of the odd part,
* negative for compression. Top-plate switches here stand in for the
* sampler's: lvt NMOS with the body at VTOP, a few hundred ohms at ss_cold.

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
ibias_source vdd ibias 20u

xbias ibias vtail vchp vchn vdd 0 bias

* clocks: top plates reset 0.2 to 3.7 ns, outputs released at 5.5 ns
vphe phe_s 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 3.4n 16n)
rphe phe_s phe 50
vrstb rstb_s 0 pulse(0 {vdd} 5.4n 0.1n 0.1n 10.3n 16n)
rrstb rstb_s rstb 50

* bottom plates: sampled level until 4.1 ns, shorted level after
vbotp botp_s 0 pwl(0 0.9
+ 16n 0.9 16.1n 0.9078125 20.1n 0.9078125 20.2n 0.9
+ 32n 0.9 32.1n 0.8921875 36.1n 0.8921875 36.2n 0.9
+ 48n 0.9 48.1n 0.93125 52.1n 0.93125 52.2n 0.9
+ 64n 0.9 64.1n 0.86875 68.1n 0.86875 68.2n 0.9
+ 80n 0.9 80.1n 0.9625 84.1n 0.9625 84.2n 0.9
+ 96n 0.9 96.1n 0.8375 100.1n 0.8375 100.2n 0.9
+ 112n 0.9 112.1n 0.99375 116.1n 0.99375 116.2n 0.9
+ 128n 0.9 128.1n 0.80625 132.1n 0.80625 132.2n 0.9
+ 144n 0.9 144.1n 1.025 148.1n 1.025 148.2n 0.9
+ 160n 0.9 160.1n 0.775 164.1n 0.775 164.2n 0.9)
vbotn botn_s 0 pwl(0 0.9
+ 16n 0.9 16.1n 0.8921875 20.1n 0.8921875 20.2n 0.9
+ 32n 0.9 32.1n 0.9078125 36.1n 0.9078125 36.2n 0.9
+ 48n 0.9 48.1n 0.86875 52.1n 0.86875 52.2n 0.9
+ 64n 0.9 64.1n 0.93125 68.1n 0.93125 68.2n 0.9
+ 80n 0.9 80.1n 0.8375 84.1n 0.8375 84.2n 0.9
+ 96n 0.9 96.1n 0.9625 100.1n 0.9625 100.2n 0.9
+ 112n 0.9 112.1n 0.80625 116.1n 0.80625 116.2n 0.9
+ 128n 0.9 128.1n 0.99375 132.1n 0.99375 132.2n 0.9
+ 144n 0.9 144.1n 0.775 148.1n 0.775 148.2n 0.9
+ 160n 0.9 160.1n 1.025 164.1n 1.025 164.2n 0.9)

* stage 1: capdac_s1, amp_s1, stage-2 load
rbp1 botp_s bp1 25
rbn1 botn_s bn1 25
xcap1 tp1 tn1 bp1 bn1 0 0 vrefp vrefn vdd 0 capdac_s1
xtop1p tp1 phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtop1n tn1 phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xamp1 tn1 tp1 op1 on1 rstb vtail vdd 0 amp_s1
xlsn1p op1 vdd lp1 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsp1p op1 0 lp1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xlsn1n on1 vdd ln1 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsp1n on1 0 ln1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnext1 ltp1 ltn1 lp1 ln1 0 0 vrefp vrefn vdd 0 capdac_s2
xltop1p ltp1 vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xltop1n ltn1 vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcmp1p 0 op1 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcmp1n 0 on1 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* stage 2: capdac_s2, amp_s2, stage-3 load
rbp2 botp_s bp2 25
rbn2 botn_s bn2 25
xcap2 tp2 tn2 bp2 bn2 0 0 vrefp vrefn vdd 0 capdac_s2
xtop2p tp2 phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtop2n tn2 phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xamp2 tn2 tp2 op2 on2 rstb vtail vdd 0 amp_s2
xlsn2p op2 vdd lp2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsp2p op2 0 lp2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xlsn2n on2 vdd ln2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsp2n on2 0 ln2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnext2 ltp2 ltn2 lp2 ln2 0 0 vrefp vrefn vdd 0 capdac
xltop2p ltp2 vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xltop2n ltn2 vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcmp2p 0 op2 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcmp2n 0 on2 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* stage 3: capdac, amp, stage-4 load
rbp3 botp_s bp3 25
rbn3 botn_s bn3 25
xcap3 tp3 tn3 bp3 bn3 0 0 vrefp vrefn vdd 0 capdac
xtop3p tp3 phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtop3n tn3 phe vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xamp3 tn3 tp3 op3 on3 rstb vtail vdd 0 amp
xlsn3p op3 vdd lp3 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsp3p op3 0 lp3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xlsn3n on3 vdd ln3 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsp3n on3 0 ln3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnext3 ltp3 ltn3 lp3 ln3 0 0 vrefp vrefn vdd 0 capdac
xltop3p ltp3 vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xltop3n ltn3 vdd vtop vtop sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcmp3p 0 op3 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcmp3n 0 on3 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

.save v(vdd) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) i(vsupply)

.control
set num_threads=1
tran 10p 176n

* static levels, read 10 ns after release
let x = vector(11)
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
let cubics = vector(3)
let offsets = vector(3)
let taus = vector(3)
foreach stage 1 2 3
  let out = v(op$stage) - v(on$stage)
  let y = vector(11)
  let k = 0
  while k < 11
    let tread = 16e-9 * k + 15.5e-9
    let level = -99
    meas tran level find out at=$&tread
    if level < -9
      let failed = 1
    end
    let y[k] = level
    let k = k + 1
  end

  * small-signal gain and output offset
  let g = (y[1] - y[2]) / (2 * x[1])
  let offset = y[0] * 1000

  * odd part of the transfer, least-squares a1 x + a3 x^3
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

  * settling of the +Vref/2 step after release at 149.5 ns, from 10% to 1% error
  let final = y[9]
  let v90 = final * 0.9
  let v99 = final * 0.99
  let t90 = -1
  let t99 = -1
  meas tran t90 when out=$&v90 rise=1 from=149.4n to=159.5n
  meas tran t99 when out=$&v99 rise=1 from=149.4n to=159.5n
  if t90 < 0
    let failed = 1
  end
  if t99 < 0
    let failed = 1
  end
  let tau = (t99 - t90) / ln(10) * 1e9

  let index = $stage - 1
  let gains[index] = g
  let cubics[index] = cubic
  let offsets[index] = offset
  let taus[index] = tau
end

* figures
let g1 = gains[0]
let g2 = gains[1]
let g3 = gains[2]
let cubic1 = cubics[0]
let cubic2 = cubics[1]
let cubic3 = cubics[2]
let offset1 = offsets[0]
let offset2 = offsets[1]
let offset3 = offsets[2]
let tau1 = taus[0]
let tau2 = taus[1]
let tau3 = taus[2]
echo "g1 = $&g1"
echo "g2 = $&g2"
echo "g3 = $&g3"
echo "cubic1 = $&cubic1"
echo "cubic2 = $&cubic2"
echo "cubic3 = $&cubic3"
echo "offset1_mv = $&offset1"
echo "offset2_mv = $&offset2"
echo "offset3_mv = $&offset3"
echo "tau1_ns = $&tau1"
echo "tau2_ns = $&tau2"
echo "tau3_ns = $&tau3"

* three amplifiers and the bias, outputs released
meas tran isupply avg i(vsupply) from=150n to=159n
let supply = v(vdd)
meas tran vsupply_level avg supply from=150n to=159n
let power = -isupply * vsupply_level * 1000
echo "bench_power_mw = $&power"
if failed > 0
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
