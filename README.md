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

Figures from the sign-off run of 2026-12-21 on the circuits of commit ddda93d (`make signoff`:
`signoff run` on every configuration in `signoff/`, at tt = 1.8 V 27 C, ss_cold = ss 1.7 V
-20 C and ff_hot = ff 1.9 V 85 C). The stage-1 leaves (comparator, thresholds, capdac_s1, sampler_s1 and amp_s1) are drawn
in Magic and every converter and stage row runs on their extracted netlists (capacitance
only); stage 1's wiring between leaves, stages 2 to 6, the flash, the clock generator, the
line buffers and the bias run from their schematics. The model rows wait for the model.

| Row | Limit | Typical (tt) | Worst corner, figure | Status | Source |
|---|---|---|---|---|---|
| convert_tt, code error from cycle 24 | at most 3 LSB | 1 LSB | tt only | met | extracted stage 1, converter bench |
| convert, code error from cycle 24 | at most 3 LSB | 1 LSB | ss_cold and ff_hot, 2 LSB | met | extracted stage 1, converter bench |
| convert_mismatch_cold (the project's own), three fixed-seed mismatch samples | at most 3 LSB | ss_cold only | 2 LSB in every sample | met | extracted stage 1, converter bench |
| power, with clock drivers | at most 20 mW | 14.00 mW | tt only (9.84 at ss_cold, 20.94 at ff_hot, not judged) | met | extracted stage 1, converter bench |
| residue_fit, stage 1 against its two-segment fit | at most 0.75 LSB | ss_cold only | ss_cold, 0.345 LSB | met | extracted stage 1, residue bench (incaline and stage_s1 configurations) |
| residue_window (the project's own), the same in 0.25 mV steps through both thresholds | at most 0.75 LSB | ss_cold only | ss_cold, 0.263 LSB | met | extracted stage 1, residue_window bench (stage_s1 configuration) |
| comparator_decision at 5 mV, 20 fF on each digit line | at most 1.5 ns | 0.683 ns | ss_cold, 0.890 ns | met | extracted comparator, comparator bench (incaline and comparator configurations) |
| comparator_offset, sigma of 30 samples | at most 30 mV | 15.0 mV | tt only | met | extracted comparator, comparator_offset bench |
| bias_startup, tail after a ramp or from its off state, over its forced value | 0.95 to 1.05 | 1.00 | 1.00 at every corner | met | schematic, startup bench |
| sndr, calibrated | at least 43 dB | | | not built | model |
| sndr_stretch | at least 46 dB | | | not built, stretch | model |
| agreement, model against transistors | at most 0.75 LSB rms | | | not built | model and extracted stage 1 |
| noise, input-referred, estimate from .noise and sampled kT/C | at most 250 uV | 384.1 uV | ff_hot, 446.9 uV | missed, stretch | extracted amp_s1, noise bench |
| logic_bench | 0 failures | | | not built | logic |
| logic_reset, unknown outputs | 0 | 0 | no corner | met | logic, Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | not built | flow |
| amp_offset (the project's own), stage-1 amplifier, three sigma | at most 8 mV | 7.95 mV | tt only | met | extracted amp_s1 and sampler_s1, amplifier_offset bench |

The sign-off verdicts of that run are SIGNOFF OPEN for incaline (every failing item is on
the open list) and SIGNOFF PASS for stage_s1 and comparator. Every drawn leaf has no Magic or
KLayout DRC error and matches its SPICE cell in LVS. The planted faults are caught:
stage_s1_threshold_sign (the upper comparator's threshold nodes swapped in stage_s1's wiring,
caught by residue_fit), bias_no_startup (caught by bias_startup) and
comparator_layout_latch_via (a missing via in the comparator's layout script, caught by LVS).
amp_offset holds with 0.05 mV to spare (mean 0.81 mV, sigma 2.38 mV), and a change to any
cell renumbers its mismatch draws (Design notes, section Amplifiers and bias).

The converter bench also prints what the calibration saw: stage gains of 1.88 and 1.92 at
tt, 1.87 and 1.92 at ss_cold, 1.91 and 1.92 at ff_hot (b' over its nominal, times 2), no
calibration fault, and 590 MOS. Its input is a -1 dBFS sine at 61/128 of the clock, and its
codes are judged against the ideal quantisation of the input at the sampling instant, which
the bench places by fitting one constant aperture delay to the run (272 ps ahead of the fall
of ph1e at tt, 355 ps at ss_cold, 221 ps at ff_hot): the top-plate switch opens ahead of the
clock's midpoint and the bottom plate lags the pin (Design notes, section Samplers). Over the
50 judged words the error has a mean of +0.06 LSB and an rms of 0.71 LSB at tt (-0.62 and
1.03 at ss_cold, +0.10 and 0.73 at ff_hot), computed from the codes that the same runs wrote.
The Design notes (section Logic) trace a mean error of that size on the schematic to the
single conversions that give points b and c; these runs were not traced.

![DOUT against ideal quantisation, tt, extracted stage 1](doc/converter_tt.png)

The plot is drawn by `python3 -m model.plot_codes` from the tt converter run of the same
sign-off.

### Decisions near a threshold

A stage-1 input close to a threshold makes its comparator decide late, and the sub-DAC must
still move before the amplifier is released. The residue_window row steps stage 1 through both
thresholds in 0.25 mV steps at ss_cold with 20 fF on each digit line. A bisection of the same
circuit puts the levels nanovolts from the upper threshold (scratch runs of 2026-12-21,
extracted stage 1, ss_cold):

| Distance past the threshold | 1 mV | 100 uV | 10 uV | 1 uV | 100 nV | 10 nV | 1 nV |
|---|---|---|---|---|---|---|---|
| Residue against its fit (LSB) | -0.11 | +0.10 | +0.54 | +1.33 | +2.38 | +3.65 | +5.22 |

No latch bounds its decision time for every input, so a window remains: about 5 uV on each
side of each threshold for 0.75 LSB, and tens of nanovolts for 3 LSB. With an input spread
evenly over the full scale about 2 conversions in 100,000 fall in the first. The window is
listed as decision_window, and the Design notes (section Decisions near a threshold) give
the causes and the fixes.

### Stage gains

The stage gains stay within 1.88 to 1.98 at every corner and crossing, the window that the
back end's nominal weights need (amplifier bench, `signoff sim` runs of 2026-12-21 with amp_s1
extracted, and make crossings):

| Corner | Stage 1 | Stage 2 | Stages 3 to 6 |
|---|---|---|---|
| tt | 1.949 | 1.955 | 1.953 |
| ss_cold | 1.905 | 1.930 | 1.906 |
| ff_hot | 1.933 | 1.944 | 1.953 |
| five crossings | 1.892 to 1.974 | 1.900 to 1.956 | 1.891 to 1.957 |

Steered samples, which the calibration measures, read -0.17 to -0.25% (stage 1) and +0.17 to
+0.27% (stage 2) against normal samples at the sign-off corners and crossings (sampler bench),
against a bar of 0.1% that is not met (listed as steered_samples).

### Mismatch

`make mismatch` runs the whole converter at tt with 8 fixed-seed mismatch samples, judged as
the convert row is. Run of 2026-12-21 on the circuits of commit ddda93d (extracted stage 1,
8 runs side by side in 18 minutes): every sample meets the row, the calibration loads both
sets, and no sample raises CAL_FAULT. point_a1 and point_a2 are the back end's estimates of
point a for stages 1 and 2, in eighths of an LSB.

| Sample | Code error (LSB) | Calibration loaded | CAL_FAULT | point_a1 | point_a2 | Stage gain 1 | Stage gain 2 | Aperture (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 1 | 0 | 493 | 241 | 1.906 | 1.922 | 270 |
| 2 | 1 | 1 | 0 | 503 | 250 | 1.930 | 2.000 | 266 |
| 3 | 1 | 1 | 0 | 483 | 241 | 1.938 | 1.922 | 271 |
| 4 | 1 | 1 | 0 | 494 | 250 | 1.938 | 1.922 | 267 |
| 5 | 1 | 1 | 0 | 502 | 241 | 1.938 | 2.000 | 278 |
| 6 | 2 | 1 | 0 | 493 | 241 | 1.898 | 1.922 | 268 |
| 7 | 1 | 1 | 0 | 503 | 259 | 1.961 | 2.000 | 264 |
| 8 | 2 | 1 | 0 | 481 | 232 | 1.898 | 1.922 | 265 |

The convert_mismatch_cold row runs three such samples at ss_cold in every CI run.

### Crossings

`make crossings` runs each block's shortest bench at ss 1.7 V 85 C, ff 1.7 V 85 C, ff 1.9 V
-20 C, ss with res and cap low and ff with res and cap high. In the run of 2026-12-21 every
block works at every crossing: comparator decisions 0.56 to 0.89 ns, start-up ratio 1.00,
stage gains 1.891 to 1.974, settling window at least 2.46 ns, residue fit 0.20 to 0.68 LSB.
The flash thresholds follow the poly (+-184 to +-325 mV against +-250 mV), and the flash bench
reads one or two wrong codes at three crossings (listed as flash_threshold_crossings). Every
figure is in [doc/crossings.md](doc/crossings.md).

### Transistors

The converter has 590 MOS (converter bench, mos_count), against the specification's "near
300" (listed as mos_count). The floor of this architecture is about 460 (Design notes,
section Transistor count).

| Block | MOS | Per instance |
|---|---|---|
| comparators (stages 1 to 6 and flash) | 270 | 15 of 18 |
| samplers | 112 | stage 1 46, stage 2 30, stages 3 to 6 9 each |
| sub-DAC drivers | 72 | 6 of 12 |
| residue amplifiers | 42 | 6 of 7 |
| clock generator | 40 | 1 |
| line buffers (steering and hold) | 28 | 1 |
| threshold chains | 14 | 7 of 2 |
| bias | 12 | 1 |
| total | 590 | |

### Layout

Each drawn leaf is a short Magic script under `layout/` that places the kit's generated
devices, with common-centroid pairs and capacitors and dummies, and wires them by hand;
`make layout` builds them into build/layout/*.gds and `make pictures` draws the PNGs in doc/
from the GDS with KLayout's Python. Areas from the stage_s1 sign-off: comparator 170.9 um2,
thresholds 1795.8 um2, sampler_s1 2194.5 um2, capdac_s1 6287.1 um2, amp_s1 7289.1 um2.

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
`make crossings` (each block's shortest bench at the five crossings, outside CI, about 12
minutes on 8 cores) and `make mismatch` (the converter at tt with 8 mismatch samples, outside
CI, about 18 minutes on 8 cores).

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the
open list), ngspice 45 with its d_cosim bridge to Icarus Verilog (`ivlng.so`), Icarus Verilog 13,
Magic with the kit's sky130A tech files under $PDK_ROOT (default /opt/pdk), KLayout and its Python
($PYTHON_EXE, default /opt/eda/bin/python3, for the layout pictures), and Python 3.11 with the
packages in `requirements.txt`. `.ci/run` installs the rest and calls `make test`.

## Interfaces

| Pin | Direction | Level |
|---|---|---|
| VINP, VINN | analog in | 0.9 V common mode, +-0.25 V each, 25 ohm source. Each level must be at the pins before the CLK falling edge that samples it and must hold past that edge until the stage-1 input switches open with the fall of ph1, 0.54 ns later at tt, 0.69 ns at ss_cold and 0.46 ns at ff_hot (clockgen bench). The residue benches set each level 5 ns ahead of that edge and hold it for 3 ns after it. |
| VREFP, VREFN | reference | 1.4 V and 0.4 V, decoupled with 100 pF |
| VTOP | reference | 1.0 V, top-plate reset and amplifier input common mode |
| VCAL0, VCAL1, VCAL2 | reference | 0.300, 0.425, 0.550 V |
| IBIAS | bias | 20 uA into the core |
| CLK | clock | 125 MHz, full swing |
| BLANK | logic in | held high for at least six cycles. Its rising edge starts one calibration of six cycles, and a BLANK that falls sooner drops the incomplete set without raising CAL_FAULT. |
| RST_N | logic in | asynchronous reset to nominal correction parameters |
| DOUT[7:0], VALID | logic out | a word six cycles after its sample; VALID low for calibration samples |
| CAL_FAULT | logic out | high after a measured set failed its range check and was dropped |
| VDD, VSS | supply | 1.7 to 1.9 V |
| c1u, c1d to c6u, c6d, f1, f2, f3 | core to logic | full-swing comparator digits, each loaded by its route and one flop input of the logic, 20 fF in every bench. With that load a 5 mV decision reaches mid-supply within 0.890 ns of the latch edge at ss_cold (0.683 ns at tt, 0.579 ns at ff_hot, row comparator_decision). |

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

The sign-off run of 2026-12-21 that made the figures above took 1754 s on 8 cores, with the
three configurations side by side (incaline on 6 cores, stage_s1 and comparator on one each).
incaline's spec check took 1438 s and its fault check 316 s; stage_s1's residue and window
runs took 1318 s one after the other, and comparator 62 s. Each converter run (80 cycles with
the logic in d_cosim, one ngspice thread, extracted stage 1) took 970 to 1036 s at the three
corners, and 875 to 929 s for the three mismatch samples at ss_cold, which start once the
first runs free their cores.
