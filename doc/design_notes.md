# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that gave them.

## Samplers

**Stage-2 input read during the top-plate kick.** Opening the top-plate switch kicks the top
plates up by about 90 mV in common mode, and the charge shows across the 600 ohm source that
stands in for amp_s1 in the sampler bench. Reading the input at the sampling instant gave a
false 1.4 mV nonlinearity. The bench now reads held inputs 100 ps before the edge, and reads
stage 1's source voltage rather than its pin.

**First stage-2 sample after steering off by +0.4% at ss_cold.** After a steered sample the
bottom plates sit near 0.42 V, so the next normal sample starts with a 0.8 V common-mode step,
and the switches to vtop recovered the top plates with a time constant of about 0.9 ns. The
switches to vtop were widened (stage 1 from 24 to 36 um, stage 2 from 16 to 24 um). The first
sample after steering still reads 0.79 mV off at ss_cold (sampler bench, s2_error_mv). In the
converter that sample is point a1 passing through stage 2.

**Steered samples read high.** Against normal samples, steered ones read high by 0.22%,
0.29% and 0.55% in stage 1 and 0.48%, 1.05% and 0.89% in stage 2 (sampler bench at tt,
ss_cold, ff_hot). The top-plate switches kick both bottom plates up by about 0.1 V as they
open, and the two NMOS steering switches of a point differ in resistance with their level
(0.55 V against 0.3 V: 1.46 times at tt, 1.80 at ss_cold, 1.29 at ff_hot). The two bottom
plates then recover at different rates while the top plates are still being sealed. Scratch
runs at tt showed it: ideal equal resistors in place of the switches removed the
level-dependent part (stage 1 -0.14 to -0.10%, stage 2 +0.18 to +0.22%), ideal resistors
graded like the switches brought it back (+0.20 to +0.24% and +0.46 to +0.49%), and moving
the ideal levels up to a 0.93 V common mode changed nothing. Each side now reaches its three
steering switches through one res_high_po that carries two thirds of the path (205 ohm in
stage 1, 280 ohm in stage 2), and the lvt switches are graded in width with their level (9,
10.5 and 11.7 um for vcal0, vcal1 and vcal2 in stage 1; 7, 8.1 and 9.1 um in stage 2). No MOS
was added. The worst point now reads -0.12%, -0.10% and -0.22% in stage 1 and +0.22%, +0.21%
and +0.27% in stage 2 (sampler bench at tt, ss_cold, ff_hot), short of the 0.1% aimed for,
and the residue bench's fit error fell from 0.67 to 0.44 LSB at ss_cold.

What is left comes from the top plates' common mode in the hold phase, which differs between
steered and pixel samples (about +70 mV in stage 1 and -80 mV in stage 2 at tt) and acts on
the top-plate switches' voltage-dependent capacitance (-1.35 to -2.4% per volt). Coupling
capacitors on the clock edges of one kind of sample (26 fF from the steering gates to the
stage-1 bottom plates, 30 fF from ck to the stage-2 bottom plates) brought the sampler bench
within 0.08% at every corner, but the residue bench then missed its row at ss_cold (1.28 LSB,
point a 1.5% low), because the amplifier's gain also moves with its input common mode (amp_s1
+0.5% and amp_s2 -3.1% per 100 mV at ss_cold), which the sampler bench's capacitor stand-in
for the amplifier does not have. The trims were left out. Bottom-plate capacitors driven by
the early phase, sharper phase edges, a delayed top-plate switch, no differential top switch,
regular-threshold top switches (failed at ss_cold), a capacitor between the bottom plates and
resized shorts were tried and dropped. The generator's res_high_po at l = 0.5 leaves a sliver
that Magic flags, so the stage-1 resistor is l = 0.55.

**Sampling instant ahead of the clock midpoint.** The top-plate PMOS opens while its gate is
still low, about 100 ps before ph1e crosses mid-supply, and the bottom plate lags the pin by
35 to 43 ps. A code therefore stands for the input 111 to 195 ps before the ph1e midpoint
(sampler bench, s1_sine_delay_ps at ff_hot and ss_cold). The converter bench fits this one
constant delay for each run and prints it as aperture_delay_ps (230, 297 and 176 ps at tt,
ss_cold and ff_hot in the CI run of 2026-12-20). Judged at the ph1e midpoint itself, the same
runs read 11, 14 and 9 LSB, and with one fixed 200 ps for every corner 2, 5 and 2 LSB: the
delay moves by about 120 ps over corners, which a system that needs an absolute sampling
instant must allow for.

**ngspice scripting.** `vecmin(a, b)` is not element-wise, and a `meas` on its result ended
ngspice with a segmentation fault; the bench uses (a + b)/2 - |a - b|/2. Two devices named
`xtopp` in one cell were renamed.

