#!/usr/bin/env python3
"""Guest-rail model against transistor plots"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "guest_rail.sim.model" / "spec" / "model" / "tt" / "model.json"
PLOTS = ROOT / "doc" / "plots"


def load(path):
    if not path.is_file():
        raise SystemExit(f"plot_model: no {path}; run 'make model' first")
    print(f"plot_model: reading {path.relative_to(ROOT)}")
    return json.loads(path.read_text())


# Phase margin and unity-gain frequency against load
def plot_loop(record):
    labels = [f"{load * 1e6:g} uA" if load < 1e-3 else f"{load * 1e3:g} mA" for load in record["loads"]]
    where = np.arange(len(labels))
    figure, (margin, unity) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for axes, key, scale, title in ((margin, "pm_deg", 1, "Phase margin (deg)"),
                                    (unity, "ugf_hz", 1e-6, "Unity-gain frequency (MHz)")):
        axes.plot(where, [run[key] * scale for run in record["transistor"]], "o-", label="transistors")
        axes.plot(where, [run[key] * scale for run in record["model"]], "x--", label="model")
        axes.set_xticks(where, labels, rotation=45, fontsize=7)
        axes.set_title(title, fontsize=9)
        axes.grid(True, alpha=0.3)
    margin.axhline(45, color="grey", linewidth=0.8, linestyle=":")
    margin.legend(fontsize=7)
    figure.suptitle(f"Loop against load, {record['corner']}, ea, sac and follower extracted", fontsize=9)
    figure.tight_layout()
    path = PLOTS / "model_loop.png"
    figure.savefig(path)
    print(f"plot_model: wrote {path.relative_to(ROOT)}")


# Loop gain of the equations against the transistor loop bench
def plot_bode(record):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 4.8), dpi=100, sharex=True)
    for index, colour in zip((0, 3, 5), ("C0", "C1", "C2")):
        curve = record["bode"][index]
        frequency = np.array(curve["frequency"])
        load = record["loads"][index]
        label = f"{load * 1e6:g} uA" if load < 1e-3 else f"{load * 1e3:g} mA"
        magnitude.semilogx(frequency, curve["transistor_db"], color=colour, linewidth=1.5, label=f"{label} transistors")
        magnitude.semilogx(frequency, curve["model_db"], color=colour, linewidth=1, linestyle="--", label=f"{label} equations")
        phase.semilogx(frequency, curve["transistor_deg"], color=colour, linewidth=1.5)
        phase.semilogx(frequency, curve["model_deg"], color=colour, linewidth=1, linestyle="--")
    magnitude.axhline(0, color="grey", linewidth=0.8, linestyle=":")
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 90)
    magnitude.legend(fontsize=6, ncol=3)
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(-360, 90)
    phase.set_xlim(1.0, 1e8)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Loop gain, equations against transistors, {record['corner']}", fontsize=9)
    figure.tight_layout()
    path = PLOTS / "model_bode.png"
    figure.savefig(path)
    print(f"plot_model: wrote {path.relative_to(ROOT)}")


# Output noise density at 5 mA
def plot_noise(record):
    noise = record["noise"]
    frequency = np.array(noise["frequency"])
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.loglog(frequency, np.array(noise["total"]) * 1e9, linewidth=1.5, label="total")
    for cell, density in sorted(noise["blocks"].items()):
        density = np.array(density) * 1e9
        if density.max() > 1.0:
            axes.loglog(frequency, density, linewidth=0.8, label=cell)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/rtHz)")
    axes.set_title(f"Model output noise at 5 mA, {record['corner']}, from each block's .noise", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = PLOTS / "model_noise.png"
    figure.savefig(path)
    print(f"plot_model: wrote {path.relative_to(ROOT)}")


def main(argv):
    record = load(Path(argv[1]) if len(argv) > 1 else RUN)
    plot_loop(record)
    plot_bode(record)
    plot_noise(record)


if __name__ == "__main__":
    main(sys.argv)
