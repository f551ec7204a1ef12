* capdac: stages 3 to 6, sampling capacitors and common-mode-free sub-DAC
.subckt capdac topp topn botp botn u dn vrefp vrefn vdd vss

* sampling capacitors, 8 units of 20 fF a side
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=8
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=8

* DAC halves, 1 unit each, one resting at vrefn and one at vrefp a side
xcplo topp plo sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1
xcphi topp phi sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1
xcnlo topn nlo sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1
xcnhi topn nhi sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=1

* upper decision: n high half falls, then p low half rises
* u swings the full supply, so both devices of the first driver see 1.4 V of gate drive
xunp nhi u vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 fF half in about 15 ps
xunn nhi u vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the second driver sees a 0.4 to 1.4 V swing, still 1.0 V of drive at either end
xupp plo nhi vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xupn plo nhi vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lower decision: p high half falls, then n low half rises
xdpp phi dn vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdpn phi dn vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdnp nlo phi vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdnn nlo phi vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends capdac
