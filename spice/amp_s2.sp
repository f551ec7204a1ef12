* amp_s2: stage-2 residue amplifier, degenerated NMOS pair with poly loads
.subckt amp_s2 inp inn outp outn rstb vtail vdd vss

* input pair, each in its own p-well with the body at its source
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=73.3 l=0.2 as=21.257 ad=21.257 ps=147.18 pd=147.18 $ W/L per mA 1.7 times stage 1's, against its input common mode 0.12 V higher
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=73.3 l=0.2 as=21.257 ad=21.257 ps=147.18 pd=147.18

* neutralisation: each gate's overlap to the far output
* Sized past the pair's own Cgd, so the Miller charge is cancelled and the top plate
* carries little MOS capacitance, which would not follow the MIM capacitors' corner.
xn1 outp inp outp vss sky130_fd_pr__nfet_01v8 w=86.7 l=0.15 as=25.143 ad=25.143 ps=173.98 pd=173.98
xn2 outn inn outn vss sky130_fd_pr__nfet_01v8 w=86.7 l=0.15 as=25.143 ad=25.143 ps=173.98 pd=173.98

* tails, mirrored from the constant-gm reference
xt1 sp vtail vss vss sky130_fd_pr__nfet_01v8 w=399.6 l=1 as=115.884 ad=115.884 ps=799.78 pd=799.78 $ 0.6 mA, twice the reference diode; wide for 0.08 V of saturation voltage
xt2 sn vtail vss vss sky130_fd_pr__nfet_01v8 w=399.6 l=1 as=115.884 ad=115.884 ps=799.78 pd=799.78

* degeneration, two strips in parallel
xrs00 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=10.77 $ stage gain 1.93 at tt with the real sampler and next stage
xrs10 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=10.77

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
xshort outp rstb outn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ passes 1.1 to 1.5 V at a quarter of 2 RL, so a DAC move before the release leaves no trace
.ends amp_s2
