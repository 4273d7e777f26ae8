#!/usr/bin/env python3
"""Guest-rail datasheet curves"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from guest_rail import measure, post  # noqa: E402
from guest_rail.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")
IQ_TEMPERATURES = (-40.0, 27.0, 105.0)


def fail(message):
    raise SystemExit(f"plot_datasheet: {message}; run 'make plots' first")


def runs(bench, out=None):
    """{(corner, ((name, value), ...)): folder} for every run of a bench that signoff sim left."""
    folder = RUNS / (out or f"guest_rail.sim.{bench}") / "spec" / bench
    if not folder.is_dir():
        fail(f"no runs of {bench} under {folder.relative_to(ROOT)}")
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner = next((name for name in CORNERS if run.name == name or run.name.startswith(name + "_")), None)
        if corner is None:
            continue
        words = run.name[len(corner):].strip("_").split("_") if run.name != corner else []
        if len(words) % 2:
            continue
        settings = dict(zip(words[0::2], words[1::2]))
        found[(corner, tuple(sorted(settings.items())))] = run
    return found


def read(run, raw):
    path = run / raw
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    print(f"plot_datasheet: read {path.relative_to(ROOT)}")
    return measure.read_raw(path)


def deck_param(run, name):
    """Last value the run's deck gives a .param, as signoff wrote it."""
    try:
        return measure.deck_param(run / "run.sp", name)
    except MeasureError as error:
        fail(str(error))


def psrr_load(run, settings):
    """Load current of a psrr run, from --at iload or else from the deck's own .param."""
    if "iload" in settings:
        return float(settings["iload"])
    return deck_param(run, "iload")


def save(figure, name):
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path.relative_to(ROOT)}")


# Supply rejection at tt, one curve a load
def plot_psrr():
    curves = []
    found = dict(runs("psrr"))
    found.update(runs("psrr", "guest_rail.sim.psrr_zero"))
    for (corner, settings), run in found.items():
        settings = dict(settings)
        if corner != "tt" or set(settings) - {"iload"}:
            continue
        traces = read(run, "psrr.raw")
        freq = np.real(traces["frequency"])
        rejection = -20 * np.log10(np.abs(measure.trace(traces, "v(vout)") / measure.trace(traces, "v(vin)")))
        curves.append((psrr_load(run, settings), freq, rejection))
    if not curves:
        fail("no psrr run at tt")
    loads = sorted(load for load, _, _ in curves)
    if 0.0 not in loads:
        print("plot_datasheet: note: psrr has no zero-load run, so only "
              + ", ".join(f"{load * 1e3:g} mA" for load in loads) + " is drawn")

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for load, freq, rejection in sorted(curves, key=lambda curve: curve[0]):
        axes.semilogx(freq, rejection, linewidth=0.9, label=f"{load * 1e3:g} mA")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection, VIN to VOUT, tt (ea, sac, follower extracted)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, "psrr.png")


# Zero-load quiescent current against temperature at tt
def plot_iq():
    points = []
    for (corner, settings), run in runs("iq").items():
        settings = dict(settings)
        if corner != "tt" or set(settings) != {"temp"}:
            continue
        traces = read(run, "iq.raw")
        time = np.real(traces["time"])
        vout = np.real(measure.trace(traces, "v(vout)"))
        supply = -np.real(measure.trace(traces, "i(vsup)"))

        # Average over the last 20 us, as the iq bench's own figure
        start, stop = time[-1] - 20e-6, time[-1]
        post.require_started(measure.value_at(time, vout, start), f"{run.name}, start of the window")
        points.append((float(settings["temp"]), measure.window_average(time, supply, start, stop) * 1e6))
    temperatures = sorted(temperature for temperature, _ in points)
    missing = [temperature for temperature in IQ_TEMPERATURES if temperature not in temperatures]
    if missing:
        fail("iq has no tt run at " + ", ".join(f"{temperature:g} C" for temperature in missing))

    points.sort()
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot([temperature for temperature, _ in points], [current for _, current in points], marker="o", linewidth=0.9)
    for temperature, current in points:
        axes.annotate(f"{current:.2f}", (temperature, current), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IQ (uA)")
    axes.margins(y=0.15)
    axes.set_title("Quiescent current at zero load, tt devices, 1.8 V (ea, sac, follower extracted)", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, "iq_temperature.png")


# Wake-up from EN at 1 mA and at zero load, three corners
def plot_wake(out=None, mode=(), name="wake.png", title="Wake-up from EN at 1 mA (1.2 kOhm) and at zero load (ea, sac, follower extracted)"):
    """VOUT from EN at 1 mA and at zero load, every corner; mode adds the run's own settings (REFSEL)."""
    found = runs("wake", out)
    figure, (enable, output) = plt.subplots(2, 1, figsize=(7, 3.6), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [1, 2.5]})
    for corner in CORNERS:
        colour = None
        for settings, style, label in (((), "-", "1 mA"), ((("iload", "0.0"),), "--", "0 mA")):
            settings = tuple(sorted(settings + mode))
            run = found.get((corner, settings))
            if run is None:
                fail(f"wake has no run at {corner} with {dict(settings) or 'the corner settings'}")
            traces = read(run, "wake.raw")
            time = np.real(traces["time"])
            vout = np.real(measure.trace(traces, "v(vout)"))
            line, = output.plot(time * 1e6, vout, style, linewidth=0.9, color=colour, label=f"{corner}, {label}")
            colour = line.get_color()
            if label == "1 mA":
                enable.plot(time * 1e6, np.real(measure.trace(traces, "v(en)")), linewidth=0.9, color=colour)
    enable.set_ylabel("EN (V)")
    enable.set_title(title, fontsize=9)
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("time (us)")
    output.set_xlim(3, 15)
    output.legend(fontsize=6, loc="lower right", ncol=3)
    for axes in (enable, output):
        axes.grid(alpha=0.3)
    save(figure, name)


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        plot_psrr()
        plot_iq()
        plot_wake()
        plot_wake("guest_rail.sim.wake_internal", (("refsel", "1.0"),), "wake_internal.png",
                  "Wake-up in internal mode (REFSEL high, middle trim code) at 1 mA and at zero load")
    except measure.MeasureError as error:
        raise SystemExit(f"plot_datasheet: {error}") from None
