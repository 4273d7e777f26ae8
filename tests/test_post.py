"""Bench figure tests on written waveforms"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from guest_rail import post
from guest_rail.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# Raw files and printed figures

def write_raw(path, plot, traces):
    """Write traces ({name: values}, the scale first) as an ngspice binary raw file."""
    names = list(traces)
    values = np.array([np.asarray(traces[name]) for name in names])
    is_complex = np.iscomplexobj(values)
    kinds = {"time": "time", "frequency": "frequency"}
    header = ["Title: written by tests/test_post.py", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plot}",
              f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
              f"No. Points: {values.shape[1]}", "Variables:"]
    for index, name in enumerate(names):
        header.append(f"\t{index}\t{name}\t{kinds.get(name, 'current' if name.startswith('i(') else 'voltage')}")
    header.append("Binary:")
    if is_complex:
        data = np.stack([values.real.T, values.imag.T], axis=-1)
    else:
        data = values.T
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + np.ascontiguousarray(data, dtype="<f8").tobytes())


def pwl(time, *points):
    """Piecewise-linear waveform through (time, value) points, held after the last."""
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def transient(folder, raw, stop, step, vout_points, supply_points=None):
    time = np.arange(0.0, stop + step / 2, step)
    traces = {"time": time, "v(vout)": pwl(time, *vout_points)}
    if supply_points is not None:
        traces["i(vsup)"] = -pwl(time, *supply_points)
    write_raw(folder / raw, "Transient Analysis", traces)


def figures(capsys):
    """{name: value} of the lines a post printed, failing on any line that is neither a figure nor a note."""
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("note: "):
            continue
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"unparsed line {line!r}"
        found[name] = float(value)
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DELAY", raising=False)
    return tmp_path


# Deck timing

@pytest.mark.parametrize("bench, name", [
    ("wake", "t_en"), ("mode", "t_on"), ("mode", "t_off"), ("line", "t_rise"), ("line", "t_fall"), ("line_fall", "t_fall"),
    ("step", "t_step"), ("step", "t_release"), ("step", "t_probe"), ("step_wake", "t_en"), ("step_wake", "delay"),
])
def test_deck_times(bench, name):
    value = post.deck_time(bench, name)
    print(f"{bench}: {name} = {value:.6g} s")
    assert 0 < value < 1e-3


def test_deck_time_missing():
    with pytest.raises(MeasureError, match="sets no .param t_none"):
        post.deck_time("step", "t_none")
    with pytest.raises(MeasureError, match="does not exist"):
        post.deck_time("nokit", "t_en")


# Quiescent current: the last 20 us, over which the supply current falls from 20 to 10 uA

def test_iq(run, capsys):
    transient(run, "iq.raw", 150e-6, 20e-9,
              [(0, 0), (5e-6, 0), (7e-6, 1.2), (130e-6, 1.199), (150e-6, 1.201)],
              [(0, 1e-6), (5e-6, 1e-6), (6e-6, 2e-3), (8e-6, 30e-6), (130e-6, 20e-6), (150e-6, 10e-6)])
    post.iq()
    found = figures(capsys)
    assert found["iq_ua"] == pytest.approx(15.0, abs=0.01)
    assert found["vout_window_start_v"] == pytest.approx(1.199, abs=1e-5)
    assert found["vout_window_drift_mv"] == pytest.approx(2.0, abs=0.01)


def test_iq_not_started(run):
    transient(run, "iq.raw", 150e-6, 20e-9, [(0, 0), (150e-6, 1.0)], [(0, 10e-6)])
    with pytest.raises(MeasureError, match="did not start"):
        post.iq()


# Wake-up: VOUT peaks at 1.25 V 1 us after EN and leaves the 2 % band for the last time at
# 1.4333 us; the supply spike before EN must not count

def test_wake(run, capsys):
    enable = post.deck_time("wake", "t_en")
    transient(run, "wake.raw", 40e-6, 10e-9,
              [(0, 0), (enable, 0), (enable + 1e-6, 1.25), (enable + 2e-6, 1.19), (enable + 3e-6, 1.2)],
              [(0, 0), (1e-6, 3e-3), (2e-6, 0), (enable, 0), (enable + 0.5e-6, 2e-3), (enable + 2e-6, 1e-3)])
    post.wake()
    found = figures(capsys)
    assert found["vout_final_v"] == pytest.approx(1.2, abs=1e-6)
    assert found["wake_us"] == pytest.approx(1 + 0.026 / 0.06, abs=1e-3)
    assert found["inrush_ma"] == pytest.approx(2.0, abs=1e-3)
    assert found["overshoot_mv"] == pytest.approx(50.0, abs=0.01)


# Slow ramp: VOUT ends at 1.19 V after passing 1.25 V

@pytest.mark.parametrize("final", [1.19, 1.21], ids=["low", "high"])
def test_ramp(run, capsys, final):
    transient(run, "ramp.raw", 100e-6, 20e-9, [(0, 0), (50e-6, 1.0), (80e-6, 1.25), (90e-6, final)])
    post.ramp()
    found = figures(capsys)
    assert found["vout_final_v"] == pytest.approx(final, abs=1e-6)
    assert found["error_pct"] == pytest.approx(0.01 / 1.2 * 100, abs=1e-4)


# Fast ramp: the overshoot is read from 1.2 V, not from the final level

def test_ramp_fast(run, capsys):
    transient(run, "ramp_fast.raw", 150e-6, 10e-9, [(0, 0), (10e-6, 1.1), (12e-6, 1.215), (20e-6, 1.205)])
    post.ramp_fast()
    found = figures(capsys)
    assert found["vout_final_v"] == pytest.approx(1.205, abs=1e-6)
    assert found["peak_v"] == pytest.approx(1.215, abs=1e-6)
    assert found["overshoot_mv"] == pytest.approx(15.0, abs=0.01)


def test_ramp_fast_below(run, capsys):
    transient(run, "ramp_fast.raw", 150e-6, 10e-9, [(0, 0), (10e-6, 1.1), (20e-6, 1.195)])
    post.ramp_fast()
    assert figures(capsys)["overshoot_mv"] == pytest.approx(0.0, abs=1e-9)


# Supply step up and down, the larger excursion on either edge

@pytest.mark.parametrize("rise, fall", [(0.040, 0.090), (0.090, 0.040)], ids=["fall_larger", "rise_larger"])
def test_line(run, capsys, rise, fall):
    up, down = post.deck_time("line", "t_rise"), post.deck_time("line", "t_fall")
    transient(run, "line.raw", 240e-6, 10e-9, [
        (0, 0), (5e-6, 0), (7e-6, 1.198), (40e-6, 1.198), (42e-6, 1.0), (45e-6, 1.198),
        (up, 1.198), (up + 0.5e-6, 1.198 + rise), (up + 3e-6, 1.199),
        (down, 1.199), (down + 0.5e-6, 1.199 - fall), (down + 3e-6, 1.198)])
    post.line()
    found = figures(capsys)
    assert found["vout_before_v"] == pytest.approx(1.198, abs=1e-6)
    assert found["rise_mv"] == pytest.approx(rise * 1e3, abs=0.01)
    assert found["fall_mv"] == pytest.approx(fall * 1e3, abs=0.01)
    assert found["excursion_mv"] == pytest.approx(90.0, abs=0.01)


# Supply fall, the larger of the dip and the rise after it

@pytest.mark.parametrize("low, high", [(0.080, 0.020), (0.020, 0.080)], ids=["dip_larger", "rise_larger"])
def test_line_fall(run, capsys, low, high):
    fall = post.deck_time("line_fall", "t_fall")
    transient(run, "line_fall.raw", 180e-6, 10e-9, [
        (0, 0), (5e-6, 0), (7e-6, 1.202), (fall, 1.202), (fall + 2e-6, 1.202 - low),
        (fall + 6e-6, 1.202 + high), (fall + 15e-6, 1.202)])
    post.line_fall()
    found = figures(capsys)
    assert found["vout_before_v"] == pytest.approx(1.202, abs=1e-6)
    assert found["low_mv"] == pytest.approx(low * 1e3, abs=0.01)
    assert found["high_mv"] == pytest.approx(high * 1e3, abs=0.01)
    assert found["excursion_mv"] == pytest.approx(80.0, abs=0.01)


# REFSEL raised and lowered: VOUT kicks 12 mV up and 4 mV down after the rise, then 3 mV up and
# 20 mV down after the fall, each from the level just before its edge

@pytest.mark.parametrize("kick, dip", [(0.012, 0.004), (0.004, 0.012)], ids=["up_larger", "down_larger"])
def test_mode(run, capsys, kick, dip):
    rise, fall = post.deck_time("mode", "t_on"), post.deck_time("mode", "t_off")
    transient(run, "mode.raw", 2 * fall - rise, 20e-9, [
        (0, 1.195), (rise, 1.195), (rise + 0.5e-6, 1.195 + kick), (rise + 2e-6, 1.195 - dip), (rise + 10e-6, 1.196),
        (fall, 1.196), (fall + 0.5e-6, 1.199), (fall + 2e-6, 1.176), (fall + 10e-6, 1.195)])
    post.mode()
    found = figures(capsys)
    assert found["vout_before_v"] == pytest.approx(1.195, abs=1e-6)
    assert found["rise_mv"] == pytest.approx(12.0, abs=0.01)
    assert found["fall_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["excursion_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["vout_end_v"] == pytest.approx(1.195, abs=1e-6)


def test_mode_short_run(run):
    rise, fall = post.deck_time("mode", "t_on"), post.deck_time("mode", "t_off")
    transient(run, "mode.raw", fall + 0.5 * (fall - rise), 20e-9, [(0, 1.195)])
    with pytest.raises(MeasureError, match="short of"):
        post.mode()


def test_mode_not_started(run):
    rise, fall = post.deck_time("mode", "t_on"), post.deck_time("mode", "t_off")
    transient(run, "mode.raw", 2 * fall - rise, 20e-9, [(0, 0.02)])
    with pytest.raises(MeasureError, match="did not start"):
        post.mode()


# Load step: a 30 mV kick and a 150 mV dip at the step, 100 mV above the loaded 1.19 V at the
# release, then -10 mV and +3 mV after the probe

def test_step(run, capsys):
    rise, release, probe = (post.deck_time("step", name) for name in ("t_step", "t_release", "t_probe"))
    transient(run, "step.raw", 120e-6, 10e-9, [
        (0, 0), (5e-6, 0), (7e-6, 1.2), (rise, 1.2), (rise + 0.3e-6, 1.23), (rise + 1e-6, 1.05),
        (rise + 3e-6, 1.19), (release, 1.19), (release + 0.5e-6, 1.29), (release + 1.5e-6, 1.2),
        (probe, 1.2), (probe + 0.5e-6, 1.19), (probe + 1.5e-6, 1.203), (probe + 3e-6, 1.2)])
    post.step()
    found = figures(capsys)
    assert found["vout_before_v"] == pytest.approx(1.2, abs=1e-6)
    assert found["undershoot_mv"] == pytest.approx(150.0, abs=0.01)
    assert found["kick_mv"] == pytest.approx(30.0, abs=0.01)
    assert found["overshoot_mv"] == pytest.approx(100.0, abs=0.01)
    assert found["ringing_pct"] == pytest.approx(30.0, abs=0.01)


# Load step after EN: VOUT drifts from 1.23 to 1.21 V before the step, then dips 150 mV

@pytest.mark.parametrize("delay", ["1e-05", None], ids=["row_delay", "deck_delay"])
def test_step_wake(run, capsys, monkeypatch, delay):
    if delay is None:
        delay_s = post.deck_time("step_wake", "delay")
    else:
        monkeypatch.setenv("SIGNOFF_DELAY", delay)
        delay_s = float(delay)
    edge = post.deck_time("step_wake", "t_en") + delay_s
    transient(run, "step_wake.raw", delay_s + 21e-6, 10e-9, [
        (0, 0), (edge - 10e-6, 0), (edge - 9e-6, 1.2), (edge - 7e-6, 1.23), (edge - 5e-6, 1.23),
        (edge - 1e-6, 1.21), (edge, 1.21), (edge + 0.5e-6, 1.06), (edge + 2e-6, 1.21)])
    post.step_wake()
    found = figures(capsys)
    assert found["vout_before_v"] == pytest.approx(1.21, abs=1e-6)
    assert found["undershoot_mv"] == pytest.approx(150.0, abs=0.01)


# Loop gain: probe runs written for a known T with equal impedances on both sides of the probe,
# where the voltage and current ratios are both 2T + 1

def write_loop(folder, freq, gain):
    ratio = 2 * gain + 1
    write_raw(folder / "loop_v.raw", "AC Analysis",
              {"frequency": freq + 0j, "v(vfb)": np.ones(freq.size, dtype=complex), "v(vfb_tap)": -ratio})
    write_raw(folder / "loop_i.raw", "AC Analysis", {"frequency": freq + 0j, "i(vprobe)": ratio / (1 + ratio)})


def two_pole(freq):
    s = 2j * np.pi * freq
    return 500 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))


def test_loop_two_pole(run, capsys):
    freq = np.logspace(-3, 8, 221)
    write_loop(run, freq, two_pole(freq))
    post.loop()
    found = figures(capsys)

    dense = np.logspace(3, 8, 500001)
    gain = two_pole(dense)
    index = np.nonzero(np.diff(np.sign(np.abs(gain) - 1)))[0][0]
    assert found["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(gain[index])), abs=0.3)
    assert found["ugf_hz"] == pytest.approx(dense[index], rel=0.005)
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(500), abs=0.01)
    assert found["dc_phase_deg"] == pytest.approx(0.0, abs=0.01)
    assert found["crossings"] == 1

    # No -180 deg crossing: the attenuation at 100 MHz stands in
    assert found["gm_db"] == pytest.approx(-20 * np.log10(abs(two_pole(np.array([100e6]))[0])), abs=0.01)
    assert found["gm_db"] > 80


def test_loop_third_order(run, capsys):
    freq = np.logspace(-3, 8, 221)
    write_loop(run, freq, 4 / (1 + 2j * np.pi * freq / (2 * np.pi * 10e3)) ** 3)
    post.loop()
    assert figures(capsys)["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_loop_swapped_sign(run):
    freq = np.logspace(-3, 8, 221)
    write_loop(run, freq, -two_pole(freq))
    with pytest.raises(MeasureError, match="not negative feedback"):
        post.loop()


# Reference core loop: a two-pole case simulated with the probe at pg, its poles at 100 Hz and
# 500 kHz and a DC gain of 500 after the loading of the probe

def simulate(deck, folder):
    """Run one case deck in batch mode inside folder, so its raw files land there.

    Progress goes to stderr, because the figures of a post are read from stdout.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print(f"simulating {deck}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def reference_two_pole(freq):
    s = 2j * np.pi * freq
    return 500 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 500e3)))


