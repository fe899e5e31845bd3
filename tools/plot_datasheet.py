"""Plots for doc/datasheet.rst from the run folders of one signoff run.

usage: python3 tools/plot_datasheet.py RUN_FOLDER
RUN_FOLDER is build/signoff/column after `signoff run signoff/column.toml`. The plots are
code against popcount and the margin at each conversion's closest decision against its level,
both at 500 kS/s at every corner, and power against conversion rate.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RATES = {"conversion_50k": 50, "conversion_500k": 500, "conversion_1m": 1000}
ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"


def fail(message):
    sys.exit(f"plot_datasheet: {message}")


def parameter(deck, name):
    """A .param of the run's deck, such as the corner's vdd."""
    found = re.findall(rf"^\.param {name}=(\S+)$", deck.read_text(), re.MULTILINE)
    if len(set(found)) != 1:
        fail(f"{deck} gives .param {name} as {found}")
    return found[0]


def table(script, run, bench, corner, name):
    """Runs a measurement of meas/ on one run's wave and reads the table that it writes."""
    folder = run / "spec" / bench / corner
    deck = folder / "run.sp"
    out = ROOT / "build" / "plots" / f"{name}_{bench}_{corner}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["tclsh", str(ROOT / "meas" / script), "--wave", str(folder / "conversion.txt"),
               "--levels", str(ROOT / "tests" / "cases" / bench / "levels.txt"),
               "--vdd", parameter(deck, "vdd"), "--table", str(out)]
    if script == "margin.tcl":
        command += ["--vref", parameter(deck, "vref")]
    subprocess.run(command, check=True, capture_output=True)
    with open(out) as handle:
        return list(csv.DictReader(handle))


def power_uw(run, bench, corner):
    """The power that the run's deck printed, or None where the bench has no such corner."""
    log = run / "spec" / bench / corner / "run.log"
    if not log.exists():
        return None
    found = re.findall(r"^power_uw = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        fail(f"{log} prints power_uw {len(found)} times")
    return float(found[0])


def code_against_popcount(run):
    figure, axes = plt.subplots(figsize=(4.2, 3.6), dpi=110)
    axes.plot([0, 16], [0, 16], color="0.8", linewidth=1)
    counts = set()
    for offset, corner in enumerate(CORNERS):
        rows = table("code_error.tcl", run, "conversion_500k", corner, "codes")
        counts.add(len(rows))
        shift = (offset - 2) * 0.08
        axes.plot([int(row["n"]) + shift for row in rows], [int(row["code"]) for row in rows],
                  "o", markersize=3, label=corner)
    if len(counts) != 1:
        fail(f"the corners hold {sorted(counts)} conversions")
    axes.set_xlabel("popcount n")
    axes.set_ylabel("code")
    axes.set_title(f"500 kS/s, extracted array, {counts.pop()} conversions a corner", fontsize=9)
    axes.set_xticks(range(0, 17, 2))
    axes.set_yticks(range(0, 17, 2))
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "code_against_popcount.png")


def margin_against_level(run):
    figure, axes = plt.subplots(figsize=(4.2, 3.6), dpi=110)
    for offset, corner in enumerate(CORNERS):
        rows = table("margin.tcl", run, "conversion_500k", corner, "margins")
        shift = (offset - 2) * 0.08
        axes.plot([int(row["n"]) + shift for row in rows], [float(row["margin_lsb"]) for row in rows],
                  "o", markersize=3, label=corner)
    axes.axhline(0.4, color="0.5", linewidth=1, linestyle="--")
    axes.set_xlabel("popcount n")
    axes.set_ylabel("margin at the closest decision (LSB)")
    axes.set_title("500 kS/s, extracted array, without mismatch", fontsize=9)
    axes.set_xticks(range(0, 17, 2))
    axes.set_ylim(0.35, 0.5)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "margin_against_level.png")


def power_against_rate(run):
    figure, axes = plt.subplots(figsize=(4.2, 3.6), dpi=110)
    for corner in CORNERS:
        points = [(rate, power_uw(run, bench, corner)) for bench, rate in RATES.items()]
        points = [(rate, power) for rate, power in points if power is not None]
        if not points:
            fail(f"no conversion bench ran at {corner}")
        axes.plot([rate for rate, _ in points], [power for _, power in points],
                  "o-", markersize=3, linewidth=1, label=corner)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("conversion rate (kS/s)")
    axes.set_ylabel("power, pin buffers included (uW)")
    axes.set_title("extracted array, every conversion bench", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(PLOTS / "power_against_rate.png")


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 tools/plot_datasheet.py RUN_FOLDER")
    run = Path(sys.argv[1])
    if not (run / "spec").is_dir():
        fail(f"{run} has no spec folder")
    code_against_popcount(run)
    margin_against_level(run)
    power_against_rate(run)


if __name__ == "__main__":
    main()
