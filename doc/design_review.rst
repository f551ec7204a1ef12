Design review
=============

The Incaline architecture was reviewed before any circuit was drawn, by working concrete
cases through it: headroom, range, start-up and stability at the worst corner with real
loads, the logic's sequences, and the CPU time of the longest run. A second reading of the
architecture and the specification added the cases R1 to R6. The table keeps each finding
that held, its fix, and the run or test that covers it. Figures are those of the sign-off run
of 2026-12-21 on commit ddda93d unless another bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The gain arithmetic gave A = 7/(1 + 2) = 2.33, less with body effect, and Cgd(1 + A) on
       the top plate puts Cs/Ct near 0.7, so the stage gain came out near 1.6 to 1.7.
     - blocks conversion
     - A = gm RL/(1 + n gm Rs/2) with the top-plate parasitics counted, A near 2.8, pair in
       its own p-well with the body at its source.
     - converter bench prints each stage's gain as the calibration sees it (1.88 and 1.92 at
       tt); residue bench on the extracted stage 1 (stage gain 1.92 at ss_cold, fit error
       0.345 LSB)
   * - 2
     - A fixed tail current lets gm/I and the poly sheet resistance move the gain +8% at
       ss_cold and -9% at ff_hot, so the back end overflows or the raw step doubles.
     - blocks conversion and SNDR
     - Tails from a constant-gm reference whose resistor is res_high_po matched to the loads,
       with a start-up circuit.
     - converter at every corner (2 LSB at most); amplifier bench (gains 1.905 to 1.955 over the
       sign-off corners and 1.891 to 1.974 at the crossings, see R7); startup bench (ratio 1.00)
   * - 3
     - The SNDR budget left out the raw step (2/G)^6 of gains under 2, about 1.4 LSB.
     - blocks SNDR
     - Gain window 1.90 to 1.96, raw step and rounding budgeted, 46 dB stretch expected unmet.
     - model bench (not built yet, listed in signoff/pending)
   * - 4
     - With the Cs bottom plates floating, a one-sided 1 V move of Cd lifts the amplifier's
       input common mode by about 0.33 V and changes the gain on every d = +-1 code.
     - eats a margin
     - Each Cd is split in halves resting at VREFN and VREFP that move in opposite directions.
     - residue bench, whose 65 levels include 48 d = +-1 codes
   * - 5
     - DAC switch gates on one comparator node only shift the latch threshold by tens of mV.
     - blocks the comparator row
     - Each latch node drives one equal inverter inside the comparator; the DAC hangs on the
       inverter outputs.
     - comparator bench with the real DAC, both polarities (extracted, 0.890 ns at ss_cold);
       the planted fault stage_s1_threshold_sign
   * - 6
     - At ss, 1.7 V, -20 C the top-plate switch at VTOP = 1.0 V, PMOS inputs near 0.9 V and an
       NMOS to 0.85 V have no overdrive.
     - blocks conversion at ss_cold
     - Switch table with 0.15 V of overdrive at ss_cold, lvt top-plate switches, CMOS inputs
       and shorts, VCAL moved to 0.30 to 0.55 V.
     - converter at ss_cold (2 LSB); overdrive table in the design notes, where two switches
       have 0.14 V (listed as switch_overdrive)
   * - 7
     - A single-device short in stage 2 must pass 1.3 V in normal samples and 0.3 to 0.55 V in
       steered ones.
     - blocks SNDR
     - CMOS short.
     - converter (stage-2 gain read back as 1.92 at every corner); sampler bench
   * - 8
     - A steering line held for a whole clock drives the bottom plates during the short, so the
       points come out about a third low.
     - blocks conversion
     - Steering gated with the stage's sampling phase inside the sampler.
     - converter (both sets load at every corner, no calibration fault)
   * - 9
     - Point a1 leaves the back end one clock after c2 and was mapped with the old stage-2 set.
     - eats a margin
     - MEA1 keeps raw words and maps them once the new stage-2 set has loaded.
     - logic bench case with stage 2 at gain 1.85 and an offset (not built yet, listed)
   * - 10
     - 100 ps from the sampling instant to the latch, Cs lag and aperture make about 45 mV at
       a Nyquist input.
     - eats the margin
     - Stage-1 comparators sense the Cs bottom plates; every comparator clock follows the fall
       of its stage's early phase through one gate.
     - converter at every corner; clockgen bench (latch_after_early_ns 62 to 104 ps)
   * - 11
     - Point a puts the stage output at G Vref/2; above G Vref/2/(G - 1) the back end diverges,
       so an offset of 25 mV at G = 1.97 overflows.
     - eats the margin
     - Gain 1.93 +-1.5%, amplifier input offset under 8 mV at 3 sigma.
     - amplifier_offset bench and its row amp_offset (see R6); point a at 0.94 Vref in the
       residue bench at ss_cold
   * - 12
     - ph2d is an RC delay and ph2e is not, so at ss_cold the settling window shrinks.
     - eats a margin
     - The delayed phase starts from the latch edge; window at least 1.9 ns at ss_cold.
     - clockgen bench (window_ns 2.24 at ss_cold); amplifier tau at ss_cold is still 0.69 to
       0.89 ns against 0.40 ns, listed as settling_tau
   * - 13
     - Rs and the split tails raise amplifier noise to about 150 uV at the input, about 300 uV
       in total.
     - misses a stretch row
     - Budget of 300 uV, stretch row expected unmet.
     - noise bench (384.1 uV at tt, 446.9 uV at ff_hot, an estimate)
   * - 14
     - Comparators, gated steering, balanced DACs, CMOS switches and the clock generator come
       to about 420 MOS against "near 300".
     - misses a requirement
     - Count printed by the converter bench and listed in signoff/pending; trim later.
     - converter bench mos_count (590), listed as mos_count
   * - R1
     - Comparator digits reset shortly after the edge that captures them; a routed clock tree
       later than that reset samples reset outputs.
     - blocks conversion after layout
     - Comparators now reset 0.74 ns (ff_hot) or later after the capturing edge. The flow must
       constrain the 15 comparator inputs with the core's latest decision and earliest reset
       times per capture edge and corner.
     - clockgen bench reset_after_clk_ns; flow slack rows (flow not built yet, listed)
   * - R2
     - The start-up row passes when the reference never starts, because the settled value is
       taken from the same stuck run.
     - hides a dead chip
     - The settled value comes from a separate run forced into the conducting state and is
       checked against the design current.
     - startup bench
   * - R3
     - A stage-2 hold line timed in whole clocks resets the comparators of the last pixel
       before BLANK, or is still high when stage 2 must decide on a1.
     - corrupts a pixel or a point
     - Stage-2 steering and hold change on falling edges, hold from mid-cycle 0 to mid-cycle 3.
     - converter (input present through blanking); logic bench case of a pixel before a
       second BLANK (not built yet, listed)
   * - R4
     - BLANK is defined only for six cycles; a long BLANK either repeats the sequence into the
       line or mixes old and new points.
     - corrupts pixels or a set
     - One sequence per rising edge of BLANK, then idle; a BLANK that falls early releases the
       steering and discards the incomplete set.
     - logic bench cases of long and short BLANK (not built yet, listed)
   * - R5
     - A five-point residue fit is forced through the point of largest error and reads a
       second-order error 24 times low.
     - hides a stage error
     - The fit is built from points a, b and c alone with the calibration's formulas,
       mirrored segment included, and applied to all 65 levels.
     - residue bench; tests/test_measure.py
   * - R6
     - The 8 mV amplifier offset limit was never checked with mismatch.
     - eats the margin
     - Fixed-seed mismatch bench of the amplifier's input offset, three sigma held to 8 mV.
     - amplifier_offset bench, row amp_offset: 7.95 mV at three sigma with the 100/0.25 pair
       (R9)
   * - R7
     - The stage gains spanned 1.822 (ff_hot) to 1.965 (ss_cold); with radix-2 weights the back end
       loses about 2 dB of SNDR at 1.822.
     - blocks the SNDR row at ff_hot
     - Window of 1.88 to 1.98 at every corner and crossing: nfet_01v8 pairs, neutralisers past the
       pair's Cgd, reference at l = 0.5; stages 3 to 6 weighted in the logic at their nominal gain
       of 1.93.
     - amplifier bench: 1.905 to 1.955 at the sign-off corners (stage 1 extracted), 1.891 to 1.974
       at the crossings (make crossings, doc/crossings.md); logic_reset and the converter bench
       with the new weights
   * - R8
     - Steered samples read 0.22 to 0.55% high in stage 1 and 0.48 to 1.05% in stage 2, so every
       pixel carries that gain error through the calibration.
     - eats the SNDR margin
     - Series res_high_po in each steering path and graded lvt steering switches, no MOS added; the
       bar of 0.1% is still missed.
     - sampler bench (s1_steer_gain_pct, s2_steer_gain_pct), at the crossings too; listed as
       steered_samples
   * - R9
     - Amplifier offset read 9.6 mV at three sigma against 8 mV.
     - eats the margin of point a
     - Standard-threshold pair of 100/0.25 (25 um2); at l = 0.2 the same width read 9.8 mV.
     - row amp_offset, amplifier_offset bench on the extracted amp_s1 and sampler_s1, 30 samples
       (7.95 mV)
   * - R10
     - The start-up bench passed with the start-up device removed, because leakage starts the
       reference on a 10 us ramp.
     - hides a dead chip
     - A copy of the bias starts from its zero-current state through .ic on a steady supply; the
       bench reports the case farther from 1.
     - startup bench (1.00 at every corner and crossing); fault bias_no_startup caught by
       bias_startup
   * - R11
     - A fault planted in a leaf's schematic no longer reaches the circuit once the leaf runs from
       its layout.
     - hides a fault
     - The threshold-sign slip moved to stage_s1's wiring, which stays schematic; a layout fault (a
       missing latch via in the comparator script) is caught by LVS.
     - faults stage_s1_threshold_sign (row residue_fit) and comparator_layout_latch_via (lvs,
       comparator configuration)
   * - R12
     - The converter has 575 MOS against "near 300".
     - misses a requirement
     - The sub-DAC's complement inverters were cut in a trial and kept, because the load that
       balances the latch is a copy of the one removed; the floor of the architecture is about 450.
     - converter bench mos_count (590); Design notes, section Transistor count; listed as
       mos_count
   * - R13
     - The sign-off corners do not cross supply with temperature, nor passives with transistors.
     - may hide a failure
     - Each block's shortest bench at five crossings, run by make crossings outside CI.
     - doc/crossings.md: every block works; flash thresholds listed as flash_threshold_crossings
   * - R14
     - The first drawn comparator decided wrongly at tt: hundredths of a femtofarad of imbalance
       between the latch nodes' couplings, and 12 fF of wiring on each, slowed or flipped it.
     - blocks the comparator row
     - Compact redraw with mirror-image crossings (worst imbalance now 0.012 fF); 4.34 fF on each
       latch node.
     - row comparator_decision on the extracted comparator in the comparator and incaline
       configurations; little margin at 1.35 V, listed as comparator_margin
   * - R15
     - Top-plate tracks side by side in the first capacitor array cost a tenth of Cs/Ct, and the
       DAC halves' couplings were not an eighth of Cs's.
     - breaks the calibration's d = +-1 segments
     - Identical tiles, one side a row, a metal4 ring of each unit's own bottom plate, and the
       array drawn twice half a turn apart.
     - row residue_fit on the extracted stage 1 (stage_s1 configuration)
   * - R16
     - The tail gate line at 50 uA carries the gates of all twelve tails and is kicked by the
       first clock edges, so the calibration points, taken in the first cycles, read low (point a
       2.6% low at ss_cold).
     - blocks the residue_fit row
     - The line runs at 300 uA.
     - row residue_fit; two scratch residue runs at ss_cold (fit 2.107 LSB with the line at 50 uA,
       0.351 LSB at 300 uA, Design notes, section Amplifiers and bias)
   * - R17
     - The stage-1 pair compressed at the ends of the range (cubic term -3.6% at ss_cold).
     - eats the residue_fit margin
     - Tails at 1.03 mA, 15% above the current of a 0.55 V load drop.
     - row residue_fit on the extracted stage 1; amplifier bench cubic1 (-3.2% at ss_cold
       extracted)
   * - R18
     - An input 0.13 mV past a stage-1 threshold read 13.5 LSB off the fit at ss_cold.
     - blocks residue_fit
     - lvt latch pmos, a summing-node equaliser, a 48 um output short.
     - row residue_window (0.263 LSB); decision_window listed
   * - R19
     - The interface table let the input move before the input switches open and let BLANK be a
       pulse.
     - wrong digits, no calibration
     - Rows give the hold time and six cycles.
     - README, section Interfaces
