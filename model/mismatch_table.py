"""Table of the converter's mismatch samples, from the post logs that `make mismatch` leaves."""

import re
import sys
from pathlib import Path

from .runs import read_log

COLUMNS = ("code_error_lsb", "calibration_loaded", "cal_fault", "point_a1", "point_a2",
           "stage_gain1", "stage_gain2", "aperture_delay_ps")


def sample_number(folder):
    match = re.fullmatch(r"\w+_sample_(\d+)", folder.name)
    if not match:
        raise ValueError(f"{folder} is not a sample's run folder")
    return int(match[1])


def table(root):
    folders = sorted(Path(root).glob("spec/converter/*_sample_*"), key=sample_number)
    if not folders:
        raise ValueError(f"no converter sample under {root}")
    lines = ["| Sample | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for folder in folders:
        post = folder / "post.log"
        if not post.exists():
            raise ValueError(f"{post} is missing, so that sample's run did not finish")
        figures = read_log(post)
        missing = [name for name in COLUMNS if name not in figures]
        if missing:
            raise ValueError(f"{post} lacks {', '.join(missing)}")
        lines.append(f"| {sample_number(folder)} | " + " | ".join(f"{figures[name]:g}" for name in COLUMNS) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.mismatch_table RUN_FOLDER")
    print(table(sys.argv[1]))
