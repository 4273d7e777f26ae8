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


# Worst unity-gain crossing first

def resonant_loop(freq):
    """Loop gain whose first crossing has the least margin, and whose resonant peak at 500 kHz crosses twice more."""
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 500e3
    peak = (s ** 2 + s * w0 / 0.5 + w0 ** 2) / (s ** 2 + s * w0 / 10 + w0 ** 2)
    return 5000 / (1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 100e3)) / (1 + s / (2 * np.pi * 5e3)) * peak


def unity_crossings(gain_of, low, high):
    """(frequency, phase margin) of every unity-gain crossing on a dense grid."""
    dense = np.logspace(np.log10(low), np.log10(high), 2000001)
    gain = gain_of(dense)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    index = np.nonzero(np.diff(np.sign(np.abs(gain) - 1)))[0]
    return [(dense[i], 180 + phase[i]) for i in index]


def test_worst_crossing_first():
    expected = unity_crossings(resonant_loop, 10, 100e6)
    print("crossings: " + ", ".join(f"{f:.4g} Hz at {pm:.2f} deg" for f, pm in expected))
    assert len(expected) == 3
    assert expected[0][1] < min(pm for _, pm in expected[1:]) - 20

    freq = np.logspace(1, 8, 1401)
    margins = measure.loop_margins(freq, resonant_loop(freq))
    assert margins["crossings"] == 3
    assert margins["pm_deg"] == pytest.approx(expected[0][1], abs=0.2)
    assert margins["pm_freq_hz"] == pytest.approx(expected[0][0], rel=0.005)
    assert margins["ugf_hz"] == pytest.approx(expected[0][0], rel=0.005)


# Gain margin of a third-order loop K / (1 + s/p)^3: -180 deg at sqrt(3) p, margin 20 log10(8/K)

@pytest.mark.parametrize("k", [2.0, 4.0])
def test_third_order_gain_margin(k):
    pole = 2 * np.pi * 10e3
    freq = np.logspace(1, 8, 351)
    gain = k / (1 + 2j * np.pi * freq / pole) ** 3
    margins = measure.loop_margins(freq, gain)
    print(f"K = {k:g}: gm {margins['gm_db']:.3f} dB, expected {20 * np.log10(8 / k):.3f} dB")
    assert margins["gm_db"] == pytest.approx(20 * np.log10(8 / k), abs=0.05)


def test_gain_margin_least_of_three():
    # Phase below -180 deg from 2 kHz, back above it between the double zero at 20 kHz and the
    # double pole at 1 MHz, then below again
    def gain_of(freq):
        s = 2j * np.pi * freq
        return 4 / (1 + s / (2 * np.pi * 1e3)) ** 3 * (1 + s / (2 * np.pi * 20e3)) ** 2 / (1 + s / (2 * np.pi * 1e6)) ** 2

    dense = np.logspace(1, 8, 2000001)
    gain = gain_of(dense)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    index = np.nonzero(np.diff(np.sign(phase + 180)))[0]
    expected = [-20 * np.log10(abs(gain[i])) for i in index]
    print("gain margins at -180 deg: " + ", ".join(f"{margin:.2f} dB" for margin in expected))
    assert len(expected) == 3
    assert max(expected) - min(expected) > 20

    freq = np.logspace(1, 8, 351)
    assert measure.loop_margins(freq, gain_of(freq))["gm_db"] == pytest.approx(min(expected), abs=0.05)


# Settling of an underdamped step

def test_settling_last_exit():
    # From 1 us: 1.10 at 2 us, 0.95 at 3 us, 1.03 at 4 us, 0.99 at 5 us, then 1.0. The step last
    # leaves the 2 % band on the way down through 1.02, at 4 us + 0.01/0.04 us, and first enters it
    # at 1.89 us.
    corners = ([0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 20e-6], [0, 0, 1.10, 0.95, 1.03, 0.99, 1.0, 1.0])
    time = np.arange(0, 20e-6, 10e-9)
    value = np.interp(time, *corners)
    settled = measure.settling_time(time, value, 1e-6, 1.0, 0.02)
    print(f"settling {settled * 1e6:.4f} us")
    assert settled == pytest.approx(3e-6 + 0.01 / 0.04 * 1e-6, rel=1e-6)

    # Upside down, final value negative
    assert measure.settling_time(time, -value, 1e-6, -1.0, 0.02) == pytest.approx(settled, rel=1e-9)


# Noise

def test_white_noise_rms():
    freq = np.logspace(2, 5, 61)
    density = np.full(freq.size, 10e-9)
    rms = measure.rms_noise(freq, density)
    print(f"rms {rms * 1e6:.4f} uV")
    assert rms == pytest.approx(10e-9 * np.sqrt(100e3 - 100), rel=1e-9)

    # Four times the power gives twice the rms
    assert measure.rms_noise(freq, 2 * density) == pytest.approx(2 * rms, rel=1e-9)


