* capdac_s1: stage-1 sampling capacitors and common-mode-free sub-DAC
.subckt capdac_s1 topp topn botp botn u dn vrefp vrefn vdd vss

* sampling capacitors, 24 units of 20 fF a side
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=24
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=24

* DAC halves, 3 units each, one resting at vrefn and one at vrefp a side
xcplo topp plo sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=3
xcphi topp phi sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=3
xcnlo topn nlo sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=3
xcnhi topn nhi sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=3

* upper decision: n high half falls, then p low half rises
* u swings the full supply, so both devices of the first driver see 1.4 V of gate drive
xunp nhi u vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 60 fF half in about 20 ps
xunn nhi u vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the second driver sees a 0.4 to 1.4 V swing, still 1.0 V of drive at either end
xupp plo nhi vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xupn plo nhi vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* lower decision: p high half falls, then n low half rises
xdpp phi dn vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdpn phi dn vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdnp nlo phi vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdnn nlo phi vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends capdac_s1
