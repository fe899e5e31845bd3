"""Plots for doc/datasheet.rst from the tables of one signoff run.

usage: python3 tools/plot_datasheet.py RUN_FOLDER
RUN_FOLDER is build/signoff/column after `signoff run signoff/column.toml`.
"""

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = {"tt": 1.20, "ss_cold": 1.08, "ff_hot": 1.32, "sf_cold": 1.08, "fs_hot": 1.08}
ROOT = Path(__file__).resolve().parent.parent


def conversions(run, bench, corner):
    wave = run / "spec" / bench / corner / "conversion.txt"
    table = ROOT / "build" / f"{bench}_{corner}.csv"
    subprocess.run(
        ["tclsh", str(ROOT / "meas" / "code_error.tcl"), "--wave", str(wave),
         "--levels", str(ROOT / "tests" / "cases" / bench / "levels.txt"),
         "--vdd", str(CORNERS[corner]), "--table", str(table)],
        check=True, capture_output=True)
    with open(table) as handle:
        return [(int(row["n"]), int(row["code"])) for row in csv.DictReader(handle)]


def main():
    run = Path(sys.argv[1])
    figure, axes = plt.subplots(figsize=(4.2, 3.6), dpi=110)
    axes.plot([0, 16], [0, 16], color="0.8", linewidth=1)
    counts = set()
    for offset, corner in enumerate(CORNERS):
        points = conversions(run, "conversion_500k", corner)
        counts.add(len(points))
        shift = (offset - 2) * 0.08
        axes.plot([n + shift for n, _ in points], [code for _, code in points],
                  "o", markersize=3, label=corner)
    axes.set_xlabel("popcount n")
    axes.set_ylabel("code")
    if len(counts) != 1:
        sys.exit(f"plot_datasheet: the corners hold {sorted(counts)} conversions")
    axes.set_title(f"500 kS/s, extracted array, {counts.pop()} conversions a corner", fontsize=9)
    axes.set_xticks(range(0, 17, 2))
    axes.set_yticks(range(0, 17, 2))
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "code_against_popcount.png")


if __name__ == "__main__":
    main()
