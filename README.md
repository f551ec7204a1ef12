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

Figures from the CI run of 2026-12-20 (`make test` in a clean clone: `signoff run
signoff/incaline.toml` at tt = 1.8 V 27 C, ss_cold = ss 1.7 V -20 C and ff_hot = ff 1.9 V 85 C).
Every transistor figure is from the schematic netlists; the model rows wait for the model.

| Row | Limit | Typical (tt) | Worst corner, figure | Status | Source |
|---|---|---|---|---|---|
| convert_tt, code error from cycle 24 | at most 3 LSB | 1 LSB | tt only | met | schematic, converter bench |
| convert, code error from cycle 24 | at most 3 LSB | 1 LSB | 1 LSB at every corner | met | schematic, converter bench |
| power, with clock drivers | at most 20 mW | 12.77 mW | tt only (9.17 at ss_cold, 18.28 at ff_hot, not judged) | met | schematic, converter bench |
| residue_fit, stage 1 against its two-segment fit | at most 0.75 LSB | ss_cold only | ss_cold, 0.669 LSB | met | schematic, residue bench |
| comparator_decision at 5 mV | at most 1.5 ns | 0.449 ns | ss_cold, 0.772 ns | met | schematic, comparator bench |
| comparator_offset, sigma of 30 samples | at most 30 mV | 14.4 mV | tt only | met | schematic, comparator_offset bench |
| bias_startup, tail after a ramp over its forced value | 0.95 to 1.05 | 1.00 | 1.00 at every corner | met | schematic, startup bench |
| sndr, calibrated | at least 43 dB | | | not built | model |
| sndr_stretch | at least 46 dB | | | not built, stretch | model |
| agreement, model against transistors | at most 0.75 LSB rms | | | not built | model and schematic |
| noise, input-referred, estimate from .noise and sampled kT/C | at most 250 uV | 460 uV | ff_hot, 549 uV | missed, stretch | schematic, noise bench |
| logic_bench | 0 failures | | | not built | logic |
| logic_reset, unknown outputs | 0 | 0 | no corner | met | logic, Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | not built | flow |
| amp_offset (the project's own), stage-1 amplifier, three sigma | at most 8 mV | 9.64 mV | tt only | missed, open | schematic, amplifier_offset bench |

The sign-off verdict of that run is SIGNOFF OPEN: every failing item is on the open list.
The converter bench also prints what the calibration saw: stage gains of 1.94 and 1.94 at tt,
1.97 and 1.94 at ss_cold, 1.90 and 1.88 at ff_hot (b' over its nominal, times 2), no
calibration fault, and 575 MOS in the netlist it ran, against the specification's "near 300".
Its codes are judged against the ideal quantisation of the input at the sampling instant,
which the bench places by fitting one constant aperture delay to the run (230 ps ahead of the
fall of ph1e at tt, 297 ps at ss_cold, 176 ps at ff_hot): the top-plate switch opens ahead of
the clock's midpoint and the bottom plate lags the pin. Judged at the ph1e midpoint itself,
the same runs read 11, 14 and 9 LSB (Design notes, section Samplers).

![DOUT against ideal quantisation, tt](doc/converter_tt.png)

Every figure above comes from the schematic netlists (hand-written SPICE with junction areas
and estimated wire loads), simulated by the sign-off run named in the table; nothing is
drawn or extracted yet. Rows that are not met, and parts not built yet, are listed in
[signoff/pending](signoff/pending), which CI prints.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the
open-source analog tools installed):

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages, builds the logic for d_cosim, runs the whole converter at the typical corner and writes `doc/converter_tt.png`, DOUT against ideal quantisation |
| `make test` | installs and builds the same, runs the pytest tests, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The project needs these tools on the PATH: `signoff` (the sign-off command; only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the
open list), ngspice 45 with its d_cosim bridge to Icarus Verilog (`ivlng.so`), Icarus Verilog 13,
and Python 3.11 with the packages in `requirements.txt`. `.ci/run` installs the rest and calls
`make test`.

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
| benches | ngspice decks, the d_cosim shell of the logic, and the reset test |
| rtl | the logic in SystemVerilog |
| model | measurements and post scripts of the benches (Python) |
| signoff | the configuration, the copy of the locked limits, and the open list |
| tests | pytest tests, cases and the planted faults |
| doc | design review, design notes, plots |

## Run times

The CI run of 2026-12-20 that made the figures above took 683 s on 8 cores, of which the
sign-off's spec check took 662 s. Each converter run (80 cycles with the logic in d_cosim, one
ngspice thread) took 661 s at tt, 650 s at ss_cold and 657 s at ff_hot, side by side. Two
earlier runs of the same circuits gave the same figures in 602 s and 650 s.
