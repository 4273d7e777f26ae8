"""Guest-rail model"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# One thread a run: the sign-off runs corners side by side
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .model_benches import (  # noqa: E402
    REFERENCE_RESISTANCE, SUPPLY_RESISTANCE, VREF, Simulator, bias_point, divider_point, ea_balance,
    follower_sweep, port_noise, read_points, regulator, sense_sweep, transistor_loop)
from .rational import Rational  # noqa: E402

LOADS = (0.0, 50e-6, 100e-6, 200e-6, 1e-3, 5e-3)
LOAD_WORKERS = 3
VOUT_NOMINAL = 1.2
LOOP_FREQUENCIES = np.logspace(-3, 8, 221)  # as the loop bench: 20 a decade, 1 mHz to 100 MHz
NOISE_BAND = (100.0, 100e3)
NOISE_LOAD = 5e-3
TARGET_BAND = 0.10  # largest departure of the divider's target from 1.2 V that the loop is linearized at
QUIET_SUPPLY_CURRENT = 12e-6  # blocks' own current, for the drop on the supply's 0.5 Ohm
SIGMAS = 3

# Largest distance of the DC chain from the whole regulator's operating point
CHAIN_BOUND = {"vout": 1e-3, "vfb": 1e-3, "gate": 5e-3}
FLOATING_CURRENT = 1e-9  # fol carries less than this once the sac has moved its whole tail


class Dropout(MeasureError):
    """The pass array cannot reach the output voltage that the loop asks for."""


# Devices of a block, found by the nets on their terminals

class Block:
    """One block's devices at their operating point in the block's own bench.

    A device is named by the net on its gate and the two nets of its channel, since an extracted
    netlist numbers its devices and may swap a drain with its source. aliases maps a block's own
    node to the regulator net it stands for (the pass array's rails, say).
    """

    def __init__(self, point, aliases=None):
        self.cell = point.instance.cell
        self.elements = []
        for where, kind, nodes, model, params, op in point.elements:
            nodes = [(aliases or {}).get(node, node) for node in nodes]
            self.elements.append((where, kind, nodes, model, params, op))

    def mos(self, gate=None, channel=None, required=True):
        found = [op for _, kind, nodes, _, _, op in self.elements if kind == "mos"
                 and (gate is None or nodes[1] == gate)
                 and (channel is None or sorted((nodes[0], nodes[2])) == sorted(channel))]
        if required and not found:
            raise MeasureError(f"{self.cell}: no device with its gate on {gate} and its channel between {channel}")
        return found

    def total(self, quantities, gate=None, channel=None, required=True):
        quantities = (quantities,) if isinstance(quantities, str) else quantities
        return sum(op[q] for op in self.mos(gate, channel, required) for q in quantities)

    def conductance(self, node, skip=()):
        """Channel conductance (gds) of every device with one end of its channel on node."""
        return sum(op["gds"] for _, kind, nodes, _, _, op in self.elements
                   if kind == "mos" and node in (nodes[0], nodes[2]) and nodes[0] != nodes[2]
                   and not any(op is other for other in skip))

    def capacitance(self, node, apart=()):
        """Capacitance from node to every other node except those in apart."""
        return sum(value for a, b, value in self._capacitors() if (a == node) != (b == node)
                   and (b if a == node else a) not in apart)

    def coupling(self, first, second):
        return sum(value for a, b, value in self._capacitors() if {a, b} == {first, second})

    def resistance(self, nodes=None):
        """Series resistance of the poly resistors between the nodes given, or of them all."""
        return sum(op["rhead"] + op["rbody"] for _, kind, ends, _, _, op in self.elements
                   if kind == "poly" and (nodes is None or set(ends[:2]) == set(nodes)))

    def path_resistance(self, start, end):
        """Resistance of the chain of poly resistors from start to end (the least, if several)."""
        best = {start: 0.0}
        queue = [start]
        while queue:
            node = min(queue, key=best.get)
            queue.remove(node)
            for _, kind, ends, _, _, op in self.elements:
                if kind != "poly" or node not in ends[:2]:
                    continue
                other = ends[1] if ends[0] == node else ends[0]
                through = best[node] + op["rhead"] + op["rbody"]
                if through < best.get(other, np.inf):
                    best[other] = through
                    queue.append(other)
        if end not in best:
            raise MeasureError(f"{self.cell}: no chain of resistors from {start} to {end}")
        return best[end]

    def _capacitors(self):
        """(node, node, capacitance) of every capacitance the block's elements report."""
        for _, kind, nodes, _, _, op in self.elements:
            if kind == "mos":
                yield from _mos_capacitors(nodes, op)
            elif kind in ("mim", "c"):
                yield nodes[0], nodes[1], op["c"]
            elif kind == "poly":
                yield nodes[0], nodes[2], op["c0"]
                yield nodes[1], nodes[2], op["c1"]


def _mos_capacitors(nodes, op):
    """Two-terminal capacitances of one BSIM4 device: intrinsic, overlaps and junctions.

    The intrinsic charge matrix c_XY is the device's, about its own source, so for a device in
    reverse (vds < 0) its drain and source swap. The intrinsic matrix is not symmetric; the mean
    of c_XY and c_YX is taken as the capacitance between X and Y.
    """
    drain, gate, source, bulk = nodes
    terminal = {"d": drain, "g": gate, "s": source, "b": bulk}
    if op["vds"] < 0:
        terminal["d"], terminal["s"] = source, drain
    pairs = (("g", "d"), ("g", "s"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))
    for x, y in pairs:
        yield terminal[x], terminal[y], -0.5 * (op["c" + x + y] + op["c" + y + x])
    yield gate, drain, op["cgdo"]
    yield gate, source, op["cgso"]
    yield gate, bulk, op["cgbo"]
    yield bulk, drain, op["capbd"]
    yield bulk, source, op["capbs"]


# Block parameters at one operating point

def ea_parameters(ea):
    """Error amplifier: the input pair, its two mirrors and the push-pull output.

    M1 (gate VFB) drives d1, whose diode M3 is mirrored by M5 into GATE (pull-up). M2 (gate VREF)
    drives d2, mirrored by M6 into the diode M7 at n3, which sets the pull-down: M8B under the
    cascode M8 (source sv, C4 to VIN), and M17 under M16 (source sf), where C2 feeds VOUT into
    GATE as a current buffer. C1 is the Miller capacitor from GATE to VOUT; C3 couples VOUT into
    the droop detector's diode at pg. The boosts (MB6, MV9, MSA6, MSB4) are off at rest and enter
    only with their conductance and capacitance.
    """
    pull_down = ea.mos("n3", ("gate", "sv")) + ea.mos("n3", ("gate", "sf"))
    return {
        "gm1": ea.total("gm", "vfb"),
        "gm2": ea.total("gm", "vref"),
        "gds1": ea.total("gds", "vfb"),
        "gds2": ea.total("gds", "vref"),
        "gds6": ea.total("gds", "d2", ("n3", "vin")),
        "g1": ea.total(("gm", "gmbs", "gds"), "vfb"),
        "g2": ea.total(("gm", "gmbs", "gds"), "vref"),
        "g_tail": ea.conductance("tail", skip=ea.mos("vfb") + ea.mos("vref")),
        "c_tail": ea.capacitance("tail"),
        "gm3": ea.total("gm", "d1", ("d1", "vin")),
        "gm5": ea.total("gm", "d1", ("gate", "vin")),
        "g_d1": ea.total("gm", "d1", ("d1", "vin")) + ea.conductance("d1"),
        "c_d1": ea.capacitance("d1"),
        "gm6": ea.total("gm", "d2", ("n3", "vin")),
        "g_d2": ea.total("gm", "d2", ("d2", "vin")) + ea.conductance("d2"),
        "c_d2": ea.capacitance("d2"),
        "g_n3": ea.total("gm", "n3", ("n3", "vss")) + ea.conductance("n3"),
        "c_n3": ea.capacitance("n3"),
        "gm8": ea.total("gm", "n3", ("gate", "sv")),
        "g8": ea.total(("gm", "gmbs", "gds"), "n3", ("gate", "sv")),
        "gm8b": ea.total("gm", "n3", ("sv", "vss")),
        "gds8b": ea.total("gds", "n3", ("sv", "vss")),
        "c_sv": ea.capacitance("sv"),
        "c4": ea.coupling("sv", "vin"),
        "gm16": ea.total("gm", "n3", ("gate", "sf")),
        "g16": ea.total(("gm", "gmbs", "gds"), "n3", ("gate", "sf")),
        "gds16": ea.total("gds", "n3", ("gate", "sf")),
        "gm17": ea.total("gm", "n3", ("sf", "vss")),
        "gds17": ea.total("gds", "n3", ("sf", "vss")),
        "c2": ea.coupling("sf", "vout"),
        "c_sf": ea.capacitance("sf", apart=("vout",)),
        "g_gate": ea.conductance("gate", skip=pull_down),
        "g_gate_vin": sum(op["gds"] for op in ea.mos(channel=("gate", "vin"))),
        "c_gate_vin": ea.coupling("gate", "vin"),
        "c_gate": ea.capacitance("gate", apart=("vout",)),
        "c1": ea.coupling("gate", "vout"),
        "c3": ea.coupling("pg", "vout"),
        "g_pg": ea.total("gm", "pg", ("pg", "vin")) + ea.conductance("pg"),
        "c_pg": ea.capacitance("pg", apart=("vout",)),
        "c_vout": ea.capacitance("vout", apart=("gate", "sf", "pg")),
        "c_vfb": ea.capacitance("vfb", apart=("tail", "d1")),
        "c_gs1": ea.coupling("vfb", "tail"),
        "c_gs2": ea.coupling("vref", "tail"),
        "c_vref": ea.capacitance("vref"),
        "c_gd1": ea.coupling("vfb", "d1"),
        "g_aux": ea.total("gm", "aux", ("aux", "vss")) + ea.conductance("aux"),
        "gm11": ea.total("gm", "aux", ("tail", "vss")),
        "c_aux": ea.capacitance("aux"),
        "tail": ea.total("id", "vfb") + ea.total("id", "vref"),
    }


def pass_parameters(array):
    """Pass array: 100 units from VIN into VOUT and the sense unit into SENSE, all on GATE."""
    return {
        "gm_p": array.total("gm", "gate", ("vout", "vin")),
        "gds_p": array.total("gds", "gate", ("vout", "vin")),
        "c_gate": array.capacitance("gate", apart=("vout",)),
        "c_gate_vout": array.coupling("gate", "vout"),
        "c_gate_vin": array.coupling("gate", "vin"),
        "c_vout_vin": array.coupling("vout", "vin"),
        "c_vout": array.capacitance("vout", apart=("gate",)),
    }


def follower_parameters(follower):
    """Output follower: M21, source on VOUT, with its gate gf low-passed from the diode M20.

    At DC gf follows VOUT through M20 and the string, so M21 adds no conductance; above the
    filter's corner gf holds and VOUT sees gm21. The sinks MF2 and MF3 set M20's current.
    """
    g20 = follower.total(("gm", "gds"), "g", ("g", "vout"))
    sink = follower.conductance("g", skip=follower.mos("g", ("g", "vout")))
    string = follower.resistance()
    return {
        "gm21": follower.total("gm", "gf", ("vss", "vout")),
        "gds21": follower.total("gds", "gf", ("vss", "vout")),
        "g20": g20,
        "g_sink": sink,
        "r_filter": string + 1.0 / (g20 + sink),
        "c_filter": follower.capacitance("gf"),
        "c_vout": follower.capacitance("vout", apart=("gf",)),
        "g_fol": follower.total(("gm", "gds"), "fol", ("fol", "vss")),
        "gm_f2": follower.total("gm", "fol", ("g", "vss")),
    }


def sac_parameters(sac, array, follower):
    """Sensing-and-control pair: the sense unit's current on the sense resistor (tap) against VTH.

    Each side is a pfet with its source degenerated by a resistor chain to the common tail, so
    G_a = 1 / (1 / gm6 + R_a) on the aux side and G_f = 1 / (1 / gm7 + R_f) on the fol side, and
    the pair moves G_sac = G_a G_f / (G_a + G_f) of current into aux per volt of tap above VTH.
    """
    aux_side = 1.0 / (1.0 / sac.total("gm", "vth", ("aux", "sa")) + sac.path_resistance("tail", "sa"))
    fol_gm = sac.total("gm", "tap", ("fol", "sf"))
    fol_side = 1.0 / (1.0 / fol_gm + sac.path_resistance("tail", "sf")) if fol_gm > 0 else 0.0
    return {
        "g_sac": aux_side * fol_side / (aux_side + fol_side),
        "gm_sense": array.total("gm", "gate", ("sense", "vin")),
        "r_sense": sac.path_resistance("tap", "vss"),
        "c_tap": sac.capacitance("tap"),
        "c_aux": sac.capacitance("aux"),
        "c_fol": sac.capacitance("fol") + follower.capacitance("fol"),
    }


def divider_parameters(divider):
    """Feedback divider: one unit from VOUT to VFB under the feed-forward MIM, three below."""
    top = divider.resistance(("vout", "vfb"))
    return {
        "g_top": 1.0 / top,
        "g_bottom": 1.0 / (divider.resistance() - top),
        "c_ff": divider.coupling("vout", "vfb"),
        "c_vfb": divider.capacitance("vfb", apart=("vout",)),
        "c_vout": divider.capacitance("vout", apart=("vfb",)),
        "r_tap": 1.0 / (1.0 / top + 1.0 / (divider.resistance() - top)),
        "vth_share": divider.path_resistance("vth", "vss") / (divider.resistance() - top),
    }


def parameters(points, wires):
    """Every block's parameters, with the regulator's wires and the other blocks' loads on VOUT."""
    blocks = {point.instance.cell: point for point in points}
    aliases = {"pass_array": {"drain_rail": "vout", "source_rail": "vin"}}
    found = {cell: Block(point, aliases.get(cell)) for cell, point in blocks.items()}
    wire = {net: sum(value for a, b, value in wires if net in (a, b)) for net in ("gate", "vfb", "vout", "aux", "fol")}
    ea = ea_parameters(found["ea"])
    sac = sac_parameters(found["sac"], found["pass_array"], found["follower"])
    sac["c_aux"] += ea["c_aux"] + wire["aux"]
    sac["c_fol"] += wire["fol"]
    return {
        "ea": ea,
        "sac": sac,
        "pass": pass_parameters(found["pass_array"]),
        "follower": follower_parameters(found["follower"]),
        "divider": divider_parameters(found["fb_divider"]),
        "c_out": found["cout_bank"].capacitance("vout") + found["sac"].capacitance("vout") + wire["vout"],
        "c_wire_gate": wire["gate"],
        "c_wire_vfb": wire["vfb"],
    }


# Loop gain, block by block

def ea_current(ea):
    """Currents of the ea per volt at VFB, per ampere drawn from its tail by the aux mirror, and
    per volt on VIN.

    With the tail's admittance Y_t = g1 + g2 + g_tail + s C_tail, a volt at VFB and a sink current
    delta leave the tail at ((gm1 + s C_gs1) v - delta) / Y_t, so the input devices carry
    i1 = gm1 v - g1 v_t and i2 = -g2 v_t. The pull-up mirror gives gm5 (i1 - s C_gd1 v) / Y_d1 into GATE, and
    the pull-down side puts gm6 i2 / (Y_d2 Y_n3) on n3. d1 and d2 ride on VIN, so a volt on VIN
    adds gds1 and gds2 to the input devices' currents and gds6 straight into n3.
    Returns {(input, 'up' or 'n3'): Rational}.
    """
    tail = tail_admittance(ea)
    d1 = Rational.factor("d1", ea["g_d1"], ea["c_d1"])
    d2 = Rational.factor("d2", ea["g_d2"], ea["c_d2"])
    n3 = Rational.factor("n3", ea["g_n3"], ea["c_n3"])
    s = Rational.s()
    follow = (ea["gm1"] + s * ea["c_gs1"]) / tail
    supply_tail = (ea["gds1"] + ea["gds2"]) / tail
    second = ea["gm2"] * reference_pickup(ea) - ea["g2"]
    inputs = {"vfb": (ea["gm1"] - ea["g1"] * follow - s * ea["c_gd1"], second * follow, 0.0),
              "tail": (ea["g1"] / tail, -second / tail, 0.0),
              "vin": (ea["gds1"] - ea["g1"] * supply_tail, ea["gds2"] + second * supply_tail, ea["gds6"])}
    found = {}
    for source, (first, second, direct) in inputs.items():
        found[source, "up"] = ea["gm5"] * first / d1
        found[source, "n3"] = (ea["gm6"] * second / d2 + direct) / n3
    return found


def reference_pickup(ea):
    """VREF per volt on the tail: the reference comes through REFERENCE_RESISTANCE, so C_gs2
    drags it, v_ref = s C_gs2 R / (1 + s R C_ref) v_t."""
    return Rational.s() * ea["c_gs2"] * REFERENCE_RESISTANCE / Rational.factor("vref", 1.0, REFERENCE_RESISTANCE * ea["c_vref"])


def tail_admittance(ea):
    """Y_t = g1 + g2 + g_tail + s C_tail less what M2 and C_gs2 give back through VREF."""
    plain = Rational.factor("tail node", ea["g1"] + ea["g2"] + ea["g_tail"], ea["c_tail"])
    return (plain - (ea["gm2"] + Rational.s() * ea["c_gs2"]) * reference_pickup(ea)).named("tail")


def gate_filter(follower):
    """1 + s tau of the follower's gate filter, tau = (R_string + 1 / g_g) C_gf."""
    return Rational.factor("filter", 1.0, follower["r_filter"] * follower["c_filter"])


def follower_admittance(follower):
    """Y_f = gds21 + gm21 (1 - a / (1 + s tau)) + g20 (1 - a), a = g20 / (g20 + g_sink)."""
    share = follower["g20"] / (follower["g20"] + follower["g_sink"])
    held = share / gate_filter(follower)
    return follower["gds21"] + follower["gm21"] * (1 - held) + follower["g20"] * (1 - share)


def follower_from_fol(follower):
    """Current drawn from VOUT per volt on fol: MF2 pulls the diode's gate g, gf follows it
    through the filter, and M20 and M21 both carry more: gm_f2 (gm21 / (1 + s tau) + g20) / (g20 + g_sink)."""
    smoothed = follower["gm21"] / gate_filter(follower)
    return follower["gm_f2"] * (smoothed + follower["g20"]) / (follower["g20"] + follower["g_sink"])


def ea_input(ea):
    """Admittance of the ea's input: its gate to ground and to d1, and C_gs1 to the tail, which
    follows VFB by (gm1 + s C_gs1) / Y_t, so Y_in = s (C_in + C_gd1) + s C_gs1 (1 - v_t / v)."""
    s = Rational.s()
    follow = (ea["gm1"] + s * ea["c_gs1"]) / tail_admittance(ea)
    return s * (ea["c_vfb"] + ea["c_gd1"]) + s * ea["c_gs1"] * (1 - follow)


def divider_gain(divider, c_tap, input_admittance):
    """beta(s) = Y_top / (Y_top + G_bottom + s C_tap + Y_in), the divider's admittance seen from
    VOUT, and the tap's own admittance, with the tap loaded by its capacitance and the ea's input."""
    top = Rational.factor("ff", divider["g_top"], divider["c_ff"])
    bottom = divider["g_bottom"] + Rational.s() * c_tap + input_admittance
    whole = (top + bottom).named("divider")
    return top / whole, top * bottom / whole, whole


def detector_admittance(ea):
    """C3 in series with the droop detector's diode at pg: s C3 Y_pg / (Y_pg + s C3)."""
    pg = Rational.factor("pg", ea["g_pg"], ea["c_pg"])
    through = Rational.factor("detector", ea["g_pg"], ea["c_pg"] + ea["c3"])
    return Rational.s() * ea["c3"] * pg / through


def sac_loop(model, beta):
    """The sac's inner loop: aux (and fol) current per volt on GATE and on VOUT.

    The sense unit turns GATE into tap = -gm_s R_s / (1 + s R_s C_tap) v_g, the divider puts
    VTH = beta(s) k_th v_o, and the pair moves G_sac (tap - VTH) into aux, taken from fol.
    Returns (per volt on GATE, per volt on VOUT) of the aux current.
    """
    sac = model["sac"]
    tap = -sac["gm_sense"] * sac["r_sense"] / Rational.factor("sense tap", 1.0, sac["r_sense"] * sac["c_tap"])
    vth = beta * model["divider"]["vth_share"]
    return sac["g_sac"] * tap, -sac["g_sac"] * vth


def node_equations(model):
    """GATE and VOUT node equations with the loop open at VFB, closed through the sac's inner loop.

    GATE: (g_G + s C_G + s C_GO) v_g - s C_GO v_o - (G16 s C2 / Y_sf) v_o = i_up - i_sink - i_buffer
    VOUT: (gm_p - s C_GO) v_g + (g_O + s C_O + s C_GO + Y_C2 + Y_f + Y_div + Y_det) v_o = i_C2
    with the cascode M8 over M8B giving i_sink = n3 (gm8 (gds8b + s C_sv) + G8 gm8b) / Y_sv and the
    buffer M16 over M17 i_buffer = n3 (gm16 - G16 (gm16 - gm17) / Y_sf), Y_sf = G16 + gds17 + s (C2 + C_sf).
    C_GO is C1 with the pass array's gate-drain capacitance, which feeds GATE forward into VOUT.
    The aux current sinks gm11 i_aux / Y_aux from the tail, and the fol current it takes moves
    the follower. Returns the four coefficients, the ea's currents per volt at VFB, beta(s) and
    the tap's own admittance.
    """
    ea, array, follower, divider, sac = model["ea"], model["pass"], model["follower"], model["divider"], model["sac"]
    s = Rational.s()
    c_go = ea["c1"] + array["c_gate_vout"]
    c_g = ea["c_gate"] + array["c_gate"] + model["c_wire_gate"]
    c_o = ea["c_vout"] + array["c_vout"] + follower["c_vout"] + divider["c_vout"] + model["c_out"]
    c_tap = divider["c_vfb"] + model["c_wire_vfb"]
    beta, divider_load, tap = divider_gain(divider, c_tap, ea_input(ea))

    # ea outputs per volt at VFB and per ampere of tail sink
    sv = Rational.factor("sv", ea["g8"] + ea["gds8b"], ea["c_sv"])
    sf = Rational.factor("sf", ea["g16"] + ea["gds17"], ea["c2"] + ea["c_sf"])
    currents = ea_current(ea)
    into_gate, into_out = {}, {}
    for source in ("vfb", "tail", "vin"):
        n3 = currents[source, "n3"]
        sink = n3 * (ea["gm8"] * (ea["gds8b"] + s * ea["c_sv"]) + ea["g8"] * ea["gm8b"]) / sv
        buffer = n3 * (ea["gm16"] - ea["g16"] * (ea["gm16"] - ea["gm17"]) / sf)
        into_gate[source] = currents[source, "up"] - sink - buffer
        into_out[source] = s * ea["c2"] * (ea["gm16"] - ea["gm17"]) * n3 / sf

    # Passive coefficients
    gate_gate = ea["g_gate"] + ea["gds16"] * (1 - ea["g16"] / sf) + s * (c_g + c_go)
    gate_out = -s * c_go - ea["g16"] * s * ea["c2"] / sf
    out_gate = array["gm_p"] - s * c_go - s * ea["c2"] * ea["gds16"] / sf
    out_out = (array["gds_p"] + s * (c_o + c_go) + s * ea["c2"] * (ea["g16"] + ea["gds17"] + s * ea["c_sf"]) / sf
               + follower_admittance(follower) + divider_load + detector_admittance(ea))

    # Inner loop: the sac's aux current into the tail, its fol current into the follower
    aux_per_gate, aux_per_out = sac_loop(model, beta)
    tail_sink = ea["gm11"] / Rational.factor("aux", ea["g_aux"], sac["c_aux"])
    fol_pull = follower_from_fol(follower) / Rational.factor("fol", follower["g_fol"], sac["c_fol"])
    gate_gate = gate_gate - into_gate["tail"] * tail_sink * aux_per_gate
    gate_out = gate_out - into_gate["tail"] * tail_sink * aux_per_out
    out_gate = out_gate - into_out["tail"] * tail_sink * aux_per_gate - fol_pull * aux_per_gate
    out_out = out_out - into_out["tail"] * tail_sink * aux_per_out - fol_pull * aux_per_out

    # C4 lifts sv with VIN, which takes M8's pull-down away; the sense unit reads VIN - GATE, so a
    # volt on VIN moves aux as a volt down on GATE would
    into_gate["vin"] = into_gate["vin"] + ea["g8"] * s * ea["c4"] / sv
    into_gate["vin"] = into_gate["vin"] - into_gate["tail"] * tail_sink * aux_per_gate
    into_out["vin"] = into_out["vin"] - into_out["tail"] * tail_sink * aux_per_gate - fol_pull * aux_per_gate
    return (gate_gate, gate_out, out_gate, out_out), (into_gate, into_out), beta, tap


def loop_gain(model):
    """T(s) = -beta(s) v_out(s) / v_fb, the loop broken at the ea's input as the bench breaks it."""
    (gate_gate, gate_out, out_gate, out_out), (into_gate, into_out), beta, _ = node_equations(model)
    drive_gate, drive_out = into_gate["vfb"], into_out["vfb"]
    determinant = (gate_gate * out_out - gate_out * out_gate).named("output stage")
    v_out = (gate_gate * drive_out - out_gate * drive_gate) / determinant
    return -1.0 * beta * v_out


def closed_loop(model, into_gate=0.0, into_out=0.0, at_input=0.0, supply=0.0):
    """VOUT with the loop closed (the ea's input on the tap, beta v_o), for currents injected into
    GATE and VOUT, a voltage in series with the ea's input and a voltage on VIN (through the ea)."""
    (gate_gate, gate_out, out_gate, out_out), (currents_gate, currents_out), beta, _ = node_equations(model)
    drive_gate, drive_out = currents_gate["vfb"], currents_out["vfb"]
    into_gate = into_gate + currents_gate["vin"] * supply
    into_out = into_out + currents_out["vin"] * supply
    gate_out = gate_out - drive_gate * beta
    out_out = out_out - drive_out * beta
    source_gate = into_gate + drive_gate * at_input
    source_out = into_out + drive_out * at_input
    determinant = (gate_gate * out_out - gate_out * out_gate).named("closed loop")
    return (gate_gate * source_out - out_gate * source_gate) / determinant


def supply_gain(model):
    """VOUT per volt on VIN, loop closed: the pass array's gm_p + gds_p and the gate's and output's
    capacitances to VIN drive VOUT and GATE, the ea's devices from GATE to VIN add g_G,VIN, and
    the input devices and M6 change their currents with VIN (ea_current)."""
    s = Rational.s()
    ea, array = model["ea"], model["pass"]
    return closed_loop(model, into_gate=ea["g_gate_vin"] + s * (ea["c_gate_vin"] + array["c_gate_vin"]),
                       into_out=array["gm_p"] + array["gds_p"] + s * array["c_vout_vin"], supply=1.0)


# Named terms of T(s)

# The capacitance that places a pole or zero names it
TERM_NAMES = {
    ("ea", "c1"): "Miller C1",
    ("ea", "c2"): "C2 buffer",
    ("ea", "c_sf"): "C2 buffer",
    ("c_out",): "output node",
    ("ea", "c_gate"): "gate node",
    ("ea", "c_tail"): "input tail",
    ("ea", "c_d1"): "pull-up mirror d1",
    ("ea", "c_d2"): "pull-down mirror d2",
    ("ea", "c_n3"): "pull-down mirror n3",
    ("ea", "c_sv"): "cascode sv",
    ("ea", "c3"): "droop detector",
    ("ea", "c_pg"): "droop detector",
    ("follower", "c_filter"): "follower filter",
    ("divider", "c_ff"): "divider feed-forward",
    ("divider", "c_vfb"): "divider tap",
    ("sac", "c_tap"): "sense tap",
    ("sac", "c_aux"): "aux mirror",
    ("sac", "c_fol"): "fol mirror",
}
CANCEL = 1e-6  # a pole and a zero this close (relative) cancel


def _settled_roots(gain):
    """Poles and zeros of T as [(root in rad/s, +1 zero or -1 pole)], with exact cancellations out."""
    roots = [(root, sign) for root, _, sign in gain.roots()]
    poles = [root for root, sign in roots if sign < 0]
    zeros = [root for root, sign in roots if sign > 0]
    for zero in list(zeros):
        match = next((pole for pole in poles if abs(pole - zero) < CANCEL * abs(zero)), None)
        if match is not None:
            poles.remove(match)
            zeros.remove(zero)
    return [(root, -1) for root in poles] + [(root, 1) for root in zeros]


def _scaled(model, key, factor):
    changed = {name: dict(value) if isinstance(value, dict) else value for name, value in model.items()}
    if len(key) == 1:
        changed[key[0]] *= factor
    else:
        changed[key[0]][key[1]] *= factor
    return changed


def terms(model, crossing_hz, step=0.01):
    """Every pole and zero of T(s) below 100 MHz, named, with its phase at the unity-gain crossing.

    A root takes the name of the capacitance it moves with most: each capacitance of TERM_NAMES is
    raised by 1 % in turn and the relative shift of the nearest root of the same kind is read. A
    pole in the right half plane at light load is the sac's inner loop.
    """
    base = _settled_roots(loop_gain(model))
    shifts = {}
    for key in TERM_NAMES:
        moved = _settled_roots(loop_gain(_scaled(model, key, 1 + step)))
        for index, (root, sign) in enumerate(base):
            near = min((r for r, s in moved if s == sign), key=lambda r: abs(r - root), default=root)
            shift = abs(np.log(abs(near) / abs(root))) / step if abs(root) > 0 else 0.0
            shifts.setdefault(index, {})
            name = TERM_NAMES[key]
            shifts[index][name] = shifts[index].get(name, 0.0) + shift
    found = []
    for index, (root, sign) in enumerate(base):
        if root.imag < 0:
            continue
        pair = abs(root.imag) > 1e-6 * abs(root)
        if sign < 0 and root.real > 0:
            name = "sac inner loop"
        elif abs(root) / (2 * np.pi) > 100e6:
            name = "above 100 MHz"
        else:
            name = max(shifts[index], key=shifts[index].get)
        factor = 1 - 2j * np.pi * crossing_hz / root
        if pair:
            factor *= 1 - 2j * np.pi * crossing_hz / np.conj(root)
        phase = sign * np.degrees(np.angle(factor))
        found.append({"name": name, "kind": "zero" if sign > 0 else "pole", "hz": abs(root) / (2 * np.pi),
                      "rhp": bool(root.real > 0), "q": abs(root) / (2 * abs(root.real)) if pair and root.real else None,
                      "phase_deg": float(phase)})
    return sorted(found, key=lambda term: term["hz"])


def phase_by_term(found):
    """Phase at the crossing of every term, poles and zeros of one name added together."""
    total = {}
    for term in found:
        total[term["name"]] = total.get(term["name"], 0.0) + term["phase_deg"]
    return dict(sorted(total.items(), key=lambda item: item[1]))


def describe(term):
    side = "RHP " if term["rhp"] else ""
    quality = f", Q {term['q']:.2f}" if term["q"] else ""
    return f"{side}{term['kind']} {term['hz']:.4g} Hz ({term['name']}{quality}): {term['phase_deg']:+.1f} deg"
# Operating point: the DC chain

def operating_point(simulator, blocks, vdd, load, bias, divider, tag):
    """DC voltage of every regulator net at one load, found block by block.

    The pass array and the sac run together (the sense unit feeds the sac) against the gate
    voltage; the follower against its fol current; the ea against its input with its output
    held at the gate voltage and aux fed the sac's current. The gate voltage is where the array
    carries the load, the divider, the follower and the sac's cascode:
        I_array(V_G) = I_L + V_OUT G_div + I_follower(I_fol(V_G)) + I_sac(V_G)
    The ea's balance input V_FB* (no output current at that gate voltage) then sets
        V_OUT = V_FB* / beta
    and the chain repeats until V_OUT, aux and fol settle. The follower is swept again only
    once V_OUT has moved by more than a millivolt.
    """
    vout = VREF / divider["ratio"]
    v_aux, v_fol = 0.55, 0.6
    vin = vdd - SUPPLY_RESISTANCE * (load + QUIET_SUPPLY_CURRENT)
    follower, swept_at, balance, gate = None, None, None, None
    for attempt in range(8):
        volts = {"vin": vin, "en": vdd, "enb": bias["enb"], "vbn": bias["vbn"], "vbp": bias["vbp"],
                 "vref": VREF, "vout": vout, "vth": divider["ratio_th"] * vout, "aux": v_aux, "fol": v_fol,
                 "gate": vin - 0.5}
        if follower is None or abs(vout - swept_at) > 1e-3:
            follower, swept_at = follower_sweep(simulator, f"dc_follower_{tag}", blocks["follower"], volts), vout
        window = None if gate is None else (gate - 0.06, gate + 0.06)
        while True:
            sweep = sense_sweep(simulator, f"dc_sense_{tag}", blocks["pass_array"], blocks["sac"], volts, window)
            need = (load + vout * divider["conductance"] + sweep["sac_vout"]
                    + np.interp(sweep["fol"], follower["fol"], follower["follower_vout"]))
            surplus = sweep["main"] - need
            reach = np.nonzero(surplus >= 0)[0]
            inside = reach.size and reach[-1] + 1 < surplus.size and surplus[0] >= 0
            if inside or window is None:
                break
            window = None
        if reach.size == 0:
            raise Dropout(f"load {load * 1e3:g} mA: the pass array cannot carry {need.max() * 1e6:.1f} uA "
                          f"at VOUT = {vout:.3f} V from VIN = {vin:.3f} V")
        k = reach[-1]
        if k + 1 >= surplus.size:
            raise MeasureError(f"load {load * 1e3:g} mA: the array still conducts with its gate at VIN")
        gate = sweep["gate"][k] + (sweep["gate"][k + 1] - sweep["gate"][k]) * surplus[k] / (surplus[k] - surplus[k + 1])
        aux_current = float(np.interp(gate, sweep["gate"], sweep["aux"]))
        fol_current = float(np.interp(gate, sweep["gate"], sweep["fol"]))
        volts["gate"] = gate
        try:
            balance, v_aux_new = ea_balance(simulator, f"dc_ea_{tag}", blocks["ea"], volts, aux_current, balance)
        except MeasureError:
            if balance is None:
                raise
            balance, v_aux_new = ea_balance(simulator, f"dc_ea_{tag}", blocks["ea"], volts, aux_current)
        v_fol_new = float(np.interp(fol_current, follower["fol"], follower["v_fol"]))
        vout_new = balance / divider["ratio"]
        print(f"model: load {load * 1e6:g} uA, pass {attempt + 1}: gate {gate:.4f} V, VOUT {vout_new:.5f} V, "
              f"aux {v_aux_new:.4f} V, fol {v_fol_new:.4f} V")
        settled = abs(vout_new - vout) < 20e-6 and abs(v_aux_new - v_aux) < 0.5e-3 and abs(v_fol_new - v_fol) < 0.5e-3
        vout, v_aux, v_fol = vout_new, v_aux_new, v_fol_new
        if settled:
            break
    else:
        raise MeasureError(f"load {load * 1e3:g} mA: the DC chain did not settle in 8 passes")
    volts.update({"vout": vout, "vth": divider["ratio_th"] * vout, "aux": v_aux, "fol": v_fol,
                  "vfb": balance, "vfb_tap": balance,
                  "sense": float(np.interp(gate, sweep["gate"], sweep["sense"]))})
    currents = {"aux": aux_current, "fol": fol_current, "array": float(np.interp(gate, sweep["gate"], sweep["main"]))}
    return volts, currents, balance - VREF


def check_chain(load, volts, currents, whole):
    """Fail past CHAIN_BOUND on VOUT, GATE and VFB against the whole regulator's operating point.

    fol has no defined voltage once the sac has moved its whole tail into aux (no current,
    nothing holds it), so it is printed as floating and left out.
    """
    parts = []
    for net in ("vout", "gate", "vfb", "sense", "aux", "fol"):
        if net == "fol" and currents["fol"] < FLOATING_CURRENT:
            parts.append(f"fol floating ({currents['fol'] * 1e9:.2f} nA)")
            continue
        parts.append(f"{net} {(volts[net] - whole[net]) * 1e3:+.2f} mV")
    print(f"model: load {load * 1e6:g} uA: DC chain minus the whole regulator's op: " + ", ".join(parts))
    for net, bound in CHAIN_BOUND.items():
        if abs(volts[net] - whole[net]) > bound:
            raise MeasureError(f"load {load * 1e6:g} uA: the DC chain puts {net} {(volts[net] - whole[net]) * 1e3:+.2f} mV "
                               f"from the whole regulator's operating point, past {bound * 1e3:g} mV")


# Output error: offset, divider, gain and mismatch

def mismatch_coefficients(header):
    """sw_mm_* values of the kit, read from the model files that the corner header includes."""
    import re
    wanted = {}
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".include") and "models_global" in line:
            text = Path(line.split(None, 1)[1].strip()).read_text()
            for match in re.finditer(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text):
                wanted[match.group(1).lower()] = float(match.group(2))
    if not wanted:
        raise MeasureError(f"{header} includes no models_global file with mismatch coefficients")
    return wanted