## Sub-DAC

**DAC half moved two thirds of the way at ss_cold.** The rising half of each decision was
driven by an inverter whose gate was the other half's bottom plate, swinging only between
VREFN and VREFP. Its PMOS then had 1.0 V of gate drive against a threshold near 0.9 V with
body effect, and at ss_cold the residue of every d = +-1 level was off by about 0.17 V (residue
bench, fit error 23.6 LSB at ss_cold, 0.58 LSB at tt). Each comparator output now also drives
a full-swing inverter whose output gates the rising half, so every DAC device sees at least
1.3 V of drive.

**Complement inverters taken from the latch nodes (tried, not kept).** The rising half of a
decision could take its gate straight from the comparator's falling latch node, which would
save the two complement inverters of each capdac (24 MOS in the converter). The latch node
then carries the rising-half driver beside the digit inverter, so the comparator's other node
needs an equal load. A dummy inverter of the same gate area with its output open gave an
input offset of -18 mV at 0.9 V and -39 mV at 1.25 V common mode (comparator_offset bench at
tt, no mismatch), because its unloaded output swings early and its Miller charge loads the
node. Dummy gates tied as MOS capacitors gave -8 and -18 mV, and the offset moved by about
10 mV for each um of dummy width, because the real load's PMOS only turns on below VREFP
less its threshold. A load that matches over the whole swing is a copy of the real one, which
saves nothing. The comparator keeps its two output inverters, whose offset is 0.004 mV
without mismatch.

## Clock generator

**Settling window too short at ss_cold.** The first delayed phases were ph2 delayed by an RC
on both edges. At ss_cold the delay grew to 2.25 ns and the window from release to the next
stage's sampling instant shrank to 0.9 ns. The delay line now starts at the other early
phase's complement, the latch edge of the stage's comparators, so an amplifier is released
1.03 to 1.64 ns after its comparators latch and the window is 2.33 ns at ss_cold (clockgen
bench).

**Comparators latching before the top plates open.** Comparators clocked from ph1e_b latch one
inverter before the top plates open, so kickback lands on the bottom plates at the sampling
instant. Comparator clocks now follow the fall of the early phase through one gate (62 to
104 ps later, clockgen bench latch_after_early_ns).

## Comparator and threshold chains

**Chain common mode off by up to 200 mV.** The first chain fed a PMOS source and an NMOS sink
into one tapped midpoint of 200 kohm. The two mirror currents differ by 10 to 17% over corners,
and the difference shifted the common mode by tens to hundreds of mV; the comparator's
threshold moves 0.3 to 0.55 mV per mV of common-mode difference between its pairs. Each
threshold node now has its own two 385 kohm taps, so the difference current returns through
the taps alone, and the mirrors run 0.3 uA at l = 12.

**Floating summing nodes.** With only the latch nodes reset, the summing nodes kept charge
coupled from the inputs through Cgd and moved the threshold by +3 to +15 mV, more at high
common mode. Two more reset devices clear them, so the comparator has 13 MOS and 17 with its
output inverters.

**Kickback on the threshold nodes.** Charge drawn from the gates when the tail turns on
recovers through the switch on the input side but not through the 385 kohm taps, which gave
threshold errors of -20 to +14 mV. The pairs were cut to 0.6 um2 (lvt, w = 2, l = 0.3) and
each threshold node carries 0.5 pF of MIM.

**Offset at high common mode.** The pairs integrate less there, so latch offset leaks through;
the latch devices were enlarged to w = 3 and 2 at l = 0.3. The offset sigma is 14.4 mV at
0.9 V and 17.4 mV at 1.25 V (comparator_offset bench, tt, 30 samples), against 10 mV designed.

**Slow aperture.** A current-limiting tail gave 135 ps from the clock edge to the effective
sampling instant. A w = 4, l = 0.15 tail gives 65 to 79 ps at 0.9 V; a w = 8 tail reached 51 ps
but raised the kick error to +8 to +10 mV at 1.25 V.

**ngspice scripting.** In `let`, `>` and `<` are read as redirections, so the benches use `gt`
and `lt`. A vector made in one plot vanishes after the next analysis, so loop vectors live in
`const`. signoff's start-up file sets `ngbehavior=hsa`, which changes the mismatch draw, so
offset figures come from signoff runs only.

**Planted threshold fault hidden by the layout.** The planted slip of the threshold pair wired
with the wrong sign patched the comparator's netlist. Once the comparator is drawn, its benches
simulate the extracted layout and the patch no longer reaches the circuit. The slip now sits in
stage 1's wiring, which stays schematic: the upper comparator takes thlo and thhi the wrong way
round, so its threshold is -Vref/8. The residue bench reads 4.94 LSB against its two-segment
fit at ss_cold with it (0.67 LSB without), so the row residue_fit catches it.

