#!/usr/bin/env python3
"""Guest-rail trim curves"""

import json
import sys
from collections import Counter
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "guest_rail" / "spec" / "trim"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET = 0.9
ROW_BAND = 0.01


def fail(message):
    raise SystemExit(f"plot_trim: {message}")


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def records(folder):
    """Every trim.json under a run folder, one a corner and sample."""
    if not folder.is_dir():
        fail(f"{shown(folder)} is not a folder; run the trim bench first ('make trim' or 'signoff run')")
    found = []
    for path in sorted(folder.rglob("trim.json")):
        record = json.loads(path.read_text())
        found.append(record)
        print(f"plot_trim: read {shown(path)}: {record['corner']} seed {record['seed'] or 'none'}, code {record['code']}")
    if not found:
        fail(f"no trim.json under {shown(folder)}")
    order = {corner: index for index, corner in enumerate(CORNERS)}
    found.sort(key=lambda record: (order.get(record["corner"], len(CORNERS)), record["corner"], int(record["seed"] or 0)))

    # Name the runs that left no record, since a failed sample is missing from both plots
    ran = {path.parent for path in folder.rglob("command.log")}
    recorded = {path.parent for path in folder.rglob("trim.json")}
    for run in sorted(ran - recorded):
        print(f"plot_trim: note: {shown(run)} left no trim.json, so it is not drawn")
    return found


def save(figure, name):
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_trim: wrote {shown(path)}")


def colour(corner):
    return {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}.get(corner, "tab:grey")


# Trimmed VREF against temperature, every sample
def plot_temperature(found):
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    labelled = set()
    for record in found:
        corner = record["corner"]
        label = None if corner in labelled else f"{corner} ({sum(r['corner'] == corner for r in found)} samples)"
        labelled.add(corner)
        axes.plot(record["temperatures"], np.array(record["vref_1v8"]) * 1e3, marker="o", markersize=3,
                  linewidth=0.8, alpha=0.7, color=colour(corner), label=label)
    for side in (-1, 1):
        axes.axhline(TARGET * (1 + side * ROW_BAND) * 1e3, color="grey", linestyle="--", linewidth=0.7)
    axes.axhline(TARGET * 1e3, color="grey", linewidth=0.5)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF at 1.8 V and zero load after the trim at 27 C, schematic reference (dashed: 1 %)",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "vref_temperature.png")


# Chosen codes, stacked by corner
def plot_codes(found):
    codes = np.arange(32)
    corners = [corner for corner in CORNERS if any(r["corner"] == corner for r in found)]
    corners += sorted({r["corner"] for r in found} - set(corners))
    figure, axes = plt.subplots(figsize=(7, 3.0), dpi=100)
    bottom = np.zeros(codes.size)
    for corner in corners:
        counts = Counter(r["code"] for r in found if r["corner"] == corner)
        heights = np.array([counts.get(code, 0) for code in codes])
        axes.bar(codes, heights, bottom=bottom, color=colour(corner), label=corner, width=0.8)
        bottom += heights
    axes.axvline(16, color="grey", linewidth=0.5)
    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("trim code (16: middle)")
    axes.set_ylabel("samples")
    axes.set_title("Trim codes found at 27 C and 1.8 V, schematic reference", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    save(figure, "trim_codes.png")


if __name__ == "__main__":
    folder = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else RUNS
    PLOTS.mkdir(parents=True, exist_ok=True)
    found = records(folder)
    plot_temperature(found)
    plot_codes(found)
