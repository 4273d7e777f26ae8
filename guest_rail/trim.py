"""Guest-rail reference trim"""

import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, report
from .model_benches import Simulator, printed

TARGET = 0.9
# The untrimmed curve is a bow with its top near 27 C: it lies 0.49 to 0.54 % below its 27 C value
# at -40 and at 105 C at tt, ss and ff without mismatch (trim bench, schematic). The trim therefore
# aims VREF at 27 C a quarter of a percent above 0.9 V, so that the bow is centred on 0.9 V.
BOW_CENTRE = 0.0025
TRIM_AIM = TARGET * (1 + BOW_CENTRE)
VOUT_NOMINAL = 1.2
BITS = 5
MIDDLE = 16
TOP = 2 ** BITS - 1

TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (1.6, 1.8, 1.98)
LOADS = (0.0, 5e-3)

# Dead-state bounds: Q1's emitter below this means the core carries no current, and VOUT more
# than 10 % from the divider's image of VREF means the regulator is not regulating (at the end
# codes VREF itself lies up to about 10 % from 0.9 V, so VOUT is judged against VREF)
CORE_LEAST_QA = 0.4
VOUT_BAND = 0.10

# Where Newton, gmin and source stepping all fail (ff devices at -40 C and 1.6 V with load, for
# one), ngspice falls back on a pseudo-transient of 10 us, which leaves the 6 MOhm, 21 pF filter
# tens of millivolts short. 1 ms is eight of its time constants.
SETTLE_STEP = 1e-6
SETTLE_TIME = 1e-3

# VREF drives gates only, so the mode switch between the filter and VREF carries no current at
# a true operating point; 10 uV across it is about 0.6 nA
SWITCH_DROP = 10e-6

NODES = {"vref": "v(vref)", "vout": "v(vout)", "qa": "v(xdut.xcore.xref.xsplit.qa)",
         "filter": "v(xdut.xcore.xref.xsplit.xstring.vf)"}

# Every deck of one sample instantiates exactly this circuit: a mismatch draw holds only while
# the netlist text is the same, so temperature, supply, load and code change through .temp and
# alter lines alone. At the default reltol an operating point can settle with nanoamps in the
# 6 MOhm filter that end nowhere and VREF tens of millivolts low, so reltol is tightened.
NETLIST = """\
.option reltol=1e-5
.param vdd=1.8
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
xdut vin 0 vout en vref vin trim4 trim3 trim2 trim1 trim0 guest_rail
Iload vout 0 0
.nodeset v(xdut.xcore.vbn)=0.56 v(xdut.xcore.vbp)={vdd-1.06}
.nodeset v(xdut.xcore.xref.xsplit.qa)=0.7 v(xdut.xcore.xref.qb)=0.7 v(xdut.xcore.xref.pg)={vdd-0.65}
.nodeset v(xdut.xcore.xref.xsplit.xcore.st)=0 v(xdut.xcore.xref.xsplit.xcore.tm)={vdd}
.nodeset v(xdut.xcore.xref.xsplit.xcore.tw)={vdd} v(xdut.xcore.refgood)={vdd}"""


@dataclass(frozen=True)
class Point:
    code: int
    supply: float = TRIM_SUPPLY
    load: float = 0.0


# Code arithmetic

def trim_levels(code, high):
    """Voltages of TRIM4 down to TRIM0 for a code."""
    if not 0 <= code <= TOP:
        raise MeasureError(f"trim code {code} is outside 0 to {TOP}")
    return [high if code >> bit & 1 else 0.0 for bit in reversed(range(BITS))]


def clamp(code):
    return min(max(code, 0), TOP)


def code_from_step(vref_mid, vref_bottom, vref_top, target=TARGET):
    """Code that brings VREF to the target, from the mean step between codes 0 and 31."""
    step = (vref_top - vref_bottom) / TOP
    if step <= 0:
        raise MeasureError(f"VREF falls or stays from code 0 ({vref_bottom:.4f} V) to code {TOP} "
                           f"({vref_top:.4f} V), so the trim does not work")
    return clamp(round(MIDDLE + (target - vref_mid) / step)), step