## Decisions near a threshold

**Residue off its fit just past a stage-1 threshold at ss_cold.** The residue bench's
15.6 mV grid never lands within a few millivolts of a threshold. The window bench, which
steps stage 1 in 0.25 mV steps through both thresholds after its calibration points, read
13.48 LSB at 127.51 mV, 0.13 mV past the upper threshold, and more than 0.75 LSB for every
level up to 5.4 mV past the upper threshold and 7.1 mV past the lower one (extracted stage 1
at ss_cold, 20 fF on each digit line, `signoff sim` on the benches of commit 8992132). The digit crossed mid-supply
2.35 ns after ph1e fell, after the amplifier's release. Three causes were found, all at
ss_cold.

- The latch was starved at its metastable point. At ss, 1.7 V, -20 C the pfet_01v8
  threshold is 0.96 V and the nfet_01v8 one 0.63 V (dc scratch runs), so with both latch
  nodes near half the supply the latch pmos is off and the nmos barely on. In a scratch
  comparator bench (schematic, stage-1 DAC as load, 25 fF on the digit output) an input
  within 10 uV of the switch point left both outputs part-way up for the rest of the cycle
  and the DAC half moved. The latch pmos are now pfet_01v8_lvt (0.49 V), and the same
  bench decides 0.14 ns later for each decade closer to the switch point, down to 1 nV.
- The bottom-plate short came while decisions near a threshold were still regenerating,
  0.37 ns after the latch in the residue bench (later in the whole converter, where the
  phase lines are heavier). From then on the threshold pair pushes against an upper
  decision with Vref/4. A probe 1 uV past the threshold held the latch nodes 7 mV apart at
  0.86 V for 0.8 ns. The comparator now has an nfet (eq) across its summing nodes, driven
  with the short, so the latch finishes on what it has integrated. Tried by editing the
  extracted netlist, it took the error 10 uV past the threshold from 1.16 to 0.53 LSB.
- The 16 um output short had 0.19 V of overdrive at ss_cold, about 1 kohm against the
  1.2 kohm of 2 RL. By hand estimate the output in reset followed the input at about half
  the gain with a time constant near 0.4 ns, so a DAC move up to a nanosecond before the
  release was still partly missing at the release, and 6 to 8% of that survived to the
  sample. With an ideal
  20 ohm short in parallel the error stayed flat for every decision up to 1.33 ns after
  ph1e. The stage-1 short is 48 um and the stage-2 one 32 um. An lvt short of the same
  width turned off later in the ph2d edge and moved the release 76 ps, so the shorts stay
  standard, and the delayed phases' inverters were widened (with the first inverter of each
  chain at its old width the release came 0.35 ns late, amplifier bench on the schematic). The release now comes 1.72 ns after the
  latch at ss_cold (amplifier bench), within 20 ps of its old time.

The strong short removes the head start that the old one gave the output at the release
(about 45% of its final value by estimate), so the settled stage-1 gain fell 1.4% at ss_cold,
0.6% at tt and 0.15% at ff_hot (amplifier bench, extracted amp_s1). The degeneration went from
7.3 to 7.25 um. In amp_s1 the short is six fingers of 8 um where the old two were, with the
output rails run on over it.

With the three changes the window bench reads 0.26 LSB (row residue_window, stage_s1
configuration, sign-off run of 2026-12-21). An in-situ
bisection of the same circuit (extracted stage 1, 20 fF digit lines, ss_cold, nanovolt
steps found by bisection) gives the residue error against the distance past the upper
threshold:

| Distance | 1 mV | 100 uV | 10 uV | 1 uV | 100 nV | 10 nV | 1 nV |
|---|---|---|---|---|---|---|---|
| Error (LSB) | -0.11 | +0.10 | +0.54 | +1.33 | +2.38 | +3.65 | +5.22 |
| Digit at mid-supply after ph1e (ns) | 0.99 | 1.17 | 1.34 | 1.51 | 1.69 | 1.86 | 2.04 |

The lower threshold reads -0.37, -1.60 and -5.48 LSB at 100 uV, 1 uV and 1 nV. Inputs on
the near side of a threshold stay within 0.17 LSB. No latch bounds its decision time for
every input, so a window remains: about 5 uV on each side of each threshold for 0.75 LSB,
and 30 to 100 nV for 3 LSB. With an input spread evenly over the full scale, about 2 in
100,000 conversions fall in the first and 1 to 4 in 10 million in the second. On the
schematic the same bisection stays under 0.53 LSB down to 1 nV, with 0.125 ns a decade
against 0.174 ns on the extracted comparator, whose latch and summing nodes carry 4.3 and
4.5 fF of wiring. An lvt pmos on the DAC's rising half and a release 0.2 ns later were
each tried on the schematic; each bought about half to one decade and neither was kept.
The window is listed (decision_window).

