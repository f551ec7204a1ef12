* amp_s1: stage-1 residue amplifier, degenerated NMOS pair with poly loads
.subckt amp_s1 inp inn outp outn rstb vtail vdd vss

* Diffusion areas are those of the drawn fingers, which share their inner strips.

* input pair, each in its own p-well with the body at its source
* Standard threshold at l = 0.25: the same width at l = 0.2 read 9.8 mV of offset at three sigma,
* because the kit's mismatch at l = 0.2 is larger than at 0.25.
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=100 l=0.25 as=29 ad=14.5 ps=202.32 pd=101.16 $ 25 um2, 6.2 mV of offset at three sigma
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=100 l=0.25 as=21.75 ad=14.5 ps=151.74 pd=101.16

* neutralisation: each gate's overlap to the far output
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 as=25.375 ad=25.375 ps=106.45 pd=106.45 $ 1.4 times the pair's width; more slows settling and adds to the cubic term
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 as=25.375 ad=25.375 ps=106.45 pd=106.45

* tails, mirrored from the constant-gm reference
* The tails run 15% above the current of a 0.55 V load drop, so the output swing is a smaller
* part of the pair's current and the pair compresses less.
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=689.4 l=1 as=133.284 ad=99.963 ps=923.84 pd=692.88 $ 1.03 mA at tt; wide so the sources' common mode moves the gain little
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=689.4 l=1 as=133.284 ad=99.963 ps=923.84 pd=692.88

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=7.25 $ extracted stage gain 1.905, 1.949 and 1.933 at ss_cold, tt and ff_hot
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=7.25

* loads, two strings of two strips a side
xla00 vdd la01 vss sky130_fd_pr__res_high_po w=5.73 l=9.5 $ 0.63 V drop at tt
xla01 la01 outn vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla10 vdd la11 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla11 la11 outn vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb00 vdd lb01 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb01 lb01 outp vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb10 vdd lb11 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb11 lb11 outp vss sky130_fd_pr__res_high_po w=5.73 l=9.5

* output short while rstb is low
xshort outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 as=7.92 ad=9.92 ps=1.98 pd=18.24 $ passes 1.1 to 1.5 V at a quarter of 2 RL, so a DAC move before the release leaves no trace
.ends amp_s1