def neighbours(code):
    return sorted({clamp(code - 1), clamp(code), clamp(code + 1)})


def best_code(vref_by_code, target=TARGET):
    """Code whose VREF lies nearest the target; the lower code wins a tie."""
    if not vref_by_code:
        raise MeasureError("no code was measured")
    return min(sorted(vref_by_code), key=lambda code: abs(vref_by_code[code] - target))


# Error figures

def error_pct(value, nominal):
    return 100 * abs(value / nominal - 1)


def largest_error_pct(values, nominal):
    values = list(values)
    if not values:
        raise MeasureError("no value to take an error of")
    return max(error_pct(value, nominal) for value in values)


def box_tc_ppm(vref_by_temperature, nominal=TARGET):
    """Box-method temperature coefficient over the temperatures given."""
    if len(vref_by_temperature) < 2:
        raise MeasureError("a temperature coefficient needs at least two temperatures")
    temperatures = sorted(vref_by_temperature)
    values = list(vref_by_temperature.values())
    return (max(values) - min(values)) / (nominal * (temperatures[-1] - temperatures[0])) * 1e6


# Decks and readings

def control(points):
    """Control lines that set each point by alter lines, solve it and print its nodes."""
    lines = [".control", f"optran 1 1 1 {SETTLE_STEP:g} {SETTLE_TIME:g} 0"]
    for index, point in enumerate(points):
        lines += [f"alter vsup dc={point.supply:.6g}", f"alter ven dc={point.supply:.6g}"]
        for bit, level in zip(reversed(range(BITS)), trim_levels(point.code, point.supply)):
            lines.append(f"alter vtrim{bit} dc={level:.6g}")
        lines += [f"alter iload dc={point.load:.6g}", "op"]
        names = []
        for quantity, node in NODES.items():
            lines.append(f"let {quantity}_p{index} = {node}")
            names.append(f"{quantity}_p{index}")
        lines.append("print " + " ".join(names))
    lines.append(".endc")
    return lines


def deck(temperature, points):
    return "\n".join([f".temp {temperature:g}", NETLIST] + control(points))


def readings(log, count):
    """[{quantity: value}] of points 0 to count - 1 from a log, failing on any value not printed."""
    values = printed(log)
    found = []
    for index in range(count):
        point = {}
        for quantity in NODES:
            name = f"{quantity}_p{index}"
            if name not in values:
                raise MeasureError(f"ngspice printed no {name}")
            point[quantity] = values[name]
        found.append(point)
    return found


def require_operating(reading, where):
    """Fail a point whose reference core or regulator sits in a dead state."""
    if reading["qa"] < CORE_LEAST_QA:
        raise MeasureError(f"{where}: qa is {reading['qa']:.3f} V, so the reference core carries no current")
    regulated = reading["vref"] * VOUT_NOMINAL / TARGET
    if error_pct(reading["vout"], regulated) > 100 * VOUT_BAND:
        raise MeasureError(f"{where}: VOUT is {reading['vout']:.3f} V, more than 10 % from {regulated:.3f} V "
                           f"(VREF times 12/9), "
                           f"so the regulator is not at its operating point")
    if abs(reading["vref"] - reading["filter"]) > SWITCH_DROP:
        raise MeasureError(f"{where}: VREF is {(reading['vref'] - reading['filter']) * 1e6:.1f} uV from the filter "
                           f"node, so ngspice settled on a false operating point with current into the ea's gates")


def simulate(simulator, name, temperature, points):
    log = simulator.run(name, deck(temperature, points), top=True)
    found = readings(log, len(points))
    settled = log.count("Transient op started")
    if settled:
        print(f"trim: {name}: {settled} of {len(points)} operating points settled by the {SETTLE_TIME * 1e3:g} ms pseudo-transient")
    for point, reading in zip(points, found):
        require_operating(reading, f"{name}, {temperature:g} C, {point.supply:g} V, "
                                   f"{point.load * 1e3:g} mA, code {point.code}")
    return found