def test_ref_loop_two_pole(run, capsys):
    simulate("ref_two_pole_loop.sp", run)
    post.ref_loop()
    found = figures(capsys)

    dense = np.logspace(2, 8, 600001)
    gain = reference_two_pole(dense)
    index = np.nonzero(np.diff(np.sign(np.abs(gain) - 1)))[0][0]
    assert found["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(gain[index])), abs=0.5)
    assert found["ugf_hz"] == pytest.approx(dense[index], rel=0.01)
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(500), abs=0.05)

    # No -180 deg crossing: the attenuation at 100 MHz stands in
    top = -20 * np.log10(abs(reference_two_pole(np.array([100e6]))[0]))
    assert found["gm_db"] == pytest.approx(top, abs=0.1)


# Supply rejection of 0.01 (1 + s/10 kHz) / (1 + s/1 MHz) from the supply to VOUT

def test_psrr(run, capsys):
    freq = np.logspace(2, 7, 101)

    def transfer(f):
        return 0.01 * (1 + 1j * f / 10e3) / (1 + 1j * f / 1e6)

    write_raw(run / "psrr.raw", "AC Analysis",
              {"frequency": freq + 0j, "v(vout)": transfer(freq), "v(vin)": np.ones(freq.size, dtype=complex)})
    post.psrr()
    found = figures(capsys)
    assert found["psrr_db"] == pytest.approx(-20 * np.log10(abs(transfer(100e3))), abs=0.01)
    assert found["psrr_1k_db"] == pytest.approx(-20 * np.log10(abs(transfer(1e3))), abs=0.01)
    assert found["psrr_db"] == pytest.approx(20.0, abs=0.1)