def threshold_sigma(op, model_name, coefficients):
    """sigma(dVt) = A_vt / sqrt(W L m) with the kit's A_vt (V um) for the device's model."""
    key = "sw_mm_vth0_" + model_name
    if key not in coefficients:
        raise MeasureError(f"the kit gives no {key}")
    return coefficients[key] / np.sqrt(op["w"] * 1e6 * op["l"] * 1e6 * op["m"])


def offset_sigma(ea_block, ea, gm, coefficients):
    """Input-referred random offset of the ea: each device's threshold shift dVt puts gm dVt at its
    drain, carried to GATE by the mirror gains and divided by the ea's transconductance Gm.

        sigma_os^2 = sum_i (k_i gm_i sigma_Vt,i)^2
    with k = 1 / Gm at GATE, (gm5 / g_d1) / Gm at d1, (gm6 / g_d2) (gm_pd / g_n3) / Gm at d2 and
    (gm_pd / g_n3) / Gm at n3 (gm_pd = gm8b + gm17), and 1 / gm1 (1 / gm2) on the input pair,
    whose threshold shift is an input offset itself. Returns {group: sigma}.
    """
    pull_down = (ea["gm8b"] + ea["gm17"]) / ea["g_n3"]
    groups = {
        "input pair": [("vfb", None, 1.0 / ea["gm1"]), ("vref", None, 1.0 / ea["gm2"])],
        "pull-up mirror": [("d1", ("d1", "vin"), ea["gm5"] / ea["g_d1"] / gm), ("d1", ("gate", "vin"), 1.0 / gm)],
        "pull-down mirror": [("d2", ("d2", "vin"), ea["gm6"] / ea["g_d2"] * pull_down / gm),
                             ("d2", ("n3", "vin"), pull_down / gm), ("n3", ("n3", "vss"), pull_down / gm),
                             ("n3", ("sv", "vss"), 1.0 / gm), ("n3", ("sf", "vss"), 1.0 / gm)],
    }
    found = {}
    for group, devices in groups.items():
        variance = 0.0
        for gate, channel, gain in devices:
            for _, kind, nodes, model_name, _, op in ea_block.elements:
                if kind != "mos" or nodes[1] != gate or (channel and sorted((nodes[0], nodes[2])) != sorted(channel)):
                    continue
                variance += (gain * op["gm"] * threshold_sigma(op, model_name, coefficients)) ** 2
        found[group] = np.sqrt(variance)
    return found


