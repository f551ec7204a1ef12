* amp: residue amplifier of stages 3 to 6, degenerated NMOS pair with poly loads
.subckt amp inp inn outp outn rstb vtail vdd vss

* input pair, each in its own p-well with the body at its source
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=48.9 l=0.2 as=14.181 ad=14.181 ps=98.38 pd=98.38 $ W/L per mA 1.7 times stage 1's, against its input common mode 0.12 V higher
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=48.9 l=0.2 as=14.181 ad=14.181 ps=98.38 pd=98.38

* neutralisation: each gate's overlap to the far output
* Sized past the pair's own Cgd, so the Miller charge is cancelled and the top plate
* carries little MOS capacitance, which would not follow the MIM capacitors' corner.
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8 w=57.8 l=0.15 as=16.762 ad=16.762 ps=116.18 pd=116.18
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8 w=57.8 l=0.15 as=16.762 ad=16.762 ps=116.18 pd=116.18

* tails, mirrored from the constant-gm reference
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=266.4 l=1 as=77.256 ad=77.256 ps=533.38 pd=533.38 $ 0.4 mA, 1.33 times the reference diode; wide for 0.08 V of saturation voltage
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=266.4 l=1 as=77.256 ad=77.256 ps=533.38 pd=533.38

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=15.26 $ stage gain 1.93 at tt with the real sampler and next stage
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=15.26

* loads, two strips in series a side
xla00 vdd la01 vss sky130_fd_pr__res_high_po w=5.73 l=10.85 $ 0.55 V drop at tt
xla01 la01 outn vss sky130_fd_pr__res_high_po w=5.73 l=10.85
xlb00 vdd lb01 vss sky130_fd_pr__res_high_po w=5.73 l=10.85
xlb01 lb01 outp vss sky130_fd_pr__res_high_po w=5.73 l=10.85

* output short while rstb is low
xshort outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ passes 1.1 to 1.5 V, well below 2 RL
.ends amp