# Search and hold

def search(simulator):
    """Code that brings VREF nearest TRIM_AIM at 27 C and 1.8 V, VREF at the middle code, the step
    and every code read."""
    first = [Point(MIDDLE), Point(0), Point(TOP)]
    mid, bottom, top = (reading["vref"] for reading in simulate(simulator, "trim_step", TRIM_TEMPERATURE, first))
    estimate, step = code_from_step(mid, bottom, top, TRIM_AIM)
    print(f"trim: VREF {bottom:.4f}, {mid:.4f} and {top:.4f} V at codes 0, {MIDDLE} and {TOP}, "
          f"step {step * 1e3:.3f} mV, estimate {estimate}")

    candidates = [Point(code) for code in neighbours(estimate)]
    found = simulate(simulator, "trim_choice", TRIM_TEMPERATURE, candidates)
    vref_by_code = {point.code: reading["vref"] for point, reading in zip(candidates, found)}
    code = best_code(vref_by_code, TRIM_AIM)
    print("trim: VREF " + ", ".join(f"{vref:.4f} V at code {c}" for c, vref in vref_by_code.items())
          + f"; code {code} kept")
    read = {0: bottom, MIDDLE: mid, TOP: top, **vref_by_code}
    return code, mid, step, read


def hold(simulator, code):
    """VREF and VOUT with the code at every temperature, supply and load."""
    points = [Point(code, supply, load) for supply in SUPPLIES for load in LOADS]
    held = []
    for temperature in TEMPERATURES:
        name = f"trim_hold_{temperature:g}c".replace("-", "m")
        for point, reading in zip(points, simulate(simulator, name, temperature, points)):
            held.append({"temp": temperature, "vdd": point.supply, "iload": point.load,
                         "vref": reading["vref"], "vout": reading["vout"]})
    return held


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    cells_path = os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not cells_path:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    started = time.time()
    simulator = Simulator(folder, header, cells_path)
    print(f"trim: corner {corner}, process {os.environ.get('SIGNOFF_PROCESS', '?')}, seed {seed or 'none'}; "
          f"trimmed to {TRIM_AIM:.4f} V at {TRIM_TEMPERATURE:g} C and {TRIM_SUPPLY} V")

    # Find the code at 27 C and 1.8 V
    code, mid, step, read = search(simulator)
    report("code", code)
    report("vref_mid_v", mid)
    report("vref_mid_error_pct", error_pct(mid, TARGET))
    report("step_mv", step, 1e3)

    # Hold it over temperature, supply and load
    held = hold(simulator, code)
    report("vref_error_pct", largest_error_pct((point["vref"] for point in held), TARGET))
    report("vout_error_pct", largest_error_pct((point["vout"] for point in held), VOUT_NOMINAL))

    # Datasheet curve at 1.8 V and zero load
    curve = {point["temp"]: point["vref"] for point in held
             if point["vdd"] == TRIM_SUPPLY and point["iload"] == 0.0}
    for temperature, vref in curve.items():
        report(f"vref_{temperature:g}c_v".replace("-", "m"), vref)
    report("tc_ppm", box_tc_ppm(curve))

    record = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""), "seed": seed,
              "code": code, "vref_mid_v": mid, "step_v": step,
              "read": {str(c): vref for c, vref in sorted(read.items())},
              "temperatures": list(curve), "vref_1v8": list(curve.values()), "points": held}
    (folder / "trim.json").write_text(json.dumps(record, indent=1))
    print(f"trim: {simulator.count} ngspice runs in {time.time() - started:.0f} s of wall time")


def main():
    try:
        run()
    except MeasureError as error:
        print(f"error: trim: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
