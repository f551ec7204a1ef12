# Incaline

Incaline is an 8-bit, 125 MS/s pipelined ADC IP for SKY130 with a 1.0 V peak-to-peak
differential full scale (LSB 3.906 mV). It digitises the multiplexed column stream of a CMOS
image sensor. Six 1.5-bit stages amplify their residues with open-loop, source-degenerated,
resistively loaded differential pairs at a gain just under 2, a 2-bit flash ends the pipe,
and logic aligns and adds the raw digits. In every line-blanking interval the logic steers
stage 2 and then stage 1 to Vref/2, Vref/4 and -Vref/4 and corrects both stages with the
linear-approximation calibration of Shen and Lee ("A Linear-Approximation Technique for
Digitally-Calibrated Pipelined A/D Converters", sections II and III), so pixel data is never
interrupted.

```
  VINP/VINN -> [stage 1] -> [stage 2] -> [stage 3] -> ... -> [stage 6] -> [flash 2b]
               bootstrapped  steered       |                   |            |
               and steered      |          d3                  d6           f1 f2 f3
                  d1            d2         |                   |            |
                  +-------------+----------+-- 15 comparator digits -------+
                                v
   CLK BLANK RST_N -> [logic: capture, align, add | MEA2 CAL2 | MEA1 CAL1 | control] -> DOUT[7:0] VALID CAL_FAULT
                                | s1_a s1_b s1_c s1_hold s2_a s2_b s2_c s2_hold
   CLK -> [clockgen] -> ph1 ph1e ph1d ph2 ph2e ph2d and comparator clocks
   [bias: constant-gm reference with start-up] -> amplifier tails      IBIAS -> threshold chains
```

## Results

Figures from the CI run of 2026-12-21 (`make test` in a clean clone: `signoff run` on every
configuration in `signoff/`, at tt = 1.8 V 27 C, ss_cold = ss 1.7 V -20 C and ff_hot = ff 1.9 V
85 C). The stage-1 leaves (comparator, thresholds, capdac_s1, sampler_s1 and amp_s1) are drawn
in Magic and every converter and stage row runs on their extracted netlists (capacitance
only); stage 1's wiring between leaves, stages 2 to 6, the flash, the clock generator, the
line buffers and the bias run from their schematics. The model rows wait for the model.

| Row | Limit | Typical (tt) | Worst corner, figure | Status | Source |
|---|---|---|---|---|---|
| convert_tt, code error from cycle 24 | at most 3 LSB | 2 LSB | tt only | met | extracted stage 1, converter bench |
| convert, code error from cycle 24 | at most 3 LSB | 2 LSB | 2 LSB at every corner | met | extracted stage 1, converter bench |
| power, with clock drivers | at most 20 mW | 13.88 mW | tt only (9.75 at ss_cold, 20.76 at ff_hot, not judged) | met | extracted stage 1, converter bench |
| residue_fit, stage 1 against its two-segment fit | at most 0.75 LSB | ss_cold only | ss_cold, 0.385 LSB | met | extracted stage 1, residue bench (incaline and stage_s1 configurations) |
| comparator_decision at 5 mV | at most 1.5 ns | 0.623 ns | ss_cold, 1.087 ns | met | extracted comparator, comparator bench (incaline and comparator configurations) |
| comparator_offset, sigma of 30 samples | at most 30 mV | 17.9 mV | tt only | met | extracted comparator, comparator_offset bench |
| bias_startup, tail after a ramp or from its off state, over its forced value | 0.95 to 1.05 | 1.00 | 1.00 at every corner | met | schematic, startup bench |
| sndr, calibrated | at least 43 dB | | | not built | model |
| sndr_stretch | at least 46 dB | | | not built, stretch | model |
| agreement, model against transistors | at most 0.75 LSB rms | | | not built | model and extracted stage 1 |
| noise, input-referred, estimate from .noise and sampled kT/C | at most 250 uV | 392.2 uV | ff_hot, 456.9 uV | missed, stretch | extracted amp_s1, noise bench |
| logic_bench | 0 failures | | | not built | logic |
| logic_reset, unknown outputs | 0 | 0 | no corner | met | logic, Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | not built | flow |
| amp_offset (the project's own), stage-1 amplifier, three sigma | at most 8 mV | 6.20 mV | tt only | met | extracted amp_s1 and sampler_s1, amplifier_offset bench |

The sign-off verdicts of that run are SIGNOFF OPEN for incaline (every failing item is on
the open list) and SIGNOFF PASS for stage_s1 and comparator. Every drawn leaf has no Magic or
KLayout DRC error and matches its SPICE cell in LVS. The planted faults are caught:
stage_s1_threshold_sign (the upper comparator's threshold nodes swapped in stage_s1's wiring,
caught by residue_fit), bias_no_startup (caught by bias_startup) and
comparator_layout_latch_via (a missing via in the comparator's layout script, caught by LVS).

The converter bench also prints what the calibration saw: stage gains of 1.88 and 1.92 at
tt, 1.90 and 1.92 at ss_cold, 1.91 and 1.92 at ff_hot (b' over its nominal, times 2), no
calibration fault, and 575 MOS. Its codes are judged against the ideal quantisation of the
input at the sampling instant, which the bench places by fitting one constant aperture delay
to the run (284 ps ahead of the fall of ph1e at tt, 336 ps at ss_cold, 224 ps at ff_hot): the
top-plate switch opens ahead of the clock's midpoint and the bottom plate lags the pin
(Design notes, section Samplers). Over the 50 judged words the error has a mean of
+0.24 LSB and an rms of 0.82 LSB at tt (+0.46 and 1.10 at ss_cold, +0.18 and 0.79 at ff_hot;
`signoff sim` converter runs of 2026-12-21 on the same circuits as CI). The Design notes
(section Logic) trace a mean error of that size on the schematic to the single conversions
that give points b and c; these runs were not traced.

![DOUT against ideal quantisation, tt, extracted stage 1](doc/converter_tt.png)

The plot is from a `signoff sim signoff/incaline.toml converter --corner tt` run of
2026-12-21 on the same circuits.

### Stage gains

The stage gains stay within 1.88 to 1.98 at every corner and crossing, the window that the
back end's nominal weights need (amplifier bench, 2026-12-21, amp_s1 extracted):

| Corner | Stage 1 | Stage 2 | Stages 3 to 6 |
|---|---|---|---|
| tt | 1.953 | 1.958 | 1.955 |
| ss_cold | 1.925 | 1.940 | 1.909 |
| ff_hot | 1.929 | 1.945 | 1.954 |
| five crossings | 1.898 to 1.974 | 1.901 to 1.963 | 1.897 to 1.960 |

Steered samples, which the calibration measures, read -0.17 to -0.25% (stage 1) and +0.17 to
+0.27% (stage 2) against normal samples at the sign-off corners and crossings (sampler bench),
against a bar of 0.1% that is not met (listed as steered_samples).

### Mismatch

`make mismatch` runs the whole converter at tt with 8 fixed-seed mismatch samples, judged as
the convert row is. Run of 2026-12-21 on the circuits of commit 57a9342 (extracted stage 1,
8 runs side by side in 21 minutes): every sample meets the row, the calibration loads both
sets, and no sample raises CAL_FAULT. point_a1 and point_a2 are the back end's estimates of
point a for stages 1 and 2, in eighths of an LSB.

| Sample | Code error (LSB) | Calibration loaded | CAL_FAULT | point_a1 | point_a2 | Stage gain 1 | Stage gain 2 | Aperture (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1 | 0 | 485 | 250 | 1.938 | 1.922 | 272 |
| 2 | 1 | 1 | 0 | 503 | 259 | 1.969 | 2.000 | 255 |
| 3 | 1 | 1 | 0 | 493 | 241 | 1.906 | 1.922 | 270 |
| 4 | 2 | 1 | 0 | 494 | 250 | 1.891 | 2.000 | 286 |
| 5 | 2 | 1 | 0 | 494 | 250 | 1.922 | 1.922 | 281 |
| 6 | 2 | 1 | 0 | 483 | 241 | 1.898 | 1.922 | 283 |
| 7 | 1 | 1 | 0 | 503 | 259 | 2.000 | 2.000 | 265 |
| 8 | 2 | 1 | 0 | 483 | 232 | 1.891 | 1.859 | 282 |

### Crossings

`make crossings` runs each block's shortest bench at ss 1.7 V 85 C, ff 1.7 V 85 C, ff 1.9 V
-20 C, ss with res and cap low and ff with res and cap high. In the run of 2026-12-21 every
block works at every crossing: comparator decisions 0.44 to 1.06 ns, start-up ratio 1.00,
stage gains 1.897 to 1.974, settling window at least 2.56 ns, residue fit 0.21 to 0.72 LSB.
The flash thresholds follow the poly (+-184 to +-325 mV against +-250 mV), and the flash bench
reads one or two wrong codes at three crossings (listed as flash_threshold_crossings). Every
figure is in [doc/crossings.md](doc/crossings.md).

### Transistors

The converter has 575 MOS (converter bench, mos_count), against the specification's "near
300" (listed as mos_count). The floor of this architecture is about 450 (Design notes,
section Transistor count).

| Block | MOS | Per instance |
|---|---|---|
| comparators (stages 1 to 6 and flash) | 255 | 15 of 17 |
| samplers | 112 | stage 1 46, stage 2 30, stages 3 to 6 9 each |
| sub-DAC drivers | 72 | 6 of 12 |
| residue amplifiers | 42 | 6 of 7 |
| clock generator | 40 | 1 |
| line buffers (steering and hold) | 28 | 1 |
| threshold chains | 14 | 7 of 2 |
| bias | 12 | 1 |
| total | 575 | |

### Layout

Each drawn leaf is a short Magic script under `layout/` that places the kit's generated
devices, with common-centroid pairs and capacitors and dummies, and wires them by hand;
`make layout` builds them into build/layout/*.gds and `make pictures` draws the PNGs in doc/
from the GDS with KLayout's Python. Areas from the stage_s1 sign-off: comparator 170.9 um2,
thresholds 1795.8 um2, sampler_s1 2194.5 um2, capdac_s1 6287.1 um2, amp_s1 7291.0 um2.

![capdac_s1: Cs and the DAC halves in identical tiles inside a ring of dummies](doc/capdac_s1_layout.png)

Pictures of the other leaves: [comparator](doc/comparator_layout.png),
[amp_s1](doc/amp_s1_layout.png), [sampler_s1](doc/sampler_s1_layout.png),
[thresholds](doc/thresholds_layout.png).

Rows that are not met, and parts not built yet, are listed in
[signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the
open-source analog tools installed):

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages, builds the logic for d_cosim, runs the whole converter at the typical corner and writes `doc/converter_tt.png`, DOUT against ideal quantisation |
| `make test` | installs and builds the same, draws the layouts, runs the pytest tests, `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending` |

Other targets: `make layout` (the drawn leaves' GDS), `make pictures` (their PNGs in doc/),
`make crossings` (each block's shortest bench at the five crossings, outside CI, about 20
minutes on 8 cores) and `make mismatch` (the converter at tt with 8 mismatch samples, outside
CI, about 21 minutes on 8 cores).

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the
open list), ngspice 45 with its d_cosim bridge to Icarus Verilog (`ivlng.so`), Icarus Verilog 13,
Magic with the kit's sky130A tech files under $PDK_ROOT (default /opt/pdk), KLayout and its Python
($PYTHON_EXE, default /opt/eda/bin/python3, for the layout pictures), and Python 3.11 with the
packages in `requirements.txt`. `.ci/run` installs the rest and calls `make test`.

## Interfaces

| Pin | Direction | Level |
|---|---|---|
| VINP, VINN | analog in | 0.9 V common mode, +-0.25 V each, 25 ohm source |
| VREFP, VREFN | reference | 1.4 V and 0.4 V, decoupled with 100 pF |
| VTOP | reference | 1.0 V, top-plate reset and amplifier input common mode |
| VCAL0, VCAL1, VCAL2 | reference | 0.300, 0.425, 0.550 V |
| IBIAS | bias | 20 uA into the core |
| CLK | clock | 125 MHz, full swing |
| BLANK | logic in | a rising edge starts one calibration of six cycles |
| RST_N | logic in | asynchronous reset to nominal correction parameters |
| DOUT[7:0], VALID | logic out | a word six cycles after its sample; VALID low for calibration samples |
| CAL_FAULT | logic out | high after a measured set failed its range check and was dropped |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Layout of the repository

| Folder | Holds |
|---|---|
| spice | one subcircuit a file; stage_s1, stage_s2, stage, flash and adc_core wire the leaves |
| layout | one Magic script for each drawn stage-1 leaf |
| benches | ngspice decks, the d_cosim shell of the logic, and the reset test |
| rtl | the logic in SystemVerilog |
| model | measurements and post scripts of the benches (Python) |
| signoff | the configurations (incaline, stage_s1, comparator), the copies of the locked limits, and the open list |
| tests | pytest tests, cases and the planted faults |
| doc | design review, design notes, crossings, plots and layout pictures with their generator |

## Run times

The CI run of 2026-12-21 that made the figures above took 1648 s on 8 cores, with the three
configurations side by side (incaline on 6 cores, stage_s1 and comparator on one each).
incaline's spec check took 1269 s and its fault check 367 s; stage_s1 took 426 s for its
residue run and comparator 64 s. Each converter run (80 cycles with the logic in d_cosim, one
ngspice thread, extracted stage 1) took 1215 s at tt, 1217 s at ss_cold and 1264 s at ff_hot,
side by side with the other benches. A second CI run of the same day on the commit that added
these documents gave the same figures in 1272 s (converter runs 916 to 941 s).
