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

**Steered samples read high (open).** Against normal samples, steered ones read high by 0.22%,
0.29% and 0.55% in stage 1 and 0.48%, 1.05% and 0.89% in stage 2 (sampler bench at tt,
ss_cold, ff_hot). With ideal top-plate switches the error vanishes (0.04 mV), so the top-plate
switch is the cause; the likely path is its channel charge coupling through Cs into the
voltage-dependent bottom-plate capacitance. Removing junction areas, adding dummies and
resizing the steering switches did not help. Calibration takes each stage's gain from b - c,
so the gains it sees are high by that share.

**Sampling instant ahead of the clock midpoint.** The top-plate PMOS opens while its gate is
still low, about 100 ps before ph1e crosses mid-supply, and the bottom plate lags the pin by
35 to 43 ps. A code therefore stands for the input 111 to 195 ps before the ph1e midpoint
(sampler bench, s1_sine_delay_ps at ff_hot and ss_cold). The converter bench fits this one
constant delay and prints it as aperture_delay_ps.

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

## Logic

**Unknown outputs in the first reset test.** The first run counted five unknown samples. One
was the bench's: it held RST_N low from time zero, so no reset edge ever reached the
asynchronous flops before the first clock. The other four were DOUT carrying unknown
comparator inputs through the pipeline for four cycles after reset, while VALID was low.
The bench now asserts reset with an edge at 1 ns and drives known inputs from the moment reset
is released, as the core's comparators do once the clock runs. DOUT is not masked while VALID
is low.
