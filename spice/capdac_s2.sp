* capdac_s2: stage-2 sampling capacitors and common-mode-free sub-DAC
.subckt capdac_s2 topp topn botp botn u dn vrefp vrefn vdd vss

* sampling capacitors, 16 units of 20 fF a side
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=16
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=16

* DAC halves, 2 units each, one resting at vrefn and one at vrefp a side
xcplo topp plo sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=2
xcphi topp phi sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=2
xcnlo topn nlo sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=2
xcnhi topn nhi sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 m=2

* upper decision: n high half falls, p low half rises
* Both drivers take full-swing gates. From a gate that swings only between the
* references, the pmos had about 0.1 V of overdrive at ss_cold and moved the half
* two thirds of the way.
xuinvp ub u vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ complement for the rising half
xuinvn ub u vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xunp nhi u vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 40 fF half in about 15 ps
xunn nhi u vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xupp plo ub vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xupn plo ub vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* lower decision: p high half falls, n low half rises
xdinvp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdinvn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdpp phi dn vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xdpn phi dn vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xdnp nlo dnb vrefp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xdnn nlo dnb vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
.ends capdac_s2