The converter at ss_cold with the three fixed-seed mismatch samples of its row read 3, 2, 4
and 3 LSB (nominal, samples 1 to 3) before the repair, and 2 LSB in each after it (converter
bench with the 61/128 sine and 20 fF digit lines). The worst code before, +346.8 mV in
sample 2, lies far from a stage-1 threshold and was not traced.

## Amplifiers and bias

**A model bin failed at ss.** A pfet of w = 0.42, l = 20 stopped ngspice with "Pclm not
positive" at ss; the start-up pull-up is l = 8.

**Mirror off and tails in triode at ff_hot.** The first bias had a 10/2 PMOS mirror whose gate
fell to 0.28 V, and w = 90 tails entered triode at ff_hot. The mirror is 20/1 and the tails are
216, 144 and 96 um at l = 1, 0.28 V across them against 0.13 V of saturation voltage at ss_cold.

**Gain drifting with the pair's output resistance.** At l = 0.15 the pair's gm/gds was about 8
at ff_hot and A moved by -8 to -11%. Pair and reference are at l = 0.2.

**Stage gain spread from Cs/Ct.** The amplifier's gain holds within 1.5%, but the MIM
capacitance moves +-11.5% with its corner while the MOS capacitance on the top plate does not,
so Cs/Ct and the stage gain spread by +2.9% and -4.3% (amplifier bench, ss_cold and ff_hot).
A narrower pair (130 to 65 um) and two cross-coupled devices that cancel part of the Miller
capacitance narrowed it from a wider spread.

**Gain low with the real samplers.** With the real top-plate switches on the top plates,
Cs/Ct fell and the stage gains read 1.864, 1.871 and 1.990 at tt (amplifier bench with the
real stage levels as input network and load). The earlier bench had read the static output
10 ns after release through NMOS stand-in switches, which hid both the Cs/Ct loss and a
settling loss of 0.6% at tt and 1.9% at ss_cold. The degeneration resistors were retuned
(l = 6.47, 10.03, 14.1), and the windowed gains are 1.925 to 1.929 at tt. One step lengthened
the stage-3 resistor when its gain needed to rise, and it fell to 1.892 before the step was
reversed.

**Stage gain spread over corners.** The windowed gains spanned 1.822 to 1.965 from ff_hot to
ss_cold (amplifier bench), about 7%, against the window of about 1.88 to 1.98 that the model's
SNDR needs with stages 3 to 6 weighted at their nominal gain. AC runs at the stage-1 top
plate showed three causes. The MIM capacitance moves +18% at ss_cold and -16% at ff_hot with
its width shrink, not +-11.5%, while 117 fF of the 774 fF on the top plate at tt was MOS and
wiring (36 fF from the top-plate switches, 76 fF from the amplifier), so Cs/Ct moved +-2.5%.
The amplifier's own gain moved the same way (+1.1% and -2.5%), because the reference's gm R
rises as its inversion weakens (high R, cold) and because the reference at l = 0.2 let the
gain follow the supply by about 1.5% per 0.1 V. And stages 2 to 6 sit 0.11 to 0.16 V higher
in common mode than stage 1, so their gains follow the corners differently.

The pairs, neutralisers and reference moved to nfet_01v8. The neutralisers are sized past
the pair's Cgd (1.75 times the stage-1 pair's width), so little MOS capacitance stays on the
top plate. The reference runs at l = 0.5 (half the supply sensitivity) and at about three
times the stage-1 pair's current per square, so the pairs' gm R rises a little as the poly
resistance falls. The kit's corners move res and cap together, so this lean offsets part of
the Cs/Ct spread; a res corner opposite to the cap corner would add the two instead. Tails
grew to 399.6, 266.4 and 177.6 um for 0.1 V of saturation voltage under the higher-threshold
pairs, and the degeneration strips to 7.17, 10.63 and 15.06 um. The schematic gains now span
1.890 to 1.962 over the three stages, the three corners and the five crossings (amplifier
bench). More neutralisation alone left -2.9% and +2.3% at the passive crossings, because its
cancellation changes by about 10% between ss and ff; a longer pair (0.3 um) widened the spread
to 6.4 to 8.8%; a reference at l = 1 tracked temperature worse.

**Amplifier offset above 8 mV.** Three sigma of 30 mismatch samples read 10.2 mV with the first
pair and 9.6 mV with the second. On the bench moved onto the real sampler_s1 and stage_s2, the
old design read 8.96 mV and an nfet_01v8 pair of 65/0.2 read 9.09 mV: the standard-threshold
device's mismatch at l = 0.2 is only about 20% better than the lvt's. The pair is now 80/0.25
(20 um2), and the row reads 7.35 mV (sigma 2.38 mV, amplifier_offset bench at tt). Loads,
tails and top-plate switches add about 0.7, 0.44 and 0.4 mV sigma at the stage input. Mismatch
also spreads the stage gain with sigma 0.038, mostly through the small reference devices. That
pair was later replaced with 100/0.25 at a higher current (see Residue fit missed on the
extracted stage 1).