def divider_sigma(divider_block, coefficients):
    """Relative sigma of beta: (1 - beta) sqrt(sigma_top^2 + sigma_bottom^2), each unit's sheet
    sigma A_r / sqrt(W L) with its heads' A_head / sqrt(W), the bottom's three units averaging."""
    units = []
    for _, kind, nodes, _, params, op in divider_block.elements:
        if kind != "poly":
            continue
        width, length = float(params["w"]), float(params["l"])
        share = op["rhead"] / (op["rhead"] + op["rbody"])
        units.append((set(nodes[:2]) == {"vout", "vfb"},
                      np.hypot(coefficients["sw_mm_sky130_fd_pr__res_high_po"] / np.sqrt(width * length),
                               coefficients["sw_mm_sky130_fd_pr__res_generic_po_head"] / np.sqrt(width) * share)))
    top = [sigma for is_top, sigma in units if is_top]
    bottom = [sigma for is_top, sigma in units if not is_top]
    if len(top) != 1 or not bottom:
        raise MeasureError("the divider must have one unit from VOUT to VFB and units below it")
    beta = len(bottom) / (len(bottom) + 1)
    return (1 - beta) * np.hypot(top[0], np.sqrt(sum(s ** 2 for s in bottom)) / len(bottom))


# Output noise from the blocks' own .noise runs

