* sampler_cal: stage-2 CMOS sampler with calibration steering
.subckt sampler_cal vinp vinn botp botn topp topn vtop vcal0 vcal1 vcal2 sa_n sb_n sc_n hold_n ph ph_b phe phe_b sh sh_b vdd vss

* input switch clock, held off while hold_n is low
xckbp1 ckb ph vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ two PMOS switch gates, 0.3 pF, in about 100 ps
xckbp2 ckb hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xckbp1
xckbn1 ckb ph ckbs vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ series pair, 0.3 pF in about 200 ps
xckbn2 ckbs hold_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as xckbn1
xckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two NMOS switch gates, 80 fF
xckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xckp

* input switches
xinpn botp ck vinp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ carries the low end of the range at tt and ff
xinpp botp ckb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ about 350 ohm with xinpn at 0.9 V at ss_cold, 0.11 ns on 0.32 pF
xinnn botn ck vinn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as xinpn
xinnp botn ckb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ as xinpp

* top plates to vtop, opened by phe first
xtopp topp phe_b vtop vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ common-mode reset in 0.2 ns at ss_cold, 0.31 V overdrive
xtopn topn phe_b vtop vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ as xtopp
xtopd topp phe_b topn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ differential signal current, scaled with Cs

* bottom-plate short
xshortn botp sh botn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ passes the steered levels, 0.3 to 0.55 V
xshortp botp sh_b botn vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ passes the 1.25 V common mode, 0.6 V overdrive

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
* A poly resistor carries most of each side's path, so the two sides stay equal while the top plates open.
xrsp botp stp vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ 280 ohm, two thirds of the path
xrsn botn stn vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ as xrsp
xap stp ga vcal2 vss sky130_fd_pr__nfet_01v8_lvt w=9.1 l=0.15 as=2.639 ad=2.639 ps=18.78 pd=18.78 $ 1.3 times the vcal0 width, for the lower overdrive at 0.55 V
xan stn ga vcal0 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ about 125 ohm at 0.3 V, lvt for less spread with level
xbp stp gb vcal1 vss sky130_fd_pr__nfet_01v8_lvt w=8.1 l=0.15 as=2.349 ad=2.349 ps=16.78 pd=16.78 $ 1.16 times the vcal0 width, for 0.425 V
xbn stn gb vcal0 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ as xan
xcp stp gc vcal0 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ as xan
xcn stn gc vcal1 vss sky130_fd_pr__nfet_01v8_lvt w=8.1 l=0.15 as=2.349 ad=2.349 ps=16.78 pd=16.78 $ as xbp
.ends sampler_cal
