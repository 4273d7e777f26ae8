"""Guest-rail bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError, report

VOUT_NOMINAL = 1.2
START_BAND = 0.03
DECKS = Path(__file__).resolve().parent.parent / "benches"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def load(name):
    return measure.read_raw(run_folder() / name)


def deck_time(bench, name):
    """A time that the bench's own deck sets with .param, in seconds."""
    return measure.deck_param(DECKS / f"{bench}.sp", name)


def require_started(vout, when):
    """Fail the run when VOUT has not come within the start band of its nominal value."""
    error = abs(vout - VOUT_NOMINAL) / VOUT_NOMINAL
    if error > START_BAND:
        raise MeasureError(f"VOUT is {vout:.4f} V at {when}, not within 3 % of {VOUT_NOMINAL} V, so the regulator did not start")


def vout_before(raw, edge, event, settle=5e-6):
    """Time and VOUT of a run, after reporting VOUT over `settle` before an edge and failing the
    run when the regulator had not started by then."""
    traces = load(raw)
    time = measure.sweep_axis(traces, "time")
    vout = np.real(measure.trace(traces, "v(vout)"))
    before = measure.window_average(time, vout, edge - settle, edge)
    report("vout_before_v", before)
    require_started(before, event)
    return time, vout


# Quiescent current from enable

def iq():
    traces = load("iq.raw")
    time = measure.sweep_axis(traces, "time")
    vout = np.real(measure.trace(traces, "v(vout)"))
    supply = -np.real(measure.trace(traces, "i(vsup)"))
    stop = time[-1]
    start = stop - 20e-6

    vout_start = measure.value_at(time, vout, start)
    vout_end = measure.value_at(time, vout, stop)
    report("vout_window_start_v", vout_start)
    report("vout_window_drift_mv", vout_end - vout_start, 1e3)
    require_started(vout_start, "the start of the averaging window")
    require_started(vout_end, "the end of the run")
    report("iq_ua", measure.window_average(time, supply, start, stop), 1e6)


# Wake-up from enable at 1 mA

def wake():
    traces = load("wake.raw")
    time = measure.sweep_axis(traces, "time")
    vout = np.real(measure.trace(traces, "v(vout)"))
    supply = -np.real(measure.trace(traces, "i(vsup)"))
    enable = deck_time("wake", "t_en")
    final = measure.window_average(time, vout, time[-1] - 5e-6, time[-1])
    report("vout_final_v", final)
    require_started(final, "the end of the run")
    report("wake_us", measure.settling_time(time, vout, enable, final, 0.02), 1e6)
    report("inrush_ma", supply[time >= enable].max(), 1e3)
    report("overshoot_mv", max(0.0, vout[time >= enable].max() - final), 1e3)


# Slow supply ramp with enable tied to the supply

def ramp():
    traces = load("ramp.raw")
    time = measure.sweep_axis(traces, "time")
    vout = np.real(measure.trace(traces, "v(vout)"))
    final = measure.window_average(time, vout, time[-1] - 10e-6, time[-1])
    report("vout_final_v", final)
    report("error_pct", abs(final - VOUT_NOMINAL) / VOUT_NOMINAL, 100)


# Fast supply ramp with enable tied to the supply

def ramp_fast():
    traces = load("ramp_fast.raw")
    time = measure.sweep_axis(traces, "time")
    vout = np.real(measure.trace(traces, "v(vout)"))
    final = measure.window_average(time, vout, time[-1] - 10e-6, time[-1])
    report("vout_final_v", final)
    require_started(final, "the end of the run")
    report("peak_v", vout.max())
    report("overshoot_mv", max(0.0, vout.max() - VOUT_NOMINAL), 1e3)


# Supply step from 1.6 to 1.98 V and back

def line():
    up, down = deck_time("line", "t_rise"), deck_time("line", "t_fall")
    time, vout = vout_before("line.raw", up, "the supply step")
    rise = measure.overshoot(time, vout, [up], down - up, before=5e-6)
    fall = measure.undershoot(time, vout, [down], time[-1] - down, before=5e-6)
    report("rise_mv", rise, 1e3)
    report("fall_mv", fall, 1e3)
    report("excursion_mv", max(rise, fall), 1e3)


# Supply fall from 1.98 to 1.6 V in 5 us

def line_fall():
    fall = deck_time("line_fall", "t_fall")
    time, vout = vout_before("line_fall.raw", fall, "the supply fall")
    settle = time[-1] - fall
    low = measure.undershoot(time, vout, [fall], settle, before=5e-6)
    high = measure.overshoot(time, vout, [fall], settle, before=5e-6)
    report("low_mv", low, 1e3)
    report("high_mv", high, 1e3)
    report("excursion_mv", max(low, high), 1e3)


# Load step and release

def load_step(raw, rise, settle):
    """VOUT of a load-step run, after reporting the undershoot of its rising edge."""
    time, vout = vout_before(raw, rise, "the load step", settle)
    report("undershoot_mv", measure.undershoot(time, vout, [rise], 10e-6), 1e3)
    return time, vout


def step():
    rise, release, probe = (deck_time("step", name) for name in ("t_step", "t_release", "t_probe"))
    time, vout = load_step("step.raw", rise, 5e-6)

    # Rise above the pre-step level while the load is still rising (one open-loop kick)
    report("kick_mv", measure.overshoot(time, vout, [rise], 1e-6, before=5e-6), 1e3)
    report("overshoot_mv", measure.overshoot(time, vout, [release], probe - release), 1e3)
    report("ringing_pct", measure.ringing(time, vout, probe, time[-1] - probe), 100)


