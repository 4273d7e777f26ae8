"""Guest-rail waveform measurements"""

import re
from decimal import Decimal
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement whose input is missing, unreadable or out of range."""


# Raw files

def read_raw(path):
    """Return {trace name: array} from an ngspice raw file, failing on a missing or garbled file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} does not exist")
    if path.stat().st_size == 0:
        raise MeasureError(f"raw file {path} is empty")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        names = raw.get_trace_names()
        traces = {name.lower(): np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except Exception as error:
        raise MeasureError(f"raw file {path} cannot be read: {error}") from error
    if not traces:
        raise MeasureError(f"raw file {path} holds no traces")
    lengths = {len(wave) for wave in traces.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError(f"raw file {path} has traces of unequal or zero length")
    for name, wave in traces.items():
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"raw file {path}: trace {name} holds values that are not finite")
    return traces


def trace(traces, name):
    """One trace by name, failing when it is absent."""
    try:
        return traces[name.lower()]
    except KeyError:
        raise MeasureError(f"trace {name} is missing; present: {', '.join(sorted(traces))}") from None


DC_SWEEP_NAMES = ("v(v-sweep)", "i(i-sweep)", "v-sweep", "i-sweep")


def sweep_axis(traces, *names):
    """Real part of the first of names present in traces.

    With no names, the DC sweep scale that ngspice writes for a swept source is looked for, and
    then any trace whose name contains "sweep".
    """
    for name in names or DC_SWEEP_NAMES:
        if name.lower() in traces:
            return np.real(traces[name.lower()])
    if not names:
        for name in traces:
            if "sweep" in name:
                return np.real(traces[name])
    wanted = ", ".join(names or DC_SWEEP_NAMES)
    raise MeasureError(f"none of the axes {wanted} is in the raw file; present: {', '.join(sorted(traces))}")


# Printed figures

def report(name, value, scale=1.0):
    print(f"{name} = {value * scale:.6g}")


# Numbers and parameters of decks

SPICE_EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?")


def spice_number(text):
    """Value of a SPICE number such as 5u, 1.5meg or 2e-05; a trailing unit (5us) is refused."""
    match = SPICE_NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")

    # Scale in decimal so that 60u reads exactly as the literal 60e-6 would
    return float(Decimal(match.group(1)).scaleb(SPICE_EXPONENT.get(match.group(2) or "", 0)))


def deck_param(path, name):
    """Number that the last .param line of a deck gives name.

    Only plain numbers are read, so a parameter set by an expression in braces fails, as does a
    parameter that the deck does not set.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"deck {path} does not exist")
    found = None
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) < 2 or words[0].lower() != ".param":
            continue
        for match in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", words[1]):
            if match.group(1).lower() == name.lower():
                found = match.group(2)
    if found is None:
        raise MeasureError(f"deck {path} sets no .param {name}")
    try:
        return spice_number(found)
    except MeasureError:
        raise MeasureError(f"deck {path} gives {name} as {found}, not as a plain number") from None


# Loop gain

def middlebrook(tv, ti):
    """Loop gain from the voltage-injection and current-injection ratios (double injection)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_gain_from_probe(v_return, v_forward, i_probe):
    """Loop gain T from a zero-volt probe between the return node and the forward node.

    v_return and v_forward are the node voltages of the voltage-injection run. i_probe is the
    current that flows from the forward node through the probe to the return node in the
    current-injection run, with a unit current injected into the forward node.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    tv = -v_return / v_forward
    ti = i_probe / (1.0 - i_probe)
    return middlebrook(tv, ti)


def _crossing(x, y, level):
    """Interpolated x where y goes through level between two neighbouring samples (log x)."""
    logx = np.log10(x)
    return 10 ** np.interp(level, sorted(y), logx if y[0] < y[1] else logx[::-1])


def loop_margins(freq, gain, f_max=100e6):
    """Phase margin at the worst unity-gain crossing up to f_max, with the first crossing and the gain margin.

    gain is the loop gain T. For negative feedback T is positive and real at the lowest frequency.
    One other shape is accepted: T negative and larger than 1 at the lowest frequency, with its phase
    rising from -180 deg towards -90 deg. That is an open-loop pole in the right half plane, made by
    an inner loop that is positive feedback while the outer loop is broken; the Nyquist curve then
    circles -1 once counter-clockwise, and the closed loop is stable when the margins at the
    crossings are positive. The phase is then counted from -180 deg at the lowest frequency.
    A negative T whose phase falls is positive feedback and fails.
    """
    freq = np.real(np.asarray(freq)).astype(float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size:
        raise MeasureError("loop gain needs at least three points and one frequency a point")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    keep = freq <= f_max * (1 + 1e-9)
    freq, gain = freq[keep], gain[keep]

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"loop gain at {freq[0]:.3g} Hz is {magnitude_db[0]:.1f} dB, so it has no unity crossing")
    inner_positive = False
    if abs(phase[0]) > 90:
        # Count the phase from -180 deg and see which way it leaves
        phase = phase - 360.0 * np.round((phase[0] + 180.0) / 360.0)
        moved = np.nonzero(np.abs(phase - phase[0]) > 10.0)[0]
        if moved.size == 0 or phase[moved[0]] < phase[0] or magnitude_db[moved[0]] <= 0:
            raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")
        inner_positive = True

    # Collect every unity-gain crossing
    crossings = []
    for index in np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]:
        span = slice(index, index + 2)
        f_cross = _crossing(freq[span], magnitude_db[span], 0.0)
        p_cross = np.interp(np.log10(f_cross), np.log10(freq[span]), phase[span])
        crossings.append((f_cross, 180.0 + p_cross))
    if not crossings:
        raise MeasureError(f"loop gain stays above 0 dB up to {freq[-1]:.3g} Hz")
    for f_cross, margin in crossings:
        if margin > 180.0:
            raise MeasureError(f"loop gain leads by {margin - 180.0:.0f} deg at its {f_cross:.3g} Hz crossing, so the loop is not negative feedback")

    # Gain margin at each -180 deg crossing of the phase; with an inner positive loop,
    # only those after the phase has left its starting -180 deg
    start = np.nonzero(phase > -170.0)[0][0] if inner_positive else 0
    margins = []
    for level in (-180.0, -540.0):
        below = phase + (-level)
        for index in np.nonzero(np.sign(below[:-1]) != np.sign(below[1:]))[0]:
            if index < start:
                continue
            span = slice(index, index + 2)
            f_cross = _crossing(freq[span], phase[span], level)
            g_cross = np.interp(np.log10(f_cross), np.log10(freq[span]), magnitude_db[span])
            margins.append(-g_cross)

    worst_f, worst_pm = min(crossings, key=lambda item: item[1])
    return {
        "pm_deg": worst_pm,
        "pm_freq_hz": worst_f,
        "ugf_hz": crossings[0][0],
        "gm_db": min(margins) if margins else None,
        "crossings": len(crossings),
        "dc_gain_db": magnitude_db[0],
        "dc_phase_deg": phase[0],
    }


# Transients

def window_average(time, value, start, stop):
    """Time average of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def value_at(time, value, when):
    """Value interpolated at one time."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:.3g} s lies outside the run")
    return float(np.interp(when, time, value))


def _excursion(time, value, edge, settle, before, sign):
    """Largest excursion below (sign -1) or above (sign +1) the level just before an edge."""
    reference = window_average(time, value, edge - before, edge)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= edge) & (time <= edge + settle)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples within {settle:.3g} s after the edge at {edge:.3g} s")
    delta = value[inside] - reference
    return max(0.0, float(delta.max() if sign > 0 else -delta.min()))


def undershoot(time, value, edges, settle, before=0.2e-6):
    """Worst drop below the pre-edge level over every edge in edges, in the unit of value."""
    if len(edges) == 0:
        raise MeasureError("undershoot needs at least one edge")
    return max(_excursion(time, value, edge, settle, before, -1) for edge in edges)


def overshoot(time, value, edges, settle, before=0.2e-6):
    """Worst rise above the pre-edge level over every edge in edges."""
    if len(edges) == 0:
        raise MeasureError("overshoot needs at least one edge")
    return max(_excursion(time, value, edge, settle, before, +1) for edge in edges)


def settling_time(time, value, start, final, band):
    """Time from start until value stays within band (a fraction) of final up to the end of the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0:
        raise MeasureError("settling needs a non-zero final value")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no samples after {start:.3g} s")
    outside = np.abs(value[after] - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError(f"the signal ends {value[-1]:.4g}, outside {band:.1%} of {final:.4g}")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = time[after], value[after]
    edge = final + np.sign(values[last] - final) * band * abs(final)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def ringing(time, value, edge, settle, before=0.2e-6):
    """Second extremum after an edge as a share of the first, both from the final level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= edge) & (time <= edge + settle)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples after the edge at {edge:.3g} s")
    final = window_average(time, value, edge + 0.8 * settle, edge + settle)
    deviation = value[inside] - final
    first = np.argmax(np.abs(deviation))
    rest = deviation[first:]
    opposite = rest * np.sign(deviation[first]) < 0
    if not opposite.any():
        return 0.0
    return float(np.abs(rest[opposite]).max() / abs(deviation[first]))


# Small signal

def ratio_db_at(freq, numerator, denominator, f0):
    """20 log10 of |numerator / denominator|, interpolated at f0 on a log axis."""
    freq = np.real(np.asarray(freq)).astype(float)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:.3g} Hz lies outside the sweep")
    level = 20 * np.log10(np.abs(np.asarray(numerator) / np.asarray(denominator)))
    return float(np.interp(np.log10(f0), np.log10(freq), level))


def psrr_db(freq, v_out, v_in, f0):
    """Supply rejection at f0: the attenuation from the supply to the output, in dB."""
    return -ratio_db_at(freq, v_out, v_in, f0)


# Noise

def _densities(density, size=None):
    density = np.asarray(density)
    if np.iscomplexobj(density):
        raise MeasureError("a noise density must be real")
    density = density.astype(float)
    if density.ndim != 1 or density.size < 2 or (size is not None and density.size != size):
        raise MeasureError(f"a noise density needs one value a frequency, not shape {density.shape}")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density holds values that are negative or not finite")
    return density


def rms_noise(frequencies, density):
    """rms value over the band of frequencies, from a density in unit per root hertz (trapezoid)."""
    frequencies = np.real(np.asarray(frequencies)).astype(float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("noise needs at least two frequencies, rising")
    density = _densities(density, frequencies.size)
    return float(np.sqrt(np.trapezoid(density ** 2, frequencies)))


def noise_sum(densities):
    """Density of uncorrelated sources together: the root of the sum of their squares."""
    densities = [_densities(density) for density in densities]
    if not densities:
        raise MeasureError("noise_sum needs at least one density")
    if len({density.size for density in densities}) != 1:
        raise MeasureError("noise densities of unequal length cannot be added")
    return np.sqrt(sum(density ** 2 for density in densities))


def crossing_level(x, y, level):
    """First x where y reaches level, with linear interpolation, for a y that rises."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(y >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the curve does not rise through {level:.4g}")
    index = above[0]
    return float(np.interp(level, y[index - 1:index + 1], x[index - 1:index + 1]))