# DC output: the worst error at either end of the load sweep

def write_vout(folder, vout, vbn=(0.56, 0.55)):
    write_raw(folder / "vout.raw", "DC transfer characteristic", {
        "i(i-sweep)": [0.0, 5e-3], "v(vout)": vout, "v(vin)": [1.8, 1.8],
        "v(xdut.gate)": [1.1, 0.6], "v(xdut.vbn)": list(vbn)})


@pytest.mark.parametrize("vout", [(1.203, 1.19), (1.19, 1.203)], ids=["worst_at_5ma", "worst_at_zero_load"])
def test_vout(run, capsys, vout):
    write_vout(run, vout)
    post.vout()
    found = figures(capsys)
    assert found["vout_0_v"] == pytest.approx(vout[0], abs=1e-9)
    assert found["vout_5m_v"] == pytest.approx(vout[1], abs=1e-9)
    assert found["vin_minus_gate_mv"] == pytest.approx(700.0, abs=1e-6)
    assert found["error_pct"] == pytest.approx(0.01 / 1.2 * 100, abs=1e-6)


def test_vout_dead_bias(run):
    write_vout(run, (1.2, 1.2), vbn=(0.01, 0.01))
    with pytest.raises(MeasureError, match="carries no current"):
        post.vout()


# Leakage with EN low: 37 nA drawn from the supply

