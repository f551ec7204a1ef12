"""Writes benches/residue_levels.inc, the residue bench's input staircase.

Cycles 0 to 2 carry the three steered calibration samples, so the input rests at
mid-scale; cycles 3 to 67 step through 65 levels from -Vref to +Vref. Each level is
set 1 ns before its cycle's rising edge, with 100 ps edges.
"""

import numpy as np

PERIOD = 8e-9
EDGE_0 = 17.05e-9
EDGE = 100e-12
LEVELS = np.linspace(-0.5, 0.5, 65)


def staircase():
    steps = [0.0] * 3 + list(LEVELS) + [0.0]
    points = [(0.0, 0.0)]
    for cycle, level in enumerate(steps):
        start = EDGE_0 + cycle * PERIOD - 1e-9
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return points


def main():
    lines = ["* residue bench input staircase, written by benches/residue_levels.py; do not edit"]
    for name, sign in (("vstep_p", 1), ("vstep_n", -1)):
        lines.append(f"{name} s{name[-1]} 0 pwl(")
        lines += [f"+ {time:.6e} {0.9 + sign * level / 2:.6f}" for time, level in staircase()]
        lines.append("+ )")
    with open("benches/residue_levels.inc", "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
