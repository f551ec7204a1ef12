"""Input levels of the residue benches; `python3 -m model.residue_levels` writes their staircases."""

import numpy as np

PERIOD = 8e-9
EDGE_0 = 17.05e-9
EDGE = 100e-12
POINT_CYCLES = (0, 1, 2)

# full range, 65 levels
STAIRCASE = np.linspace(-0.5, 0.5, 65)

# through the two stage-1 thresholds, 0.25 mV apart
LOWER_WINDOW = np.arange(-140, -116 + 0.125, 0.25) * 1e-3
UPPER_WINDOW = np.arange(116, 140 + 0.125, 0.25) * 1e-3
MARGIN = 4e-3

LEVEL_SETS = {
    "staircase": STAIRCASE,
    "window": np.concatenate([LOWER_WINDOW, UPPER_WINDOW]),
}
FILES = {
    "staircase": ("benches/residue_levels.inc", "residue bench input staircase"),
    "window": ("benches/residue_window_levels.inc", "residue window bench input staircase"),
}


def level_cycles(name):
    """The cycles that hold the levels of one set, in the order the levels are applied."""
    first = len(POINT_CYCLES)
    return range(first, first + len(LEVEL_SETS[name]))


def staircase(levels):
    steps = [0.0] * len(POINT_CYCLES) + list(levels) + [0.0]
    points = [(0.0, 0.0)]
    for cycle, level in enumerate(steps):
        start = EDGE_0 + cycle * PERIOD - 1e-9
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return points


def write(name):
    path, title = FILES[name]
    lines = [f"* {title}, written by model/residue_levels.py; do not edit"]
    for source, sign in (("vstep_p", 1), ("vstep_n", -1)):
        lines.append(f"{source} s{source[-1]} 0 pwl(")
        lines += [f"+ {time:.6e} {0.9 + sign * level / 2:.6f}" for time, level in staircase(LEVEL_SETS[name])]
        lines.append("+ )")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def main():
    for name in LEVEL_SETS:
        write(name)


if __name__ == "__main__":
    main()