def test_off(run, capsys):
    write_raw(run / "off.raw", "Operating Point",
              {"v(vin)": [1.8], "v(xdut.gate)": [1.79995], "v(en)": [0.0], "i(vsup)": [-37e-9]})
    post.off()
    found = figures(capsys)
    assert found["ileak_ua"] == pytest.approx(0.037, abs=1e-6)
    assert found["vin_minus_gate_mv"] == pytest.approx(0.05, abs=1e-6)


# Sensing-and-control pair: aux moves from 0.1 to 0.9 uA between 100 and 300 uA of load

def test_sac(run, capsys):
    load = np.linspace(0, 1e-3, 101)
    aux = pwl(load, (0, 0.1e-6), (100e-6, 0.1e-6), (300e-6, 0.9e-6))
    write_raw(run / "sac.raw", "DC transfer characteristic",
              {"i(i-sweep)": load, "v(vout)": np.full(load.size, 1.2), "i(vaux)": aux, "i(vfol)": 1e-6 - aux})
    post.sac()
    found = figures(capsys)
    for label, aux_ua in (("0", 0.1), ("100u", 0.1), ("500u", 0.9)):
        assert found[f"aux_ua_{label}"] == pytest.approx(aux_ua, abs=1e-6)
        assert found[f"fol_ua_{label}"] == pytest.approx(1 - aux_ua, abs=1e-6)
    assert found["threshold_ua"] == pytest.approx(200.0, abs=0.01)


# Missing run files and the command line

@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_raw(run, bench):
    with pytest.raises(MeasureError, match="does not exist"):
        post.BENCHES[bench]()


def test_main(run, capsys):
    assert post.main(["post", "step"]) == 1
    assert "error: step:" in capsys.readouterr().err
    assert post.main(["post", "nokit"]) == 2
    assert post.main(["post"]) == 2


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        post.iq()