**Settling slower with the larger pair.** tau at ss_cold is 0.76 ns in stage 1 and 0.87 ns in
stage 3 (amplifier bench), against 0.40 ns in the Incaline architecture (section Stage). The
loss is a gain error, calibrated in stages 1 and 2 and inside the stage-gain window for the
others. That holds only while the DAC has moved before the release and the output short
leaves no trace of the state before it (see Decisions near a threshold).

**Extracted amplifier.** The drawn amp_s1 reads 1.918, 1.851 and 1.934 at tt, ss_cold and
ff_hot (amplifier bench, extracted amp_s1 with the other cells schematic), 1.1 to 1.3% lower
in static gain from its input wiring and about 0.5% lower in amplifier gain, and tau grows 9
to 11%. Magic counts the neutraliser's diffusion about twice, because its source and drain are
one net (96 um2 extracted against about 55 um2 drawn); correcting that by hand cut tau1 by
4.5%. The inputs carry 25 and 21 fF of wiring, which gives 0.2 mV of offset.

**Residue fit missed on the extracted stage 1.** With every stage-1 leaf drawn, the CI run of
2026-12-20 read a residue fit of 1.675 LSB at ss_cold against 0.75. Two causes were found.
The tail gate line ran at 50 uA and carries the gates of all twelve tails, tens of picofarads;
the first clock edges kick it, and the calibration points a, b and c, taken in the first
cycles, read low. Two scratch residue runs on the schematic at ss_cold
with the same tails give the size: with the line at 50 uA point a read 0.4822 V and the fit
2.107 LSB, with it at 300 uA point a read 0.4950 V and the fit 0.351 LSB. The line now runs at
300 uA (xm5 120 um, diode 199.8 um), and the tails are 3.45, 2 and 1.33 times the diode. The
second cause is the pair's compression at the ends of the range (cubic term -3.6% at ss_cold on
the schematic): the stage-1 tails now run 15% above the current of a 0.55 V load drop, 1.03 mA
at tt with a 0.63 V drop, so the output swing is a smaller part of the pair's current.

A first pair of 100/0.2 at that current read 0.365 LSB (extracted stage 1 at ss_cold) but 9.80 mV
of offset at three sigma (amplifier_offset bench at tt, 30 samples). The pair is 100/0.25
(25 um2): 6.20 mV at three sigma (sigma 2.05 mV) and a stage-gain sigma of 0.030 under mismatch.
The comparator's new devices and the wider output short renumber the mismatch draws, and the
same row now reads 7.95 mV (mean 0.81 mV, sigma 2.38 mV, stage-gain sigma 0.031, sign-off run
of 2026-12-21), 0.05 mV inside its limit. Without mismatch the amplifier bench reads 0.19 mV of
offset at tt with the old short and 0.20 mV with the new one, so the short brings no offset of
its own.
The degeneration strips were set against the extracted amplifier: at 7.85 um the stage-1 gains
read 1.838, 1.863 and 1.867 at ss_cold, tt and ff_hot (amplifier bench, extracted amp_s1), below
the window; at 7.3 um with the final pair they read 1.925, 1.953 and 1.929, with a cubic term of
-3.2% at ss_cold. With the stronger output short the strips are 7.25 um, and the stage-1 gains
read 1.905, 1.949 and 1.933 at ss_cold, tt and ff_hot. Over the three stages, the sign-off
corners and the five crossings the gains span 1.891 to 1.974 (amplifier bench and make crossings,
2026-12-21, doc/crossings.md). The extracted stage 1 reads a residue fit of 0.345 LSB at
ss_cold (stage gain 1.915; residue bench of the stage_s1 configuration, sign-off run of
2026-12-21).

**Bench switches distorting the result.** lvt NMOS top-plate switches with the body at vss had
negative overdrive at VTOP at ss_cold, about 5 kohm, and left a 1 to 2 ns settling tail. The
amplifier bench's own switches now have their body at VTOP.

**Start-up bench passed with the start-up removed.** The beta multiplier's zero-current state
is unstable in simulation at tt: leakage seeds it and the loop gain of 4 grows it, so the 10 us
ramp started the reference with or without its start-up circuit. The bench now also starts a
copy from its zero-current state (PMOS gates at the supply, NMOS gates at ground, through .ic
on a steady supply) and reports the case farther from the settled value. With the start-up
pull-up's gate tied to vdd, the held copy stays off at ff_hot (ratio 6e-7) and the ramped copy
reaches only 0.27 of its current at ss_cold, while tt still starts by itself in 106 ns
(startup bench, one scratch run a corner). The intact bias reads 1.00 in both cases at tt,
ss_cold and ff_hot. The fault is kept as tests/faults/bias_no_startup.patch.