def output_noise(simulator, model, instances, volts):
    """Noise density at VOUT from each block's short-circuit port noise currents.

    A current at GATE reaches VOUT through the closed-loop transimpedance Z_G(s), one at VOUT
    through the closed-loop output impedance Z_O(s), and one into the divider's tap as a voltage
    i / Y_tap in series with the ea's input, which the loop carries to VOUT by about 1 / beta.
    The ea's input noise is its GATE noise current over Gm, so it too reaches VOUT by 1 / beta.
    The ports are taken as uncorrelated; the other ports (bias lines, aux, fol, EN, VREF, VIN)
    are left out and listed.
    """
    *_, tap = node_equations(model)
    carried = {"gate": closed_loop(model, into_gate=1.0), "vout": closed_loop(model, into_out=1.0),
               "vfb_tap": closed_loop(model, at_input=1.0 / tap)}
    densities, left = {}, set()
    frequencies = None
    for instance in instances:
        if instance.cell == "cout_bank":
            continue
        frequencies, ports = port_noise(simulator, f"noise_{instance.cell}", instance, volts, NOISE_BAND)
        parts = []
        for net, density in ports.items():
            if net in carried:
                parts.append(np.abs(carried[net](frequencies)) * density)
            else:
                left.add(net)
        if parts:
            densities[instance.cell] = measure.noise_sum(parts)
    print(f"model: noise not carried to VOUT from the ports on {', '.join(sorted(left))}")
    return frequencies, densities


