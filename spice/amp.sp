* amp: residue amplifier of stages 3 to 6, degenerated NMOS pair with poly loads
.subckt amp inp inn outp outn rstb vtail vdd vss

* input pair, each in its own p-well with the body at its source
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=28.9 l=0.2 as=8.381 ad=8.381 ps=58.38 pd=58.38 $ gm/Id near 14 at 0.4 mA, L=0.2 keeps ro well above RL
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=28.9 l=0.2 as=8.381 ad=8.381 ps=58.38 pd=58.38

* overlap capacitance from each gate to the far output, against the pair's Miller charge
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=14.45 l=0.15 as=4.19 ad=4.19 ps=29.48 pd=29.48 $ overlap equal to the pair's Cgd
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=14.45 l=0.15 as=4.19 ad=4.19 ps=29.48 pd=29.48

* tails, mirrored from the constant-gm reference
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ 0.4 mA, 8 times the reference diode
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 as=27.84 ad=27.84 ps=192.58 pd=192.58

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=14.1 $ stage gain 1.93 at tt with the real sampler and next stage
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=14.1

* loads, two strips in series a side
xla00 vdd la01 vss sky130_fd_pr__res_high_po w=5.73 l=10.85 $ 0.55 V drop at tt
xla01 la01 outn vss sky130_fd_pr__res_high_po w=5.73 l=10.85
xlb00 vdd lb01 vss sky130_fd_pr__res_high_po w=5.73 l=10.85
xlb01 lb01 outp vss sky130_fd_pr__res_high_po w=5.73 l=10.85

* output short while rstb is low
xshort outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ passes 1.1 to 1.5 V, well below 2 RL
.ends amp
