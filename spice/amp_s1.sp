* amp_s1: stage-1 residue amplifier, degenerated NMOS pair with poly loads
.subckt amp_s1 inp inn outp outn rstb vtail vdd vss

* Diffusion areas are those of the drawn fingers, which share their inner strips.

* input pair, each in its own p-well with the body at its source
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=80 l=0.25 as=23.2 ad=11.6 ps=162.32 pd=81.16 $ standard threshold and 20 um2, for 3 sigma offset under 8 mV
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=80 l=0.25 as=17.4 ad=11.6 ps=121.74 pd=81.16

* neutralisation: each gate's overlap to the far output
* Sized past the pair's own Cgd, so the Miller charge is cancelled and the top plate
* carries little MOS capacitance, which would not follow the MIM capacitors' corner.
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 as=25.375 ad=25.375 ps=106.45 pd=106.45 $ 1.75 times the pair's width
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 as=25.375 ad=25.375 ps=106.45 pd=106.45

* tails, mirrored from the constant-gm reference
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=399.6 l=1 as=77.256 ad=57.942 ps=469.22 pd=401.1 $ 0.9 mA, 18 times the reference diode; wide for 0.1 V of saturation voltage
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=399.6 l=1 as=77.256 ad=57.942 ps=469.22 pd=401.1

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=7.17 $ stage gain 1.93 at tt with the real sampler and next stage
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=7.17

* loads, two strings of two strips a side
xla00 vdd la01 vss sky130_fd_pr__res_high_po w=5.73 l=9.5 $ 0.55 V drop at tt
xla01 la01 outn vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla10 vdd la11 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla11 la11 outn vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb00 vdd lb01 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb01 lb01 outp vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb10 vdd lb11 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb11 lb11 outp vss sky130_fd_pr__res_high_po w=5.73 l=9.5

* output short while rstb is low
xshort outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ passes 1.1 to 1.5 V, well below 2 RL
.ends amp_s1
