"""Measurement module tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from guest_rail import measure
from guest_rail.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def simulate(deck, folder):
    """Run one case deck in batch mode inside folder, so its raw files land there."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print(f"simulating {deck}")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def probe_loop_gain(folder, prefix):
    voltage = measure.read_raw(folder / f"{prefix}_v.raw")
    current = measure.read_raw(folder / f"{prefix}_i.raw")
    freq = np.real(voltage["frequency"])
    gain = measure.loop_gain_from_probe(voltage["v(y)"], voltage["v(x)"], current["i(vprobe)"])
    return freq, gain, voltage


# Two-pole loop

def test_two_pole_margin(tmp_path):
    folder = simulate("two_pole_loop.sp", tmp_path)
    freq, gain, voltage = probe_loop_gain(folder, "two_pole")
    margins = measure.loop_margins(freq, gain)

    # Compare with the margin of the loop written out
    dense = np.logspace(1, 8, 400001)
    s = 2j * np.pi * dense
    expected = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6))) / 2
    index = np.nonzero(np.diff(np.sign(np.abs(expected) - 1)))[0][0]
    expected_pm = 180 + np.degrees(np.angle(expected[index]))
    print(f"pm {margins['pm_deg']:.2f} deg, expected {expected_pm:.2f} deg")
    assert margins["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert margins["ugf_hz"] == pytest.approx(dense[index], rel=0.01)
    assert margins["crossings"] == 1

    # Voltage injection alone reads the loaded loop twice too high
    voltage_only = -voltage["v(y)"] / voltage["v(x)"]
    assert measure.loop_margins(freq, voltage_only)["pm_deg"] > expected_pm + 20


def test_two_pole_doubled_gain(tmp_path):
    folder = simulate("two_pole_loop.sp", tmp_path)
    freq, gain, _ = probe_loop_gain(folder, "two_pole")
    single = measure.loop_margins(freq, gain)
    double = measure.loop_margins(freq, 2 * gain)
    assert double["ugf_hz"] > 1.5 * single["ugf_hz"]
    assert double["pm_deg"] < single["pm_deg"] - 10


# Inner positive loop: one open-loop pole in the right half plane

def test_inner_positive_loop_margin(tmp_path):
    folder = simulate("inner_positive_loop.sp", tmp_path)
    freq, gain, _ = probe_loop_gain(folder, "inner")
    margins = measure.loop_margins(freq, gain)

    dense = np.logspace(-2, 8, 400001)
    s = 2j * np.pi * dense
    expected = 1000 / ((s / (2 * np.pi * 10) - 1) * (1 + s / (2 * np.pi * 1e6))) / 2
    index = np.nonzero(np.diff(np.sign(np.abs(expected) - 1)))[0][0]
    expected_pm = 180 + np.degrees(np.angle(expected[index]))
    print(f"pm {margins['pm_deg']:.2f} deg, expected {expected_pm:.2f} deg, dc phase {margins['dc_phase_deg']:.1f} deg")
    assert margins["dc_phase_deg"] == pytest.approx(-180, abs=1)
    assert margins["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert margins["ugf_hz"] == pytest.approx(5e3, rel=0.02)


# A swapped sign must fail, for the ordinary loop and for the one with an inner positive loop

@pytest.mark.parametrize("deck, prefix", [("two_pole_loop.sp", "two_pole"), ("inner_positive_loop.sp", "inner")])
def test_swapped_sign(tmp_path, deck, prefix):
    folder = simulate(deck, tmp_path)
    freq, gain, _ = probe_loop_gain(folder, prefix)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.loop_margins(freq, -gain)


# Several unity-gain crossings

def test_worst_of_several_crossings(tmp_path):
    folder = simulate("several_crossings_loop.sp", tmp_path)
    freq, gain, _ = probe_loop_gain(folder, "crossings")
    margins = measure.loop_margins(freq, gain)
    print(f"{margins['crossings']} crossings, worst pm {margins['pm_deg']:.1f} deg at {margins['pm_freq_hz']:.3g} Hz")
    assert margins["crossings"] == 3
    assert margins["ugf_hz"] == pytest.approx(50.06e3, rel=0.01)
    assert margins["pm_deg"] == pytest.approx(25.5, abs=1.0)
    assert margins["pm_freq_hz"] == pytest.approx(2.045e6, rel=0.01)


# Undershoot and overshoot in both orders

def test_unequal_excursions_both_orders(tmp_path):
    folder = simulate("undershoot_orders.sp", tmp_path)
    traces = measure.read_raw(folder / "orders.raw")
    time = np.real(traces["time"])
    edges = [10e-6, 30e-6]
    for node in ("v(a)", "v(b)"):
        assert measure.undershoot(time, traces[node], edges, 5e-6) == pytest.approx(0.120, abs=1e-3)
        assert measure.overshoot(time, traces[node], edges, 5e-6) == pytest.approx(0.0, abs=1e-6)
    for node in ("v(c)", "v(d)"):
        assert measure.overshoot(time, traces[node], edges, 5e-6) == pytest.approx(0.070, abs=1e-3)


# Filter with a known answer

def test_psrr_and_settling(tmp_path):
    folder = simulate("rc_filter.sp", tmp_path)
    ac = measure.read_raw(folder / "rc_ac.raw")
    freq = np.real(ac["frequency"])
    assert measure.psrr_db(freq, ac["v(out)"], ac["v(in)"], 100e3) == pytest.approx(3.01, abs=0.05)
    assert measure.psrr_db(freq, ac["v(out)"], ac["v(in)"], 1e6) == pytest.approx(20.04, abs=0.1)

    tran = measure.read_raw(folder / "rc_tran.raw")
    time = np.real(tran["time"])
    out = np.real(tran["v(out)"])
    tau = 1e3 * 1.59155e-9
    assert measure.settling_time(time, out, 1e-6, 1.0, 0.02) == pytest.approx(tau * np.log(50), rel=0.02)
    assert measure.window_average(time, np.real(tran["v(in)"]), 2e-6, 4e-6) == pytest.approx(1.0, abs=1e-6)
    assert measure.window_average(time, out, 0.0, 0.9e-6) == pytest.approx(0.0, abs=1e-9)


# Missing and garbled raw files

def test_missing_raw(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        measure.read_raw(tmp_path / "absent.raw")


def test_garbled_raw(tmp_path):
    # A binary raw header that promises 2 variables and 100 points, followed by 5 bytes of data
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes((CASES / "garbled_raw_header.txt").read_bytes() + b"\x00\x00\x00\x00\x01")
    with pytest.raises(MeasureError, match="cannot be read|unequal or zero length|holds no traces"):
        measure.read_raw(garbled)


def test_truncated_raw(tmp_path):
    folder = simulate("rc_filter.sp", tmp_path)
    whole = (folder / "rc_tran.raw").read_bytes()
    cut = folder / "cut.raw"
    cut.write_bytes(whole[: len(whole) // 2 + 3])
    with pytest.raises(MeasureError):
        measure.read_raw(cut)


def test_empty_raw(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_raw(empty)
