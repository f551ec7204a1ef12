"""Figures of the converter bench, from the files its run left in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist

# Bench timing, as set in benches/converter.sp
PERIOD = 8e-9
EDGE_0 = 17.05e-9          # rising clock edge that starts cycle 0, the first blanking cycle
LATENCY = 6                # a word leaves the logic six rising edges after its sample's cycle starts
FIRST_JUDGED = 24
B0 = {1: 256, 2: 128}      # nominal inner half-spans in eighths of an LSB


def read_log(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


def read_trace(path):
    words, cals = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if fields and fields[0] == "word" and len(fields) == 5:
            words.append([float(fields[1])] + [int(field) for field in fields[2:]])
        elif fields and fields[0] == "cal" and len(fields) == 6:
            cals.append([float(fields[1])] + [int(field) for field in fields[2:]])
        else:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
    if not words:
        raise ValueError(f"{path} holds no output word")
    return np.array(words), np.array(cals).reshape(-1, 5)


def read_waves(path):
    rows = Path(path).read_text().splitlines()
    names = rows[0].split()
    data = np.loadtxt(rows[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names against {data.shape} values")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def main(folder):
    folder = Path(folder)
    log = read_log(folder / "run.log")
    supply = log["supply"]
    words, cals = read_trace(folder / "codes.txt")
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

    # power from the supply and every bench level
    sources = {"vdd": (supply, log["i_vdd"])}
    for name, volts in (("vrefp", 1.4), ("vrefn", 0.4), ("vtop", 1.0), ("vcal0", 0.3), ("vcal1", 0.425), ("vcal2", 0.55)):
        sources[name] = (volts, log[f"i_{name}"])
    sources["ibias"] = (log["v_ibias"], -20e-6)
    power = measure.average_power_mw(sources)

    mos = netlist.mos_count(folder / "run.sp", folder / "cells.spice")

    if cals.size == 0:
        raise ValueError("the trace holds no calibration parameters")
    final = cals[-1]
    loaded = int(final[2] != B0[2] or final[4] != B0[1] or final[1] != 0 or final[3] != 0)

    table = np.column_stack([samples, held, ideal, codes])
    np.savetxt(folder / "converter_codes.csv", table, fmt=["%d", "%.6f", "%d", "%d"], delimiter=",",
               header="sample,vin_diff_v,ideal,dout", comments="")

    print(f"code_error_lsb = {error:g}")
    print(f"aperture_delay_ps = {delay * 1e12:.0f}")
    print(f"power_mw = {power:.4f}")
    print(f"mos_count = {mos}")
    print(f"judged_words = {len(codes)}")
    print(f"calibration_loaded = {loaded}")
    print(f"cal_fault = {int(words[-1, 3])}")
    print(f"stage_gain1 = {2 * final[4] / B0[1]:.4f}")
    print(f"stage_gain2 = {2 * final[2] / B0[2]:.4f}")
    return 0


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("converter_post: set SIGNOFF_DIR or give the run folder")
    sys.exit(main(folder))