def check_divider_noise(frequencies, densities, model, beta):
    """Fail unless the divider's poly resistors make their thermal noise.

    Within the loop's bandwidth the tap's noise reaches VOUT as sqrt(4 k T R_tap) / beta, R_tap
    the two halves of the divider in parallel. A resistor model that drops its noise would
    otherwise pass unnoticed as a quiet output.
    """
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    expected = np.sqrt(4 * 1.380649e-23 * kelvin * model["divider"]["r_tap"]) / beta
    found = float(np.interp(1e3, frequencies, densities["fb_divider"]))
    print(f"model: divider noise at VOUT, 1 kHz: {found * 1e9:.1f} nV/rtHz from .noise, "
          f"{expected * 1e9:.1f} nV/rtHz from 4kTR")
    if not 0.5 < found / expected < 2.0:
        raise MeasureError(f"the divider's noise at VOUT is {found * 1e9:.1f} nV/rtHz against "
                           f"{expected * 1e9:.1f} nV/rtHz from its resistance, so its poly resistors are not noisy")


# Whole model at one corner

def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    cells_path = os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not cells_path:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    started = time.time()
    simulator = Simulator(folder, header, cells_path)
    instances, wires, cells = regulator(cells_path)
    blocks = {instance.cell: instance for instance in instances}

    # Bias and divider
    print(f"model: corner {corner}, VIN {vdd} V; cells from {cells_path}")
    bias = bias_point(simulator, blocks["bias"], vdd, vdd)
    divider = divider_point(simulator, blocks["fb_divider"], VOUT_NOMINAL)
    beta = divider["ratio"]
    measure.report("bias_ua", bias["current"], 1e6)
    measure.report("divider_ratio", beta)
    measure.report("divider_error_pct", beta / 0.75 - 1, 100)
    target = VREF / beta
    try:
        # A divider that asks for an output far from 1.2 V leaves no regulating loop to linearize
        if target > vdd - 0.05 or abs(target / VOUT_NOMINAL - 1) > TARGET_BAND:
            raise Dropout(f"the divider asks for {target:.3f} V from a {vdd} V supply")
    except Dropout as reason:
        reachable = min(target, vdd)
        measure.report("vout_target_v", target)
        measure.report("vout_error_pct", abs(reachable - VOUT_NOMINAL) / VOUT_NOMINAL, 100)
        print(f"model: {reason}; VOUT can reach at most {reachable:.3f} V, outside the regulating range, "
              f"so no loop, noise or mismatch figures at this corner")
    else:
        figures(simulator, instances, wires, cells, blocks, bias, divider, vdd, corner, header, folder)
    print(f"model: {simulator.count} ngspice runs in {time.time() - started:.0f} s of wall time; ngspice seconds by deck: "
          + ", ".join(f"{kind} {seconds:.0f}" for kind, seconds in sorted(simulator.seconds.items(), key=lambda item: -item[1])))


