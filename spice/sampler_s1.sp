* sampler_s1: stage-1 bootstrapped sampler with calibration steering
.subckt sampler_s1 vinp vinn botp botn topp topn vtop vcal0 vcal1 vcal2 sa_n sb_n sc_n hold_n ph ph_b phe phe_b sh sh_b vdd vss

* bootstrap clock, held low while hold_n is low
xckbp1 ckb ph vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives four 2 um gates in under 50 ps
xckbp2 ckb hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xckbp1
xckbn1 ckb ph ckbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, starts the bootstrap
xckbn2 ckbs hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xckbn1
xckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load, four 1 um gates
xckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xckp

* bootstrapped input switch, p side
xswp botp gp vinp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ about 60 ohm at ss_cold with 1.45 V of gate drive
xcbp yp xp sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=15 $ 0.3 pF, six times the gate node, keeps 1.45 V of the 1.7 V supply
xchargep yp gp vdd yp sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ recharges the boot capacitor well inside the 4 ns off phase
xliftp gp zp yp yp sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lifts the gate node in about 60 ps
xfollowp xp gp vinp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ ties the boot capacitor to the input, 80 ps
xgroundp xp ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ grounds the boot capacitor while charging
xguardp gp vdd mp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps the lifted gate off xoff's drain
xoffp mp ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ discharges the gate node in about 60 ps
xzupp zp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds xlift off while charging
xzkickp zp ck xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ starts xlift from the grounded capacitor
xzfollowp zp gp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeps xlift's gate at the input, above the reach of xzkick

* bootstrapped input switch, n side
xswn botn gn vinn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ about 60 ohm at ss_cold with 1.45 V of gate drive
xcbn yn xn sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=15 $ 0.3 pF, six times the gate node, keeps 1.45 V of the 1.7 V supply
xchargen yn gn vdd yn sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ recharges the boot capacitor well inside the 4 ns off phase
xliftn gn zn yn yn sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lifts the gate node in about 60 ps
xfollown xn gn vinn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ ties the boot capacitor to the input, 80 ps
xgroundn xn ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ grounds the boot capacitor while charging
xguardn gn vdd mn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps the lifted gate off xoff's drain
xoffn mn ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ discharges the gate node in about 60 ps
xzupn zn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds xlift off while charging
xzkickn zn ck xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ starts xlift from the grounded capacitor
xzfollown zn gn xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeps xlift's gate at the input, above the reach of xzkick

* top plates to vtop, opened by phe first
* The differential switch carries the signal current at half the junction load of a pair to vtop.
xtopp topp phe_b vtop vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ common-mode reset in 0.2 ns at ss_cold, 0.31 V overdrive
xtopn topn phe_b vtop vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ as xtopp
xtopd topp phe_b topn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ with xtopp and xtopn, about 50 ps of top-plate lag on 0.48 pF

* bottom-plate short
xshortn botp sh botn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ passes the steered levels, 0.3 to 0.55 V
xshortp botp sh_b botn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ passes the 0.9 V common mode and above

* steering gates, ph high and the line low
* Each gate takes ph as its supply, so a line held through the amplify phase never meets the short.
xgap ga sa_n ph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two switch gates, 40 fF
xgan ga sa_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down
xgao ga ph_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pull-down outside ph
xgbp gb sb_n ph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xgap
xgbn gb sb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down
xgbo gb ph_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xgao
xgcp gc sc_n ph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xgap
xgcn gc sc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down
xgco gc ph_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xgao

* steering paths: a to vcal2/vcal0, b to vcal1/vcal0, c to vcal0/vcal1
* The top-plate switches kick both bottom plates as they open, and any difference between the two
* sides' resistance turns that kick into a gain error. A poly resistor carries most of each side's
* path, and each switch is sized for the overdrive at its own level.
xrsp botp stp vss sky130_fd_pr__res_high_po w=2.85 l=0.55 $ 205 ohm, two thirds of the path
xrsn botn stn vss sky130_fd_pr__res_high_po w=2.85 l=0.55 $ as xrsp
xap stp ga vcal2 vss sky130_fd_pr__nfet_01v8_lvt w=11.7 l=0.15 as=3.393 ad=3.393 ps=23.98 pd=23.98 $ 1.3 times the vcal0 width, for the lower overdrive at 0.55 V
xan stn ga vcal0 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ about 100 ohm at 0.3 V, lvt for less spread with level
xbp stp gb vcal1 vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 as=3.045 ad=3.045 ps=21.58 pd=21.58 $ 1.17 times the vcal0 width, for 0.425 V
xbn stn gb vcal0 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ as xan
xcp stp gc vcal0 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ as xan
xcn stn gc vcal1 vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 as=3.045 ad=3.045 ps=21.58 pd=21.58 $ as xbp
.ends sampler_s1
