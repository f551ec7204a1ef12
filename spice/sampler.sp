* sampler: CMOS sampler of stages 3 to 6
.subckt sampler vinp vinn botp botn topp topn vtop ph ph_b phe phe_b sh sh_b vdd vss

* input switches
xinpn botp ph vinp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ carries the low end of the range at tt and ff
xinpp botp ph_b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ about 700 ohm with xinpn at 0.9 V at ss_cold, 0.11 ns on 0.16 pF
xinnn botn ph vinn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ as xinpn
xinnp botn ph_b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as xinpp

* top plates to vtop, opened by phe first
xtopp topp phe_b vtop vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ common-mode reset in 0.2 ns at ss_cold, 0.31 V overdrive
xtopn topn phe_b vtop vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ as xtopp
xtopd topp phe_b topn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ differential signal current, scaled with Cs

* bottom-plate short
xshortn botp sh botn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ helps below 1 V at tt and ff
xshortp botp sh_b botn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ passes the 1.25 V common mode, 0.6 V overdrive
.ends sampler
