"""Plot of the converter bench's codes against ideal quantisation."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, output):
    table = np.loadtxt(Path(folder) / "converter_codes.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.size == 0:
        raise SystemExit(f"{folder}: no codes to plot")
    sample, ideal, dout = table[:, 0], table[:, 2], table[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 1])
    top.plot(sample, ideal, "o", mfc="none", label="ideal quantisation")
    top.plot(sample, dout, "x", label="DOUT")
    top.set_ylabel("code")
    top.legend(loc="upper right")
    bottom.stem(sample, dout - ideal)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sample")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m model.plot_codes RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