def figures(simulator, instances, wires, cells, blocks, bias, divider, vdd, corner, header, folder):
    """Loop, DC and noise figures at the six loads, beside the transistor loop runs."""
    beta = divider["ratio"]
    coefficients = mismatch_coefficients(header)

    # Simulate the loads three at a time, since each load's runs are independent and single-threaded
    def simulate(k):
        tag = f"{k}"
        volts, currents, offset = operating_point(simulator, blocks, vdd, LOADS[k], bias, divider, tag)
        points, _ = read_points(simulator, f"model_op_{tag}", instances, volts, cells, free=("bias", "fb_divider"))
        return volts, currents, offset, points, transistor_loop(simulator, LOADS[k], tag)

    with ThreadPoolExecutor(max_workers=LOAD_WORKERS) as pool:
        simulated = list(pool.map(simulate, range(len(LOADS))))

    record = {"corner": corner, "loads": list(LOADS), "model": [], "transistor": [], "terms": []}
    errors, chain_vout, impedance, sigmas = [], [], [], []
    noise_point = None
    for k, load in enumerate(LOADS):
        volts, currents, offset, points, (frequencies, gain, whole) = simulated[k]
        check_chain(load, volts, currents, whole)
        model = parameters(points, wires)
        label = f"{load * 1e6:g}ua"

        # Loop: equations against transistors
        if frequencies.size != LOOP_FREQUENCIES.size or not np.allclose(frequencies, LOOP_FREQUENCIES, rtol=1e-6):
            raise MeasureError("the loop bench's frequencies are not those of the model (20 a decade, 1 mHz to 100 MHz)")
        model_curve = loop_gain(model)(LOOP_FREQUENCIES)
        equations = measure.loop_margins(LOOP_FREQUENCIES, model_curve)
        transistor = measure.loop_margins(frequencies, gain)
        errors.append(abs(equations["pm_deg"] - transistor["pm_deg"]))
        ea = model["ea"]
        print(f"model: load {load * 1e6:g} uA: VOUT {volts['vout']:.4f} V, gate {volts['gate']:.3f} V, "
              f"aux {currents['aux'] * 1e6:.3f} uA, fol {currents['fol'] * 1e6:.3f} uA, tail {ea['tail'] * 1e6:.3f} uA, "
              f"ea input offset {offset * 1e3:+.2f} mV")
        print(f"model: load {load * 1e6:g} uA: gm1 {ea['gm1'] * 1e6:.3g} uS, gm_p {model['pass']['gm_p'] * 1e3:.3g} mS, "
              f"gm21 {model['follower']['gm21'] * 1e6:.3g} uS, G_sac {model['sac']['g_sac'] * 1e6:.3g} uS, "
              f"C1 {ea['c1'] * 1e12:.3g} pF, C2 {ea['c2'] * 1e12:.3g} pF, textbook UGF beta B gm1 / 2 pi (C1 + C2) "
              f"{beta * ea['gm5'] / ea['gm3'] * ea['gm1'] / (2 * np.pi * (ea['c1'] + ea['c2'])):.4g} Hz")
        found = terms(model, equations["ugf_hz"])
        for term in found:
            if term["hz"] < 100e6:
                print(f"model: load {load * 1e6:g} uA: {describe(term)}")
        print(f"model: load {load * 1e6:g} uA: phase at the {equations['ugf_hz']:.4g} Hz crossing by term (deg): "
              + ", ".join(f"{name} {phase:+.1f}" for name, phase in phase_by_term(found).items()))
        measure.report(f"pm_model_deg_{label}", equations["pm_deg"])
        measure.report(f"pm_transistor_deg_{label}", transistor["pm_deg"])
        measure.report(f"ugf_model_hz_{label}", equations["ugf_hz"])
        measure.report(f"ugf_transistor_hz_{label}", transistor["ugf_hz"])
        if equations["gm_db"] is not None:
            measure.report(f"gm_model_db_{label}", equations["gm_db"])
        record.setdefault("bode", []).append({
            "frequency": list(frequencies[::2]),
            "model_db": list(20 * np.log10(np.abs(model_curve[::2]))),
            "model_deg": list(np.degrees(np.unwrap(np.angle(model_curve)))[::2]),
            "transistor_db": list(20 * np.log10(np.abs(gain[::2]))),
            "transistor_deg": list(np.degrees(np.unwrap(np.angle(gain)))[::2])})
        record["model"].append({key: equations[key] for key in ("pm_deg", "ugf_hz", "gm_db")})
        record["transistor"].append({key: transistor[key] for key in ("pm_deg", "ugf_hz", "gm_db")})
        record["terms"].append(found)
        record.setdefault("phase_by_term", []).append(phase_by_term(found))

        # DC: output impedance, supply gain, mismatch
        out_impedance = abs(closed_loop(model, into_out=1.0)(np.array([1e-2]))[0])
        supply = supply_gain(model)(np.array([1e-2, 100e3]))
        impedance.append(out_impedance)
        block = Block(next(point for point in points if point.instance.cell == "ea"))
        transconductance = abs(node_equations(model)[1][0]["vfb"](np.array([1e-2]))[0])
        offsets = offset_sigma(block, ea, transconductance, coefficients)
        ratio = divider_sigma(Block(next(point for point in points if point.instance.cell == "fb_divider")), coefficients)
        sigma_input = np.sqrt(sum(value ** 2 for value in offsets.values()))
        sigma = np.hypot(sigma_input / beta, ratio * volts["vout"])
        sigmas.append((sigma, offsets, ratio * volts["vout"]))
        chain_vout.append(volts["vout"])
        if k == 0 or load == NOISE_LOAD:
            tag = "0ma" if k == 0 else "5ma"
            measure.report(f"offset_systematic_{tag}_mv", offset, 1e3)
            measure.report(f"line_regulation_{tag}_mv_per_v", abs(supply[0]), 1e3)
            measure.report(f"output_resistance_{tag}_ohm", out_impedance)
        if load == NOISE_LOAD:
            measure.report("psrr_100k_db", -20 * np.log10(abs(supply[1])))
            noise_point = (model, volts)

    # DC figures over the loads
    loads = np.array(LOADS)
    measure.report("load_regulation_mv", np.trapezoid(impedance, loads), 1e3)
    measure.report("load_regulation_chain_mv", chain_vout[0] - chain_vout[-1], 1e3)
    worst = max(range(len(LOADS)), key=lambda k: abs(chain_vout[k] - VOUT_NOMINAL) + SIGMAS * sigmas[k][0])
    sigma, offsets, divider_part = sigmas[worst]
    measure.report("vout_0ma_v", chain_vout[0])
    measure.report("vout_5ma_v", chain_vout[-1])
    measure.report("vout_sigma_mv", sigma, 1e3)
    measure.report("ea_offset_sigma_mv", np.sqrt(sum(value ** 2 for value in offsets.values())), 1e3)
    for group, value in offsets.items():
        print(f"model: ea input offset sigma from the {group}: {value * 1e3:.3f} mV")
    print(f"model: VOUT sigma from the divider ratio: {divider_part * 1e3:.3f} mV")
    measure.report("vout_error_pct", (abs(chain_vout[worst] - VOUT_NOMINAL) + SIGMAS * sigma) / VOUT_NOMINAL, 100)

    # Noise at 5 mA
    model, volts = noise_point
    frequencies, densities = output_noise(simulator, model, instances, volts)
    check_divider_noise(frequencies, densities, model, beta)
    total = measure.noise_sum(densities.values())
    for cell, density in sorted(densities.items()):
        measure.report(f"noise_{cell}_uvrms", measure.rms_noise(frequencies, density), 1e6)
    measure.report("noise_density_1k_nv", np.interp(1e3, frequencies, total), 1e9)
    measure.report("noise_uvrms", measure.rms_noise(frequencies, total), 1e6)
    record["noise"] = {"frequency": list(frequencies), "total": list(total),
                       "blocks": {cell: list(density) for cell, density in densities.items()}}

    measure.report("pm_error_deg", max(errors))
    (folder / "model.json").write_text(json.dumps(record, default=float))


def main():
    try:
        run()
    except MeasureError as error:
        print(f"error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
