"""Figures of the residue benches: stage 1 against the calibration's own two-segment fit."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, residue_levels
from .residue_levels import EDGE_0, PERIOD, POINT_CYCLES
from .runs import read_log, read_waves, report


def main(folder, level_set):
    folder = Path(folder)
    level_cycles = residue_levels.level_cycles(level_set)
    supply = read_log(folder / "run.log")["supply"]
    waves = read_waves(folder / "waves.txt")
    time = waves["time"]
    vin = waves["v(inp)"] - waves["v(inn)"]
    residue = waves["v(o1p)"] - waves["v(o1n)"]

    # stage 1 samples at the fall of ph1e in its cycle; stage 2 takes the residue at
    # the fall of ph2e, just after the next rising edge
    sampled = measure.crossings(time, waves["v(ph1e)"], supply / 2, "fall")
    taken = measure.crossings(time, waves["v(ph2e)"], supply / 2, "fall")
    level = {int(np.floor((t - EDGE_0) / PERIOD)): float(np.interp(t, time, vin)) for t in sampled}
    cycle_of = lambda t: int(np.floor((t - EDGE_0) / PERIOD)) - 1
    out = {cycle_of(t): float(np.interp(t, time, residue)) for t in taken}
    up = {cycle_of(t): float(np.interp(t, time, waves["v(c1u)"])) > supply / 2 for t in taken}
    down = {cycle_of(t): float(np.interp(t, time, waves["v(c1d)"])) > supply / 2 for t in taken}

    missing = [c for c in (*POINT_CYCLES, *level_cycles) if c not in out or c not in level]
    if missing:
        raise ValueError(f"no sample or residue in cycles {missing[:5]}")
    held = [c for c in POINT_CYCLES if up[c] or down[c]]
    if held:
        raise ValueError(f"stage 1 decided in steered cycles {held}, so its comparators were not held")

    point_a, point_b, point_c = (out[c] for c in POINT_CYCLES)
    levels = np.array([level[c] for c in level_cycles])
    digits = np.array([int(up[c]) - int(down[c]) for c in level_cycles])
    residues = np.array([out[c] for c in level_cycles])
    errors = measure.two_segment_fit_errors(levels, digits, residues, point_a, point_b, point_c)
    worst = int(np.argmax(np.abs(errors)))

    # each window must show its own threshold with levels well past it on both sides
    if level_set == "window":
        lower = slice(0, len(residue_levels.LOWER_WINDOW))
        upper = slice(lower.stop, None)
        threshold_down = measure.digit_step(levels[lower], digits[lower], -1, 0, residue_levels.MARGIN)
        threshold_up = measure.digit_step(levels[upper], digits[upper], 0, 1, residue_levels.MARGIN)
    else:
        threshold_down, threshold_up = measure.decision_thresholds(levels, digits)

    report({
        "fit_error_lsb": f"{np.max(np.abs(errors)):.4f}",
        "worst_level_mv": f"{levels[worst] * 1e3:.2f}",
        "worst_error_lsb": f"{errors[worst]:.4f}",
        "worst_digit": int(digits[worst]),
        "point_a_v": f"{point_a:.5f}",
        "point_b_v": f"{point_b:.5f}",
        "point_c_v": f"{point_c:.5f}",
        "stage_gain": f"{(point_b - point_c) / 0.25:.4f}",
        "codes_up": int(np.sum(digits == 1)),
        "codes_down": int(np.sum(digits == -1)),
        "threshold_up_mv": f"{threshold_up * 1e3:.2f}",
        "threshold_down_mv": f"{threshold_down * 1e3:.2f}",
    })
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m model.residue_post")
    parser.add_argument("--levels", choices=sorted(residue_levels.LEVEL_SETS), default="staircase")
    parser.add_argument("folder", nargs="?", help="the run folder, where $SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        parser.error("set SIGNOFF_DIR or give the run folder")
    sys.exit(main(folder, arguments.levels))