def test_flicker_noise_rms():
    # Density squared A/f integrates to A ln(f2/f1)
    freq = np.logspace(1, 5, 40001)
    density = np.sqrt(1e-14 / freq)
    assert measure.rms_noise(freq, density) == pytest.approx(np.sqrt(1e-14 * np.log(1e4)), rel=1e-4)


def test_noise_sum():
    freq = np.logspace(2, 5, 4)
    three = np.full(freq.size, 3e-9)
    four = np.full(freq.size, 4e-9)
    total = measure.noise_sum([three, four])
    assert total == pytest.approx(np.full(freq.size, 5e-9), rel=1e-12)
    assert measure.noise_sum(iter([three])) == pytest.approx(three, rel=1e-12)
    assert measure.noise_sum((three, four, np.full(freq.size, 12e-9))) == pytest.approx(np.full(freq.size, 13e-9), rel=1e-12)

    # Sources of equal density add 3 dB
    assert measure.rms_noise(freq, measure.noise_sum([three, three])) == pytest.approx(np.sqrt(2) * measure.rms_noise(freq, three), rel=1e-12)


@pytest.mark.parametrize("freq, density", [
    ([100, 1e3, 1e4], [1e-9, -1e-9, 1e-9]),
    ([100, 1e3, 1e4], [1e-9, np.nan, 1e-9]),
    ([100, 1e3, 1e4], [1e-9, 1e-9]),
    ([1e4, 1e3, 100], [1e-9, 1e-9, 1e-9]),
    ([100], [1e-9]),
])
def test_rms_noise_refuses(freq, density):
    with pytest.raises(MeasureError):
        measure.rms_noise(np.array(freq), np.array(density))


def test_noise_sum_refuses():
    with pytest.raises(MeasureError, match="at least one"):
        measure.noise_sum([])
    with pytest.raises(MeasureError, match="unequal length"):
        measure.noise_sum([np.ones(3), np.ones(4)])


# Shared helpers

def test_report(capsys):
    measure.report("undershoot_mv", 0.123456789, 1e3)
    measure.report("crossings", 3)
    assert capsys.readouterr().out == "undershoot_mv = 123.457\ncrossings = 3\n"


def test_sweep_axis():
    traces = {"frequency": np.array([1 + 0j, 10 + 0j]), "v(out)": np.array([2.0, 3.0])}
    axis = measure.sweep_axis(traces, "time", "frequency")
    assert not np.iscomplexobj(axis)
    assert list(axis) == [1.0, 10.0]

    # Without names, the DC sweep scales in their order, then any name holding "sweep"
    assert list(measure.sweep_axis({"v-sweep": np.array([1.0]), "i(i-sweep)": np.array([2.0])})) == [2.0]
    assert list(measure.sweep_axis({"temp-sweep": np.array([5.0]), "v(a)": np.array([1.0])})) == [5.0]
    with pytest.raises(MeasureError, match="none of the axes"):
        measure.sweep_axis({"v(a)": np.array([1.0])})
    with pytest.raises(MeasureError, match="none of the axes"):
        measure.sweep_axis({"temp-sweep": np.array([5.0])}, "time")


@pytest.mark.parametrize("text, value", [
    ("60u", 60e-6), ("82.01u", 82.01e-6), ("1meg", 1e6), ("1MEG", 1e6), ("1M", 1e-3), ("40f", 40e-15),
    ("2e-05", 2e-05), ("-.5p", -0.5e-12), ("1.5e3k", 1.5e6), ("3g", 3e9), ("7n", 7e-9), (" 12 ", 12.0),
])
def test_spice_number(text, value):
    assert measure.spice_number(text) == value


@pytest.mark.parametrize("text", ["5us", "1e", "abc", "", "{t_edge}", "1..2", "1 k"])
def test_spice_number_refuses(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        measure.spice_number(text)


def test_deck_param():
    deck = CASES / "deck_params.sp"
    assert measure.deck_param(deck, "t_edge") == 60e-6
    assert measure.deck_param(deck, "t_probe") == 82.01e-6
    assert measure.deck_param(deck, "width") == 1e6
    assert measure.deck_param(deck, "plain") == 2e-05
    with pytest.raises(MeasureError, match="not as a plain number"):
        measure.deck_param(deck, "later")
    with pytest.raises(MeasureError, match="sets no .param t_fall"):
        measure.deck_param(deck, "t_fall")
    with pytest.raises(MeasureError, match="does not exist"):
        measure.deck_param(CASES / "absent.sp", "t_edge")
