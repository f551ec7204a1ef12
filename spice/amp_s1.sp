* amp_s1: stage-1 residue amplifier, degenerated NMOS pair with poly loads
.subckt amp_s1 inp inn outp outn rstb vtail vdd vss

* input pair, each in its own p-well with the body at its source
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=65 l=0.2 as=18.85 ad=18.85 ps=130.58 pd=130.58 $ gm/Id near 14 at 0.9 mA, L=0.2 keeps ro well above RL
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=65 l=0.2 as=18.85 ad=18.85 ps=130.58 pd=130.58

* overlap capacitance from each gate to the far output, against the pair's Miller charge
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=32.5 l=0.15 as=9.425 ad=9.425 ps=65.58 pd=65.58 $ overlap equal to the pair's Cgd
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=32.5 l=0.15 as=9.425 ad=9.425 ps=65.58 pd=65.58

* tails, mirrored from the constant-gm reference
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=216 l=1 as=62.64 ad=62.64 ps=432.58 pd=432.58 $ 0.9 mA, 18 times the reference diode
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=216 l=1 as=62.64 ad=62.64 ps=432.58 pd=432.58

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=6.47 $ stage gain 1.93 at tt with the real sampler and next stage
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=6.47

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
