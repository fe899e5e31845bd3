"""Plots for doc/datasheet.rst from the run folders of one signoff run.

usage: python3 tools/plot_datasheet.py RUN_FOLDER
RUN_FOLDER is build/signoff/column after `signoff run signoff/column.toml`. The plots are
code against popcount and the margin at each conversion's closest decision against its level,
both at 500 kS/s at every corner, the margin beside three sigma of the comparator's offset where
comparator_offset ran, and the power of the column and of its pin buffers at 500 kS/s and 50 kS/s.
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
POWER_BENCHES = {"conversion_500k": ("500 kS/s", 1.5), "conversion_50k": ("50 kS/s", 0.2)}
COLOURS = dict(zip(CORNERS, ["C0", "C1", "C2", "C3", "C4"]))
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


def printed(log, name):
    """A figure that a run printed once as 'name = value', or None where the run is absent."""
    if not log.exists():
        return None
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        fail(f"{log} prints {name} {len(found)} times")
    return float(found[0])


def offset_sigma_mv(run, corner):
    """Sample standard deviation of comparator_offset's samples at a corner, or None if it did not run."""
    folders = sorted((run / "spec" / "comparator_offset").glob(f"{corner}_sample_*"))
    if not folders:
        return None
    offsets = [printed(folder / "run.log", "offset_mv") for folder in folders]
    if None in offsets:
        fail(f"a sample of comparator_offset at {corner} has no run.log")
    mean = sum(offsets) / len(offsets)
    return (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5, len(offsets)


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
    figure, axes = plt.subplots(figsize=(4.6, 3.8), dpi=110)
    for offset, corner in enumerate(CORNERS):
        rows = table("margin.tcl", run, "conversion_500k", corner, "margins")
        shift = (offset - 2) * 0.08
        axes.plot([int(row["n"]) + shift for row in rows], [float(row["margin_lsb"]) for row in rows],
                  "o", markersize=3, color=COLOURS[corner], label=corner)
        sigma = offset_sigma_mv(run, corner)
        if sigma is None:
            continue
        lsb_mv = printed(run / "spec" / "conversion_500k" / corner / "post.log", "lsb_mv")
        if lsb_mv is None:
            fail(f"conversion_500k at {corner} has no post.log")
        axes.axhline(3 * sigma[0] / lsb_mv, color=COLOURS[corner], linewidth=1, linestyle=":",
                     label=f"3 sigma of offset, {corner} ({sigma[1]} samples)")
    axes.axhline(0.4, color="0.5", linewidth=1, linestyle="--", label="margin row, 0.4 LSB")
    axes.set_xlabel("popcount n")
    axes.set_ylabel("margin at the closest decision (LSB)")
    axes.set_title("500 kS/s, extracted array, without mismatch", fontsize=9)
    axes.set_xticks(range(0, 17, 2))
    axes.set_ylim(0.0, 0.55)
    axes.legend(fontsize=6, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "margin_against_level.png")


def power_split(run):
    figure, panels = plt.subplots(1, 2, figsize=(6.0, 3.4), dpi=110)
    for axes, (bench, (rate, limit)) in zip(panels, POWER_BENCHES.items()):
        corners = []
        for corner in CORNERS:
            log = run / "spec" / bench / corner / "run.log"
            column = printed(log, "power_column_uw")
            pins = printed(log, "power_pins_uw")
            if column is not None and pins is not None:
                corners.append((corner, column, pins))
        if not corners:
            fail(f"{bench} printed no power at any corner")
        places = range(len(corners))
        axes.bar(places, [column for _, column, _ in corners], color="C0", label="column (VDD, VREF)")
        axes.bar(places, [pins for _, _, pins in corners], bottom=[column for _, column, _ in corners],
                 color="C1", label="pin buffers")
        axes.axhline(limit, color="0.3", linewidth=1, linestyle="--", label=f"limit at tt, {limit} uW")
        axes.set_xticks(list(places))
        axes.set_xticklabels([corner for corner, _, _ in corners], fontsize=7)
        axes.set_title(f"{rate}, extracted array", fontsize=9)
        axes.set_ylabel("power (uW)")
        axes.legend(fontsize=6, loc="upper left")
        axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(PLOTS / "power_split.png")


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 tools/plot_datasheet.py RUN_FOLDER")
    run = Path(sys.argv[1])
    if not (run / "spec").is_dir():
        fail(f"{run} has no spec folder")
    code_against_popcount(run)
    margin_against_level(run)
    power_split(run)


if __name__ == "__main__":
    main()