## Logic

**Unknown outputs in the first reset test.** The first run counted five unknown samples. One
was the bench's: it held RST_N low from time zero, so no reset edge ever reached the
asynchronous flops before the first clock. The other four were DOUT carrying unknown
comparator inputs through the pipeline for four cycles after reset, while VALID was low.
The bench now asserts reset with an edge at 1 ns and drives known inputs from the moment reset
is released, as the core's comparators do once the clock runs. DOUT is not masked while VALID
is low.

**Stages 3 to 6 weighted at their nominal gain.** The back end first added the digits of
stages 3 to 6 and the flash with radix-2 weights. Those stages are not calibrated, so their
whole gain error (gains of 1.82 to 1.97 over corners) stayed in every code. Each later digit
is now weighted by 1/1.93 (128, 66, 34, 18 and 9 eighths of an LSB, the flash centred at 14),
and the reset values of both corrections are the nominal gain's (b' of 124 and 247 eighths).

**Mean code error of about -0.5 LSB at tt.** The converter's codes sit about half an LSB low
(mean -0.48 LSB, rms 0.72 LSB over the 50 judged words of a converter run at tt). Recomputing
the codes from the traced digits with other stage-1 offsets shows the cause: the calibration's
offset (b + c)/2 of stage 1 came out at 5 eighths, while 1 eighth gives a mean of +0.02 LSB.
Points b and c are single conversions, each quantised by the back end to within half a flash
step (about 4.5 eighths), so the offset carries up to that error into every code. It is part
of the single-shot point error in the SNDR budget and is left to the model.

## Transistor count

The converter has 590 MOS (converter bench, mos_count) against the specification's "near 300":
comparators 270 (15 of 18), samplers 112 (stage 1 46, stage 2 30, stages 3 to 6 9 each), sub-DAC
drivers 72 (12 a stage), amplifiers 42 (7 a stage), clock generator 40, line buffers 28, bias 12
and threshold chains 14 (7 in each of stage and flash chains). The count below is an estimate from
the netlists, not a drawn or simulated design.

The floor of this architecture, with each function at its smallest known form, is about 460:
a StrongARM with two input pairs for its differential threshold needs 11 MOS (four inputs, tail,
four latch devices, two resets) and one more for the summing-node equaliser where a bottom-plate
short follows the latch, so the 12 stage comparators and the 3 flash ones are 177; the samplers stay at 112, since the
stage-1 bootstrap and the gated steering of stages 1 and 2 carry the calibration; the DACs
lose their complement inverters only where the redundancy covers the offset that the cut
brings (stages 3 to 6, 16 MOS, see Sub-DAC above), 56; and amplifiers 42, clock generator 40,
line buffers 28, bias 12 and chains 14 stay. That sums to 481. A lighter comparator for stages
3 to 6 and the flash, whose thresholds may be off by tens of millivolts within the
redundancy (one pair with the threshold as a capacitive offset), takes about 22 more off, to
about 460.

A count near 300 would need functions that this architecture keeps separately to be shared
or removed: for example one comparator pair a stage with its threshold switched, the DAC
driven straight from the latch nodes in every stage with the offset that brings, or
unbootstrapped samplers in stage 2, each of which costs a row or the calibration's accuracy.
None was taken; mos_count stays listed with its figure.

## Layout

Each drawn leaf is a Magic script under layout/ that places the kit's generated devices and
wires them by hand. Figures below are from the comparator bench on the extracted comparator
and capdac_s1 unless another bench is named.

**Comparator decisions wrong at tt after the first drawing.** The first comparator, with one
spine a net and gate contacts on both sides, decided the wrong way at tt (decision_ns 99).
Its latch nodes carried 14.0 and 13.5 fF of wiring, and each summing node 0.49 fF to the
threshold node on its own side. Without the summing-to-threshold coupling a private run of
the same extracted netlist decided correctly (0.818 ns). Gate contacts went to one side, the
latch inverters became columns, and the threshold tracks run between the input tracks.

