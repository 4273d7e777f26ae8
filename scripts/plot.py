#!/usr/bin/env python3
"""Guest-rail step and loop plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from guest_rail import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"


def runs(bench, raw):
    found = sorted((RUNS / f"guest_rail.sim.{bench}" / "spec" / bench).rglob(raw))
    if not found:
        raise SystemExit(f"plot: no {raw} under {RUNS}; run 'make sim' first")
    return found


# Load step at the typical corner
def plot_step():
    path = runs("step", "step.raw")[0]
    print(f"plot: step from {path.relative_to(ROOT)}")
    traces = measure.read_raw(path)
    time = np.real(traces["time"]) * 1e6
    vout = np.real(traces["v(vout)"])
    figure, (whole, edge) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True,
                                         gridspec_kw={"width_ratios": [2, 1]})
    for axes, (start, stop) in ((whole, (55, 120)), (edge, (59.8, 61.5))):
        shown = (time >= start) & (time <= stop)
        axes.plot(time[shown], vout[shown] * 1e3, linewidth=0.9)
        axes.set_xlim(start, stop)
        axes.set_xlabel("time (us)")
        axes.grid(alpha=0.3)
    whole.set_ylabel("VOUT (mV)")
    whole.set_title("0 to 5 mA at 60 us, back at 80 us, tt", fontsize=9)
    edge.set_title("rising load edge", fontsize=9)
    figure.suptitle("ea, sac and follower extracted", fontsize=8, y=0.02, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(PLOTS / "step_tt.png")
    plt.close(figure)


# Loop gain at each simulated load
def plot_loop():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for path in sorted(runs("loop", "loop_v.raw"), key=lambda p: float(p.parent.name.split("iload_")[1].split("_")[0])):
        print(f"plot: loop from {path.parent.relative_to(ROOT)}")
        voltage = measure.read_raw(path)
        current = measure.read_raw(path.parent / "loop_i.raw")
        freq = np.real(voltage["frequency"])
        gain = measure.loop_gain_from_probe(voltage["v(vfb_tap)"], voltage["v(vfb)"], current["i(vprobe)"])
        load = float(path.parent.name.split("iload_")[1].split("_")[0])
        label = f"{load * 1e3:g} mA"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), linewidth=0.9, label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.9, label=label)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.legend(fontsize=7)
    magnitude.set_title("Loop gain at VFB, tt, nominal devices (ea, sac, follower extracted)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.axhline(-180, color="grey", linewidth=0.5)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(PLOTS / "loop_tt.png")
    plt.close(figure)


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_step()
    plot_loop()
    print(f"plot: wrote {PLOTS.relative_to(ROOT)}/step_tt.png and loop_tt.png")
