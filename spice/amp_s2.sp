* amp_s2: stage-2 residue amplifier, degenerated NMOS pair with poly loads
.subckt amp_s2 inp inn outp outn rstb vtail vdd vss

* input pair, each in its own p-well with the body at its source
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=43.3 l=0.2 as=12.557 ad=12.557 ps=87.18 pd=87.18 $ gm/Id near 14 at 0.6 mA, L=0.2 keeps ro well above RL
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=43.3 l=0.2 as=12.557 ad=12.557 ps=87.18 pd=87.18

* overlap capacitance from each gate to the far output, against the pair's Miller charge
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=21.65 l=0.15 as=6.278 ad=6.278 ps=43.88 pd=43.88 $ overlap equal to the pair's Cgd
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=21.65 l=0.15 as=6.278 ad=6.278 ps=43.88 pd=43.88

* tails, mirrored from the constant-gm reference
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 as=41.76 ad=41.76 ps=288.58 pd=288.58 $ 0.6 mA, 12 times the reference diode
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 as=41.76 ad=41.76 ps=288.58 pd=288.58

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=10.03 $ stage gain 1.92 at tt with the real sampler and next stage
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=10.03

* loads, two strings of three strips a side
xla00 vdd la01 vss sky130_fd_pr__res_high_po w=5.73 l=9.5 $ 0.55 V drop at tt
xla01 la01 la02 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla02 la02 outn vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla10 vdd la11 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla11 la11 la12 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xla12 la12 outn vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb00 vdd lb01 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb01 lb01 lb02 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb02 lb02 outp vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb10 vdd lb11 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb11 lb11 lb12 vss sky130_fd_pr__res_high_po w=5.73 l=9.5
xlb12 lb12 outp vss sky130_fd_pr__res_high_po w=5.73 l=9.5

* output short while rstb is low
xshort outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ passes 1.1 to 1.5 V, well below 2 RL
.ends amp_s2
