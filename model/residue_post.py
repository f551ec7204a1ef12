"""Figures of the residue bench: stage 1 against the calibration's own two-segment fit."""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .runs import read_log, read_waves, report, run_folder

PERIOD = 8e-9
EDGE_0 = 17.05e-9
POINT_CYCLES = (0, 1, 2)          # steered samples a, b, c
LEVEL_CYCLES = range(3, 68)       # 65 levels


def main(folder):
    folder = Path(folder)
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

    missing = [c for c in (*POINT_CYCLES, *LEVEL_CYCLES) if c not in out or c not in level]
    if missing:
        raise ValueError(f"no sample or residue in cycles {missing[:5]}")
    held = [c for c in POINT_CYCLES if up[c] or down[c]]
    if held:
        raise ValueError(f"stage 1 decided in steered cycles {held}, so its comparators were not held")

    point_a, point_b, point_c = (out[c] for c in POINT_CYCLES)
    levels = np.array([level[c] for c in LEVEL_CYCLES])
    digits = np.array([int(up[c]) - int(down[c]) for c in LEVEL_CYCLES])
    residues = np.array([out[c] for c in LEVEL_CYCLES])
    error = measure.two_segment_fit_error(levels, digits, residues, point_a, point_b, point_c)
    threshold_down, threshold_up = measure.decision_thresholds(levels, digits)

    report({
        "fit_error_lsb": f"{error:.4f}",
        "point_a_v": f"{point_a:.5f}",
        "point_b_v": f"{point_b:.5f}",
        "point_c_v": f"{point_c:.5f}",
        "stage_gain": f"{(point_b - point_c) / 0.25:.4f}",
        "codes_up": int(np.sum(digits == 1)),
        "codes_down": int(np.sum(digits == -1)),
        "threshold_up_mv": f"{threshold_up * 1e3:.1f}",
        "threshold_down_mv": f"{threshold_down * 1e3:.1f}",
    })
    return 0


if __name__ == "__main__":
    sys.exit(main(run_folder("residue_post")))