**Mirror imbalance of a few hundredths of a femtofarad.** The remaining wrong decisions came
from imbalances of 0.04 to 0.1 fF between the two latch nodes' couplings (to the summing
nodes, clk and vss). Nets now swap sides through paired crossovers at the centre, so the two
halves are exact mirrors (largest imbalance 0.013 fF). Two spines a net were tried and
dropped: the latch-to-latch coupling rose to 7.95 fF and ss_cold reached 1.58 ns. A tail
coupling of 0.5 fF onto the threshold nodes made ff_hot decide wrongly at 0.8 V, and moving
the threshold spines outward raised their coupling to clk (ss_cold 1.546 ns); vss shield
spines on metal4 now sit between the threshold and clock spines. That drawing decided
in 0.819, 1.396 and 0.584 ns at tt, ss_cold and ff_hot (0.449, 0.772 and 0.359 ns on the
schematic); 12.35 fF of wiring on each latch node makes the difference.

**Little margin at 5 mV and 1.35 V (open).** At 1.25 and 1.35 V common mode the schematic
comparator itself decides wrongly at 5 mV overdrive once one latch node carries 0.03 fF more
coupling to the opposite summing node than its mirror (0.02 fF still passes; runs at tt with an
added capacitor, on the comparator with the lvt latch and the equaliser). The layout meets the row, but a redraw near the latch or another extractor
can flip it. Less latch offset leaking through the input pairs at high common mode would give
real margin.

**Slow drawn comparator.** The first drawing decided in 0.819, 1.396 and 0.584 ns at tt,
ss_cold and ff_hot, against 0.449, 0.772 and 0.359 ns on the schematic, because every one of
its 30 units had its own guard ring and the nets ran long spines (12.35 fF on each latch
node, about 9.5 fF on each summing node). In stage 1 that matters beyond the row: the
comparators sense the Cs bottom plates, which are shorted 0.6 to 0.8 ns after the latch edge,
so a comparator that has not resolved by then decides on zero input and the stage's
thresholds move outward (+-164.1 mV against +-132.8 mV on the schematic, residue bench at
ss_cold). The comparator was redrawn compactly (170.9 um2 against 678.6 um2): input devices in
two shared-diffusion rows with one finger of each device in each row, the latch in two facing
rows with its inverters and resets beside it, summing nodes on metal3 through the gap between
the latch NMOS and PMOS, latch nets crossing at the centre as mirror-image steps. The latch
nodes carried 4.29 fF, the summing nodes 4.25 fF, and the worst mirror imbalance was
0.015 fF (sump and sumn to tail). It decided in 0.623, 1.086 and 0.442 ns (comparator bench on
the extracted comparator, capdac_s1 and thresholds), and the stage thresholds sat at
+-148.4 mV (residue bench at ss_cold).

A drawing whose every coupling pair was within 0.0144 fF still failed: its totals were
unbalanced (sump 0.014 fF lighter than sumn, latchp 0.012 fF heavier than latchn), the
+140.6 mV level decided at 1.68 ns, and the residue fit read 4.31 LSB. Runs of the extracted
netlist with single pairs averaged showed that 0.01 fF on a summing-node pair moves the two
comparators' balance by 0.03 to 0.08 ns at 1.25 V. Swapping the heights of the two summing
links and padding latchn's crossing step balanced the totals to 0.0001 fF and 0.001 fF. An li
or metal2 bridge for the latch crossing, metal2 summing wires beside the threshold crossing
(0.135 fF), a metal3 and metal4 stacked crossing (0.127 fF on vss) and a vdd shield in the latch
channel (0.023 fF) were each tried and dropped. Of the remaining delay at ss_cold, 0.059 ns
comes from the 1.46 fF between the latch nodes and 0.055 ns from the fingers that the
common-centroid split makes narrower than the schematic's devices. The offset sigma of that
drawing was 17.9 mV at 0.9 V and 22.3 mV at 1.25 V (comparator_offset bench at tt,
30 samples); the first drawing gave 18.7 mV and one wrong decision at 1.25 V.

**Comparator redrawn for the lvt latch and the equaliser.** The lvt latch pmos are 0.05 um
longer and their generated well is wider, so in place they came 0.245 um from the output
inverters' diffusion and their well 0.315 um from the latch nmos. They moved 0.025 um outward,
so their drain strips and the latch crossing stay where they were, and the output inverters
moved 0.05 um outward. The equaliser sits at the centre between the two summing links, turned
a quarter so that its gate runs midway between them, because the links cross point-symmetrically
and an upright device put 0.227 fF of eq onto sump against 0.187 fF onto sumn. Its position and
that of the eq wire were set against the extraction, and eq now couples 0.1075 and 0.1070 fF to
the two summing nodes. The latch nodes carry 4.34 fF, the summing nodes 4.50 fF (the device
itself adds most of the 0.25 fF), and the worst mirror imbalance of the latch and summing nodes
is 0.012 fF (sump and sumn to tail). The cell keeps its 170.9 um2. It decides in 0.683, 0.890
and 0.579 ns at tt, ss_cold and ff_hot with 20 fF on each digit line (comparator bench), and
its offset sigma is 15.0 mV at 0.9 V and 17.3 mV at 1.25 V (comparator_offset bench at tt,
30 samples), both in the sign-off run of 2026-12-21.

