#!/usr/bin/env python3
"""Datasheet curves from the run folders of one signoff run."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def figure(width=5.0, height=3.2):
    plot = plt.figure(figsize=(width, height), dpi=110)
    return plot, plot.add_subplot(1, 1, 1)


def printed(log, name):
    found = re.search(rf"^{name} = ({NUMBER})$", log.read_text(), re.M)
    if not found:
        raise SystemExit(f"{log}: no {name}")
    return float(found[1])


def deadtime_curves(spec, out):
    plot, axes = figure()
    for corner in CORNERS:
        folder = spec / "model" / corner
        with open(folder / "model_curve.csv") as handle:
            rows = list(csv.DictReader(handle))
        codes = [int(row["code"]) for row in rows]
        axes.plot(codes, [float(row["deadtime_ns"]) for row in rows], color=COLOURS[corner], label=f"{corner}, model")
        log = folder / "command.log"
        transistor = [printed(log, f"transistor_code{code}_ns") for code in (0, 16, 31)]
        axes.plot([0, 16, 31], transistor, "o", color=COLOURS[corner], fillstyle="none")
    axes.axhline(40.0, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("dead time (ns)")
    axes.set_title("Dead time against code: model lines, transistor circles", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(out / "datasheet_deadtime.png")


def quench_transient(spec, out):
    rows = [line.split() for line in (spec / "quench" / "tt" / "quench_wave.txt").read_text().splitlines() if line.strip()]
    start, stop = 0.999e-6, 1.004e-6
    picked = [row for row in rows if start <= float(row[0]) <= stop]
    if not picked:
        raise SystemExit("quench_wave.txt holds no points around the isolated photon")
    time = [(float(row[0]) - 1e-6) * 1e9 for row in picked]
    plot, axes = figure()
    axes.plot(time, [float(row[5]) for row in picked], color="black", label="anode (V)")
    axes.plot(time, [float(row[1]) for row in picked], color="tab:blue", label="excess bias (V)")
    current = axes.twinx()
    current.plot(time, [float(row[3]) for row in picked], color="tab:red", label="SPAD current (mA)")
    axes.set_xlabel("time from the photon (ns)")
    axes.set_ylabel("V")
    current.set_ylabel("mA", color="tab:red")
    axes.set_title("Quench of an isolated photon, tt", fontsize=9)
    lines = axes.get_lines() + current.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="center right")
    axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(out / "datasheet_quench.png")


def column_delays(log):
    """Delays of the eight positions from the column bench's printed table, in ns."""
    delays = {}
    # ngspice prints the transient's time beside the vectors: index, time, delays, widths
    for index, delay in re.findall(rf"^(\d)[ \t]+{NUMBER}[ \t]+({NUMBER})[ \t]+{NUMBER}[ \t]*$", log.read_text(), re.M):
        delays[int(index)] = float(delay) * 1e9
    if sorted(delays) != list(range(8)):
        raise SystemExit(f"{log}: no table of eight delays")
    return [delays[index] for index in range(8)]


def spread(spec, out):
    plot, axes = figure()
    for corner in CORNERS:
        runs = sorted((spec / "column").glob(f"{corner}_sample_*"))
        if not runs:
            raise SystemExit(f"no column runs at {corner}")
        for number, run in enumerate(runs):
            delays = column_delays(run / "run.log")
            mean = sum(delays) / len(delays)
            axes.plot(range(8), [(delay - mean) * 1e3 for delay in delays], marker=".", color=COLOURS[corner],
                      linewidth=0.7, label=corner if number == 0 else None)
    axes.set_xlabel("position on the column")
    axes.set_ylabel("delay from the run's mean (ps)")
    axes.set_title("Photon-to-event delay over the eight positions, 5 samples a corner", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(out / "datasheet_spread.png")


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gannet_quench") / "spec"
    out = Path("doc")
    print(f"plots: reading {spec}")
    deadtime_curves(spec, out)
    print("plots: wrote doc/datasheet_deadtime.png")
    quench_transient(spec, out)
    print("plots: wrote doc/datasheet_quench.png")
    spread(spec, out)
    print("plots: wrote doc/datasheet_spread.png")


if __name__ == "__main__":
    main()
