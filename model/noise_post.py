"""Input-referred noise estimate from the noise bench: .noise of stages 1 to 3 and sampled kT/C.

ngspice has no periodic noise analysis, so this is an estimate. Each stage adds the kT/C
that its top plates sample, 2kT/Ct differential, referred to its input by Cs/Ct, and its
amplifier's integrated output noise over its gain. Stages 4 to 6 are taken as copies of
stage 3. Every term is divided by the gain ahead of its stage.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .runs import read_log, report, run_folder

BOLTZMANN = 1.380649e-23
CS = {1: 0.48e-12, 2: 0.32e-12, 3: 0.16e-12}     # sampling capacitor a side


def main(folder, temperature_c):
    log = read_log(Path(folder) / "run.log")
    kt = BOLTZMANN * (273.15 + temperature_c)
    terms, ahead = {}, 1.0
    for stage in (1, 2, 3, 4, 5, 6):
        cell = min(stage, 3)
        gain, share = log[f"gain{cell}"], log[f"share{cell}"]
        total = CS[cell] / share
        sampled = np.sqrt(2 * kt * total) / CS[cell]
        amplifier = log[f"amp{cell}_out_v"] / gain
        terms[f"sampling{stage}"] = 1e6 * sampled / ahead
        terms[f"amplifier{stage}"] = 1e6 * amplifier / ahead
        ahead *= gain
    noise = measure.noise_uv(terms)
    report({f"{name}_uv": f"{value:.1f}" for name, value in terms.items()} | {"noise_uv": f"{noise:.1f}"})
    return 0


if __name__ == "__main__":
    if "SIGNOFF_TEMP" not in os.environ:
        sys.exit("noise_post: needs SIGNOFF_TEMP, the corner's temperature")
    sys.exit(main(run_folder("noise_post"), float(os.environ["SIGNOFF_TEMP"])))