def step_wake():
    # Take the delay of the row that signoff runs, else the deck's own
    if "SIGNOFF_DELAY" in os.environ:
        delay = measure.spice_number(os.environ["SIGNOFF_DELAY"])
    else:
        delay = deck_time("step_wake", "delay")
    load_step("step_wake.raw", deck_time("step_wake", "t_en") + delay, 1e-6)


# Loop gain by double injection

def probe_margins(name, before, after):
    """Margins of the loop broken by the probe between nodes before and after, from the voltage and
    current injection runs NAME_v.raw and NAME_i.raw; gm_db is reported here."""
    voltage = load(f"{name}_v.raw")
    current = load(f"{name}_i.raw")
    freq = measure.sweep_axis(voltage, "frequency")
    if not np.allclose(freq, measure.sweep_axis(current, "frequency")):
        raise MeasureError("the two injection runs have different frequency points")
    gain = measure.loop_gain_from_probe(
        measure.trace(voltage, f"v({before})"),
        measure.trace(voltage, f"v({after})"),
        measure.trace(current, "i(vprobe)"),
    )
    margins = measure.loop_margins(freq, gain)
    report("pm_deg", margins["pm_deg"])
    report("ugf_hz", margins["ugf_hz"])
    report("dc_gain_db", margins["dc_gain_db"])
    if margins["gm_db"] is None:
        print(f"note: the loop phase stays above -180 deg up to {freq[-1]:.3g} Hz, so gm_db is the attenuation there")
        report("gm_db", -20 * np.log10(abs(gain[-1])))
    else:
        report("gm_db", margins["gm_db"])
    return margins


def loop():
    margins = probe_margins("loop", "vfb_tap", "vfb")
    report("crossings", margins["crossings"])
    report("dc_phase_deg", margins["dc_phase_deg"])


# Reference core loop gain by double injection at PG

def ref_loop():
    probe_margins("ref_loop", "pg_opamp", "pg")


# REFSEL raised and lowered again at 5 mA

def mode():
    rise, fall = deck_time("mode", "t_on"), deck_time("mode", "t_off")
    window = fall - rise
    time, vout = vout_before("mode.raw", rise, "REFSEL's rise")
    if time[-1] < fall + window * (1 - 1e-6):
        raise MeasureError(f"the run ends {(time[-1] - fall) * 1e6:.3g} us after REFSEL's fall, short of {window * 1e6:.3g} us")

    def distance(edge):
        above = measure.overshoot(time, vout, [edge], window, before=5e-6)
        below = measure.undershoot(time, vout, [edge], window, before=5e-6)
        return max(above, below)

    rise_distance, fall_distance = distance(rise), distance(fall)
    report("rise_mv", rise_distance, 1e3)
    report("fall_mv", fall_distance, 1e3)
    report("excursion_mv", max(rise_distance, fall_distance), 1e3)
    end = measure.window_average(time, vout, time[-1] - 5e-6, time[-1])
    report("vout_end_v", end)
    require_started(end, "the end of the run")


# Supply rejection at 5 mA

def psrr():
    traces = load("psrr.raw")
    freq = measure.sweep_axis(traces, "frequency")
    v_out, v_in = measure.trace(traces, "v(vout)"), measure.trace(traces, "v(vin)")
    report("psrr_db", measure.psrr_db(freq, v_out, v_in, 100e3))
    report("psrr_1k_db", measure.psrr_db(freq, v_out, v_in, 1e3))


# DC output at zero load and 5 mA

def vout():
    traces = load("vout.raw")
    vout = np.real(measure.trace(traces, "v(vout)"))
    vin = np.real(measure.trace(traces, "v(vin)"))
    gate = np.real(measure.trace(traces, "v(xdut.gate)"))
    vbn = np.real(measure.trace(traces, "v(xdut.vbn)"))

    # A beta multiplier left in its zero-current state reads as a dead vbn
    if vbn.min() < 0.2:
        raise MeasureError(f"vbn is {vbn.min():.3f} V, so the bias carries no current")
    report("vout_0_v", vout[0])
    report("vout_5m_v", vout[-1])
    report("vin_minus_gate_mv", vin[0] - gate[0], 1e3)
    report("error_pct", np.abs(vout - VOUT_NOMINAL).max() / VOUT_NOMINAL, 100)


# Leakage with enable low

def off():
    traces = load("off.raw")
    supply = -np.real(measure.trace(traces, "i(vsup)"))
    vin = np.real(measure.trace(traces, "v(vin)"))
    gate = np.real(measure.trace(traces, "v(xdut.gate)"))
    report("vin_minus_gate_mv", vin[0] - gate[0], 1e3)
    report("ileak_ua", supply[0], 1e6)


# Sensing-and-control pair against load

def sac():
    traces = load("sac.raw")
    load_current = measure.sweep_axis(traces, "i(i-sweep)", "i-sweep", "i(iload)")
    aux = np.real(measure.trace(traces, "i(vaux)"))
    fol = np.real(measure.trace(traces, "i(vfol)"))
    for label, point in (("0", 0.0), ("100u", 100e-6), ("500u", 500e-6)):
        report(f"aux_ua_{label}", np.interp(point, load_current, aux), 1e6)
        report(f"fol_ua_{label}", np.interp(point, load_current, fol), 1e6)
    half = 0.5 * (aux.min() + aux.max())
    report("threshold_ua", measure.crossing_level(load_current, aux, half), 1e6)


BENCHES = {
    "iq": iq,
    "wake": wake,
    "ramp": ramp,
    "ramp_fast": ramp_fast,
    "line": line,
    "line_fall": line_fall,
    "mode": mode,
    "step": step,
    "step_wake": step_wake,
    "loop": loop,
    "ref_loop": ref_loop,
    "psrr": psrr,
    "vout": vout,
    "off": off,
    "sac": sac,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m guest_rail.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
