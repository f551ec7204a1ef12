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
from .converter_post import read_log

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
    for name, value in terms.items():
        print(f"{name}_uv = {value:.1f}")
    print(f"noise_uv = {noise:.1f}")
    return 0


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder or "SIGNOFF_TEMP" not in os.environ:
        sys.exit("noise_post: needs SIGNOFF_DIR and SIGNOFF_TEMP")
    sys.exit(main(folder, float(os.environ["SIGNOFF_TEMP"])))
