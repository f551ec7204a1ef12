"""Figures of the converter bench, from the files its run left in $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

from . import measure, netlist
from .runs import read_log, read_trace, read_waves, report, run_folder

# Bench timing, as set in benches/converter.sp
PERIOD = 8e-9
EDGE_0 = 17.05e-9          # rising clock edge that starts cycle 0, the first blanking cycle
LATENCY = 6                # a word leaves the logic six rising edges after its sample's cycle starts
FIRST_JUDGED = 24
B0 = {1: 256, 2: 128}      # ideal inner half-spans at a gain of 2, in eighths of an LSB
RESET_INNER = {1: 247, 2: 124}   # the logic's reset values, at the nominal gain of 1.93


def main(folder):
    folder = Path(folder)
    log = read_log(folder / "run.log")
    supply = log["supply"]
    words, cals, points, _ = read_trace(folder / "codes.txt")
    waves = read_waves(folder / "waves.txt")
    time = waves["time"]
    vdiff = waves["v(inp)"] - waves["v(inn)"]

    # sampling instants: the fall of the early phase in each cycle
    instants = measure.crossings(time, waves["v(xcore.ph1e)"], supply / 2, "fall")
    cycle_of_instant = np.floor((instants - EDGE_0) / PERIOD).astype(int)
    instant = dict(zip(cycle_of_instant, instants))

    # words: each trace line is taken half a period after the edge that set it
    cycle_of_word = np.rint((words[:, 0] * 1e-9 - EDGE_0 - PERIOD / 2) / PERIOD).astype(int)
    sample = cycle_of_word - LATENCY
    judged = [(s, code) for s, code, valid in zip(sample, words[:, 1], words[:, 2])
              if valid and s >= FIRST_JUDGED and s in instant]
    if len(judged) < 40:
        raise ValueError(f"only {len(judged)} valid words from cycle {FIRST_JUDGED}")
    samples = np.array([s for s, _ in judged])
    codes = np.array([code for _, code in judged])
    instants = np.array([instant[s] for s in samples])
    delay = measure.aperture_delay(time, vdiff, instants, codes)
    held = np.interp(instants - delay, time, vdiff)
    ideal = measure.ideal_codes(held)
    error = measure.code_error_lsb(codes, ideal)
    worst = int(np.argmax(np.abs(codes - ideal)))

    # power from the supply and every bench level, each at the voltage the run measured
    sources = {"vdd": (supply, log["i_vdd"])}
    for name in ("vrefp", "vrefn", "vtop", "vcal0", "vcal1", "vcal2"):
        sources[name] = (log[f"v_{name}"], log[f"i_{name}"])
    sources["ibias"] = (log["v_ibias"], -20e-6)
    power = measure.average_power_mw(sources)

    # transistors as designed: drawn cells come extracted into the run, finger by finger,
    # so the leaves are counted from their schematics
    mos = netlist.mos_count(folder / "run.sp", *sorted(Path("spice").glob("*.sp")))

    if cals.size == 0:
        raise ValueError("the trace holds no calibration parameters")
    final = cals[-1]
    loaded = int(final[2] != RESET_INNER[2] or final[4] != RESET_INNER[1] or final[1] != 0 or final[3] != 0)

    # point a of each stage as the back end saw it, in eighths of an output LSB
    point_a = {}
    for stage in (1, 2):
        sets = points[points[:, 0] == stage]
        if sets.size == 0:
            raise ValueError(f"the trace holds no point set of stage {stage}")
        point_a[stage] = int(sets[-1, 2])

    table = np.column_stack([samples, held, ideal, codes])
    np.savetxt(folder / "converter_codes.csv", table, fmt=["%d", "%.6f", "%d", "%d"], delimiter=",",
               header="sample,vin_diff_v,ideal,dout", comments="")

    report({
        "code_error_lsb": f"{error:g}",
        "worst_sample": int(samples[worst]),
        "worst_error_lsb": int(codes[worst] - ideal[worst]),
        "worst_input_mv": f"{held[worst] * 1e3:.2f}",
        "aperture_delay_ps": f"{delay * 1e12:.0f}",
        "power_mw": f"{power:.4f}",
        "mos_count": mos,
        "judged_words": len(codes),
        "calibration_loaded": loaded,
        "cal_fault": int(words[-1, 3]),
        "stage_gain1": f"{2 * final[4] / B0[1]:.4f}",
        "stage_gain2": f"{2 * final[2] / B0[2]:.4f}",
        "point_a1": point_a[1],
        "point_a2": point_a[2],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main(run_folder("converter_post")))