**Stage-1 capacitor array.** The first array (Cs and the four halves interleaved in a 7 by 9
core inside a ring of 36 dummies) ran topp and topn tracks side by side between rows, 36 fF
apart, which cost about a tenth of Cs/Ct (stage gain 1.875 against 1.995 at ss_cold, residue
bench with the extracted array and the other cells schematic). With the tracks of one plate
sharing each gap, the coupling fell to 13 fF, but the halves' couplings to the top plates were
neither equal nor an eighth of Cs's: the upper decision stepped 0.2% and the lower one 0.6%
too far, and the calibration, whose points all have d = 0, never sees the DAC. Every d = -1
level read +0.38 to +0.45 LSB and every d = +1 level -0.02 to -0.11 LSB off the fit at ss_cold.

The array is now built from identical tiles. Each unit's metal3 plate is widened to a 0.4 um
slit from its neighbour, a metal4 ring of its own bottom plate surrounds the top plate and
covers the slit, and the top plate rises through via4 to one metal5 track per row, so a top
plate sees only its own bottom plate and its own row's track. Each row holds one side only
(p rows +1, +2 and -3, n rows -1, -2 and +3, ten units and a centre dummy each, dummy rows at
0 and +-4, dummy columns at +-6), each half has exactly one unit in each row of its side and
Cs has eight, so a row adds to a half exactly an eighth of what it adds to Cs. The array and
its buses are drawn twice, the second copy turned half a turn, and every p net's parasitics
equal its n twin's to 0.001 fF. Each half's effective capacitance is within 0.01% of an
eighth of Cs (unit of 21.91 fF from an ngspice ac run), topp-topn is 3.1 fF, the d = +-1
levels sit within 0.03 LSB of the d = 0 trend, and the stage gain is 1.921 against 1.950 on
the schematic (residue bench at ss_cold, extracted array, the other cells schematic). The
remaining loss is 18.4 fF from each top plate to vss. Magic flagged via4 over the generator's
top-plate contacts (MiM cap contact width) where KLayout did not; the generator now runs with
a larger contact cover and via4 lands off the contacts. A Tcl error once stopped Magic before
its gds write while it still exited 0, so the old GDS was judged; the layout rule now removes
the old file first.

**Sampler.** The drawn sampler_s1 (2194.5 um2) puts 16 fF of wiring on each top plate, 6.4 fF
of it to the other top plate inside the interleaved differential switch, and 11 fF on each
bootstrapped gate. Extracted, it reads a ratio of 0.6463 against 0.6553 on the schematic at
tt, 1.48 V of gate drive against 1.59 V, and 41 ps of bottom-plate lag against 35 ps (sampler
bench). Two LVS shorts were met while drawing it: a gate via under a strip stub that ran past
it, and sources tied to their well rings with no metal to the supply.

## Switch overdrive at ss, 1.7 V, -20 C

Each switch was checked against the rule of 0.15 V of overdrive with its body effect (Incaline architecture, section Switches),
from one short operating-point run at ss_cold per block (sampler, amplifier and comparator
benches' scratch runs) or by hand where noted.

| Switch | Level passed | Overdrive |
|---|---|---|
| stage-1 bootstrapped input | 0.65 to 1.15 V | 0.59 V, least at 1.15 V |
| top plate, pfet_01v8_lvt | 1.0 V | 0.32 V |
| stage-1 short, nfet_01v8_lvt side | 0.3 to 0.55 V | 0.41 V or more |
| stage-1 short, pfet_01v8_lvt side | 0.9 to 1.6 V | 0.20 to 1.03 V |
| stage-1 short, both sides | 0.75 to 0.85 V | 0.14 V, under the rule; the short settles at 0.9 V, where it has 0.20 V |
| steering, nfet_01v8 (before the lvt switches and the series resistor) | 0.55, 0.425, 0.30 V | 0.28, 0.42, 0.57 V; the lvt switches now in place have more, not measured again |
| stage 2 to 6 input, CMOS lvt | 0.85 V | 0.144 V, under the rule; at ss_cold the amplifier output spans about 0.9 to 1.4 V |
| stage 2 to 6 input, CMOS lvt | 0.9 to 1.65 V | 0.20 to 1.09 V |
| stage 2 to 6 short | 1.15 V normal, 0.3 to 0.55 V steered | 0.49 V, 0.41 V or more |
| amplifier output short, pfet_01v8 | 1.23 V | 0.19 V |
| DAC drivers, full-swing gates (by hand) | 0.4 and 1.4 V | about 0.5 V |
| comparator tail and reset | 0 V and VDD | 0.92 V and 0.81 V |
