* clockgen: two-phase non-overlapping clocks with early and delayed phases
.subckt clockgen clk ph1 ph1_b ph1e ph1e_b ph1d ph2 ph2_b ph2e ph2e_b ph2d ck1 ck2 vdd vss

* input buffer
xib1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sharpens the 100 ps bench edge
xib1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xib2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives both NOR gates
xib2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* phase 1 gate: high while clk is high and phase 2 is fully low
xn1pa n1m clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pair, twice the inverter width
xn1pb x1 ph2 n1m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn1na x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1nb x1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* phase 2 gate: high while clk is low and phase 1 is fully low
xn2pa n2m clki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2pb x2 ph1 n2m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2na x2 clki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2nb x2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* phase 1 chain, tapered; the early taps come first, so ph1e falls before ph1
xa1p ph1e_b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ top-plate pmos and the delay line
xa1n ph1e_b x1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xb1p ph1e ph1e_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ top-plate nmos and the comparator clocks
xb1n ph1e ph1e_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xc1p ph1_b ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ input and short pmos, about 0.2 pF
xc1n ph1_b ph1e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xd1p ph1 ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ bootstrap, input and short nmos, about 0.2 pF
xd1n ph1 ph1_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* phase 2 chain
xa2p ph2e_b x2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xa2n ph2e_b x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xb2p ph2e ph2e_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xb2n ph2e ph2e_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xc2p ph2_b ph2e vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2n ph2_b ph2e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xd2p ph2 ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xd2n ph2 ph2_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* comparator clocks of stages 3 to 6 and the flash: they follow the early phase's fall,
* so a comparator latches only once its stage's top plates are open
xk1p ck1 ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ five comparator clocks
xk1n ck1 ph1e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xk2p ck2 ph2e vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four comparator clocks
xk2n ck2 ph2e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* delayed phases: poly and MIM delay ahead of a restoring pair, so they slow with the
* comparators at the slow corner. Each starts from the other phase's latch edge, so an
* amplifier is released a fixed time after its stage's comparators latch.
xr1 ph2e_b r1o vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 18 kohm with 75 fF, 1.3 ns at tt
xc1 r1o vss sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12
xe1p d1b r1o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ at half this width the release is 0.35 ns late at ss_cold
xe1n d1b r1o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xf1p ph1d d1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ output shorts of stages 2, 4 and 6, 64 um of gate
xf1n ph1d d1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

xr2 ph1e_b r2o vss sky130_fd_pr__res_high_po w=0.35 l=20
xc2 r2o vss sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12
xe2p d2b r2o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xe2n d2b r2o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xf2p ph2d d2b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ output shorts of stages 1, 3 and 5, 80 um of gate
xf2n ph2d d2b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends clockgen
