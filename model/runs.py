"""Readers of the files that a bench's run leaves in its folder."""

import os
import re
import sys
from pathlib import Path

import numpy as np


def run_folder(script):
    """The run folder from $SIGNOFF_DIR, or the first argument when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit(f"{script}: set SIGNOFF_DIR or give the run folder")
    return Path(folder)


def report(figures):
    """Prints each figure as the line 'name = value' that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value}")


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
    """Output words, correction parameters, measured point sets and aligned digits from the logic's trace."""
    words, cals, points, digits = [], [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if fields and fields[0] == "word" and len(fields) == 5:
            words.append([float(fields[1])] + [int(field) for field in fields[2:]])
        elif fields and fields[0] == "cal" and len(fields) == 6:
            cals.append([float(fields[1])] + [int(field) for field in fields[2:]])
        elif fields and fields[0] == "points" and len(fields) == 6 and fields[1] in ("1", "2"):
            points.append([int(fields[1]), float(fields[2])] + [int(field) for field in fields[3:]])
        elif fields and fields[0] == "digits" and len(fields) == 10:
            digits.append([float(fields[1])] + [int(field) for field in fields[2:]])
        else:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
    if not words:
        raise ValueError(f"{path} holds no output word")
    return (np.array(words), np.array(cals).reshape(-1, 5), np.array(points).reshape(-1, 5),
            np.array(digits).reshape(-1, 9))


def read_waves(path):
    rows = Path(path).read_text().splitlines()
    names = rows[0].split()
    data = np.loadtxt(rows[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names against {data.shape} values")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}
