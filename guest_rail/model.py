"""Guest-rail model

The regulator is modelled as a small-signal nodal network, (G + sC) v = i, whose elements are
the blocks' own devices at the operating point that each block takes in the regulator. No figure
of the whole regulator's loop run enters the model. The operating point is found block by block
(the DC chain below), each block then sits alone in its own bench with its ports held at those
voltages, and every device's gm, gds, gmbs and capacitances are read from that bench's .op.
Output noise comes from each block's own .noise run, carried to VOUT through the network.

The network gives T(s) by the same double injection at VFB as the transistor loop bench, its
poles and zeros, the closed-loop output impedance and supply gain, and the output error from the
kit's mismatch coefficients. Beside it the model prints the textbook estimates of each block
(unity-gain frequency, output pole, right-half-plane zero), so you can see which term moves.
"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

# One thread a run: the sign-off runs corners side by side
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import scipy.linalg  # noqa: E402

from . import measure  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .model_benches import (  # noqa: E402
    ENABLE_RESISTANCE, REFERENCE_RESISTANCE, SUPPLY_RESISTANCE, VREF, Simulator, bias_point, divider_point,
    ea_balance, follower_sweep, port_noise, read_points, regulator, sense_sweep, transistor_loop)
from .smallsignal import Network  # noqa: E402

LOADS = (0.0, 50e-6, 100e-6, 200e-6, 1e-3, 5e-3)
LOAD_WORKERS = 3
VOUT_NOMINAL = 1.2
LOOP_FREQUENCIES = np.logspace(-3, 8, 221)  # as the loop bench: 20 a decade, 1 mHz to 100 MHz
NOISE_BAND = (100.0, 100e3)
NOISE_LOAD = 5e-3
POLE_LIMIT = 100e6
TARGET_BAND = 0.10  # largest departure of the divider's target from 1.2 V that the loop is linearized at
QUIET_SUPPLY_CURRENT = 12e-6  # blocks' own current, for the drop on the supply's 0.5 Ohm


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
    and the chain repeats until V_OUT, aux and fol settle.
    """
    vout = VREF / divider["ratio"]
    v_aux, v_fol = 0.55, 0.6
    vin = vdd - SUPPLY_RESISTANCE * (load + QUIET_SUPPLY_CURRENT)
    for attempt in range(8):
        volts = {"vin": vin, "en": vdd, "enb": bias["enb"], "vbn": bias["vbn"], "vbp": bias["vbp"],
                 "vref": VREF, "vout": vout, "vth": divider["ratio_th"] * vout, "aux": v_aux, "fol": v_fol,
                 "gate": vin - 0.5}
        window = None if attempt == 0 else (gate - 0.06, gate + 0.06)
        follower = follower_sweep(simulator, f"dc_follower_{tag}", blocks["follower"], volts)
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
            balance, v_aux_new = ea_balance(simulator, f"dc_ea_{tag}", blocks["ea"], volts, aux_current,
                                            None if attempt == 0 else balance)
        except MeasureError:
            if attempt == 0:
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
    # Sac gain: aux current per unit of array current, from the same sweep
    slope_aux = np.gradient(sweep["aux"], sweep["gate"])
    slope_array = np.gradient(sweep["main"], sweep["gate"])
    currents = {"aux": aux_current, "fol": fol_current, "array": float(np.interp(gate, sweep["gate"], sweep["main"])),
                "sac_gain": float(np.interp(gate, sweep["gate"], slope_aux) / np.interp(gate, sweep["gate"], slope_array))}
    return volts, currents, balance - VREF


class Dropout(MeasureError):
    """The pass array cannot reach the output voltage that the loop asks for."""


# Network from the blocks' devices

def block_network(points, wires):
    """Stamp every device of every block, the estimated wires and the bench's source resistances."""
    network = Network()
    for point in points:
        for where, kind, nodes, model, params, op in point.elements:
            mapped = [point.net(node) for node in nodes]
            if kind == "mos":
                network.mos(where, mapped, op, model)
            elif kind == "poly":
                head, body, bulk = mapped[0], f"{where}#rb", mapped[2]
                network.conductance(head, body, 1.0 / op["rhead"])
                network.conductance(body, mapped[1], 1.0 / op["rbody"])
                network.capacitance(mapped[0], bulk, op["c0"])
                network.capacitance(mapped[1], bulk, op["c1"])
            elif kind in ("mim", "c"):
                network.capacitance(mapped[0], mapped[1], op["c"])
            elif kind == "r":
                network.conductance(mapped[0], mapped[1], 1.0 / op["r"])
    for a, b, value in wires:
        network.capacitance(a, b, value)

    # Bench: ideal sources behind their resistances, so VIN, VREF and EN are not AC grounds
    network.conductance("vin", "0", 1.0 / SUPPLY_RESISTANCE)
    network.conductance("vref", "0", 1.0 / REFERENCE_RESISTANCE)
    network.conductance("en", "0", 1.0 / ENABLE_RESISTANCE)
    return network


def loop_gain(network, frequencies=LOOP_FREQUENCIES):
    """T(jw) by double injection at the break between vfb (ea) and vfb_tap (divider), as the bench."""
    network.voltage_source("probe", "vfb", "vfb_tap")
    voltage, _ = network.solve(frequencies, volts={"probe": 1.0})
    _, current = network.solve(frequencies, currents={"vfb": 1.0})
    network.sources.pop()
    return measure.loop_gain_from_probe(voltage["vfb_tap"], voltage["vfb"], current["probe"])


def poles_and_zeros(network):
    """Poles and zeros of the opened loop, T_v(s) = -v(vfb_tap) / v(vfb) with vfb driven.

    Poles: det(G' + sC') = 0 over every node but vfb. Zeros: the same with vfb free and
    v(vfb_tap) held at zero. Both are generalized eigenvalues, s = eig(-G, C).
    """
    g, c = network.matrices()
    drive = network.index["vfb"]
    out = network.index["vfb_tap"]
    keep = [k for k in range(len(network.names)) if k != drive]
    poles = _finite(scipy.linalg.eigvals(-g[np.ix_(keep, keep)], c[np.ix_(keep, keep)]))
    size = len(network.names)
    gz = np.zeros((size, size))
    cz = np.zeros((size, size))
    gz[:size - 1, :size - 1] = g[np.ix_(keep, keep)]
    cz[:size - 1, :size - 1] = c[np.ix_(keep, keep)]
    gz[:size - 1, size - 1] = g[keep, drive]
    cz[:size - 1, size - 1] = c[keep, drive]
    gz[size - 1, keep.index(out)] = 1.0
    zeros = _finite(scipy.linalg.eigvals(-gz, cz))
    return poles, zeros


def _finite(values):
    values = values[np.isfinite(values)]
    return values[np.abs(values) / (2 * np.pi) < POLE_LIMIT]


@contextmanager
def closed_loop(network):
    """The network with its loop closed: a zero-volt source joins vfb to vfb_tap meanwhile."""
    network.voltage_source("closed", "vfb", "vfb_tap")
    try:
        yield network
    finally:
        network.sources.pop()


# Textbook estimates of each block

def ea_estimate(point):
    """Error amplifier: a symmetrical OTA with one high-impedance node, GATE.

    UGF = beta B gm1 / (2 pi Cc), with gm1 that of one input device (the devices whose gate is
    VFB), B the mirror ratio from the diode d1 to GATE (drain currents), Cc the MIM from GATE to
    VOUT. Parameters: the ea's own bench at the regulator's operating point (model_op_*).
    """
    gm1 = sum(op["gm"] for _, kind, nodes, _, _, op in point.elements if kind == "mos" and nodes[1] == "vfb")
    diode = sum(abs(op["id"]) for _, kind, nodes, _, _, op in point.elements
                if kind == "mos" and nodes[0] == "d1" and nodes[1] == "d1")
    mirror = sum(abs(op["id"]) for _, kind, nodes, _, _, op in point.elements
                 if kind == "mos" and nodes[0] == "gate" and nodes[1] == "d1")
    miller = sum(op["c"] for _, kind, nodes, _, _, op in point.elements
                 if kind == "mim" and set(nodes) == {"gate", "vout"})
    return {"gm1": gm1, "mirror_ratio": mirror / diode if diode else float("nan"), "cc": miller,
            "tail": sum(abs(op["id"]) for _, kind, nodes, _, _, op in point.elements
                        if kind == "mos" and nodes[1] == "vfb")}


def pass_estimate(point):
    """Pass array: 100 units into VOUT and one into SENSE, all on GATE.

    gm_p is the sum over the units that do not drain into SENSE; C_G the array's gate capacitance (cgg
    plus overlaps). Parameters: the pass array's own bench (model_op_*).
    """
    gm_p = sum(op["gm"] for _, kind, nodes, _, _, op in point.elements
               if kind == "mos" and nodes[1] == "gate" and nodes[0] != "sense")
    gate_c = sum(op["cgg"] + op["cgdo"] + op["cgso"] for _, kind, nodes, _, _, op in point.elements if kind == "mos")
    return {"gm_p": gm_p, "c_gate": gate_c}


def follower_estimate(point):
    """Output follower: M21 with its source on VOUT presents g_out = gm21 + gds21 above its
    gate filter's corner. Parameters: the follower's own bench (model_op_*)."""
    g_out = sum(op["gm"] + op["gds"] + op["gmbs"] for _, kind, nodes, _, _, op in point.elements
                if kind == "mos" and nodes[2] == "vout" and nodes[0] == "vss")
    return {"g_out": g_out}


def sac_estimate(currents):
    """Sensing-and-control pair: the sense unit's current, turned into a voltage on the sense
    resistor, is compared with VTH = VOUT / 4, and the pair's 1 uA tail moves from fol to aux as
    the load crosses the threshold. Its small-signal weight in the loop is d I_aux / d I_array,
    the slope of aux against the array's current in the pass-and-sac bench (dc_sense_*) at the
    operating point; the aux current sets the ea's tail and so gm1 above."""
    return {"aux_ua": currents["aux"] * 1e6, "fol_ua": currents["fol"] * 1e6, "sac_gain_ppm": currents["sac_gain"] * 1e6}


def divider_estimate(point):
    """Feedback divider: beta = V_FB / V_OUT from its own bench (dc_divider). The 1 pF across the
    top unit (C_ff) puts a zero at 1 / (2 pi R_top C_ff) and a pole at 1 / (2 pi (R_top || R_rest)
    C_ff); the tap's own capacitance to ground (the ea input and its wire) lowers that pole a
    little and is left to the network."""
    top = [op for _, kind, nodes, _, _, op in point.elements if kind == "poly" and set(nodes[:2]) == {"vout", "vfb"}]
    rest = [op for _, kind, nodes, _, _, op in point.elements if kind == "poly" and set(nodes[:2]) != {"vout", "vfb"}]
    feed = sum(op["c"] for _, kind, nodes, _, _, op in point.elements if kind == "mim" and set(nodes) == {"vout", "vfb"})
    r_top = sum(op["rhead"] + op["rbody"] for op in top)
    r_rest = sum(op["rhead"] + op["rbody"] for op in rest)
    parallel = r_top * r_rest / (r_top + r_rest)
    return {"zero_hz": 1 / (2 * np.pi * r_top * feed) if feed else float("inf"),
            "pole_hz": 1 / (2 * np.pi * parallel * feed) if feed else float("inf"),
            "tap_resistance": parallel}


def estimates(points, c_out, beta):
    """UGF, output pole p2 = (gm_p + g_out) Cc / (2 pi C_out (Cc + C_G)) and RHP zero gm_p / (2 pi Cc)."""
    by_cell = {point.instance.cell: point for point in points}
    ea = ea_estimate(by_cell["ea"])
    array = pass_estimate(by_cell["pass_array"])
    follower = follower_estimate(by_cell["follower"])
    ugf = beta * ea["mirror_ratio"] * ea["gm1"] / (2 * np.pi * ea["cc"])
    p2 = (array["gm_p"] + follower["g_out"]) * ea["cc"] / (2 * np.pi * c_out * (ea["cc"] + array["c_gate"]))
    divider = divider_estimate(by_cell["fb_divider"])
    return {"ugf_hz": ugf, "p2_hz": p2, "rhp_zero_hz": array["gm_p"] / (2 * np.pi * ea["cc"]),
            "divider_zero_hz": divider["zero_hz"], "divider_pole_hz": divider["pole_hz"],
            "gm1_us": ea["gm1"] * 1e6, "tail_ua": ea["tail"] * 2e6, "gm_p_ms": array["gm_p"] * 1e3}


# Mismatch: the kit's threshold and sheet-resistance coefficients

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


def output_sigma(network, points, coefficients):
    """Standard deviation of VOUT from every device's random mismatch, with the loop closed.

    A threshold shift dVt of a device acts as a current gm dVt from its drain to its source,
    sigma(dVt) = A_vt / sqrt(W L mult) with the kit's A_vt. A sheet-resistance shift of a poly
    resistor acts as a current I dR / R across it, sigma(dR/R) = A_r / sqrt(W L mult) for the
    body and A_head / sqrt(W mult) for the heads. Each gives dVOUT through the network at DC;
    the terms add as variances. Returns (sigma, {cell: sigma of that block's devices}).
    """
    with closed_loop(network):
        to_vout = {name: value[0] for name, value in network.transimpedance([1e-2], "vout").items()}
    by_cell = {}
    for point in points:
        net = point.net
        total = 0.0
        for where, kind, nodes, model, params, op in point.elements:
            mult = float(params.get("mult", 1) or 1)
            if kind == "mos":
                area = op["w"] * 1e6 * op["l"] * 1e6 * mult
                key = "sw_mm_vth0_" + model
                if key not in coefficients:
                    raise MeasureError(f"the kit gives no {key}")
                current = op["gm"] * coefficients[key] / np.sqrt(area)
                drain, source = net(nodes[0]), net(nodes[2])
            elif kind == "poly":
                width, length = float(params["w"]), float(params["l"])
                relative = np.hypot(coefficients["sw_mm_sky130_fd_pr__res_high_po"] / np.sqrt(width * length * mult),
                                    coefficients["sw_mm_sky130_fd_pr__res_generic_po_head"] / np.sqrt(width * mult)
                                    * op["rhead"] / (op["rhead"] + op["rbody"]))
                current = op["i"] * relative
                drain, source = net(nodes[0]), net(nodes[1])
            else:
                continue
            if drain == source or current == 0.0:
                continue
            shift = sum(sign * current * to_vout[node] for node, sign in ((drain, 1.0), (source, -1.0)) if node != "0")
            total += abs(shift) ** 2
        by_cell[point.instance.cell] = np.sqrt(total)
    return np.sqrt(sum(value ** 2 for value in by_cell.values())), by_cell


# Output noise from the blocks' own .noise runs

def output_noise(simulator, network, instances, volts):
    """Noise density at VOUT: each block's port noise currents through the closed loop.

    S_vout(f) = sum over blocks and ports of |Z_port->vout(f)|^2 i_port(f)^2, the ports' noise
    taken as uncorrelated. Integrated over the band it gives the rms output noise. The bench's
    own source resistances (VIN, VREF, EN) are left out: they are the user's.
    """
    densities = {}
    frequencies = None
    for instance in instances:
        if instance.cell == "cout_bank":
            continue
        frequencies, ports = port_noise(simulator, f"noise_{instance.cell}", instance, volts, NOISE_BAND)
        with closed_loop(network):
            to_vout = network.transimpedance(frequencies, "vout")
        densities[instance.cell] = np.sqrt(sum(np.abs(to_vout[net]) ** 2 * density ** 2
                                               for net, density in ports.items()))
    return frequencies, densities


def check_divider_noise(frequencies, densities, points, beta):
    """Fail unless the divider's poly resistors make their thermal noise.

    Within the loop's bandwidth the tap's noise reaches VOUT as sqrt(4 k T R_tap) / beta, R_tap
    the two halves of the divider in parallel. A resistor model that drops its noise would
    otherwise pass unnoticed as a quiet output.
    """
    divider = next(point for point in points if point.instance.cell == "fb_divider")
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    expected = np.sqrt(4 * 1.380649e-23 * kelvin * divider_estimate(divider)["tap_resistance"]) / beta
    found = float(np.interp(1e3, frequencies, densities["fb_divider"]))
    print(f"model: divider noise at VOUT, 1 kHz: {found * 1e9:.1f} nV/rtHz from .noise, "
          f"{expected * 1e9:.1f} nV/rtHz from 4kTR")
    if not 0.5 < found / expected < 2.0:
        raise MeasureError(f"the divider's noise at VOUT is {found * 1e9:.1f} nV/rtHz against "
                           f"{expected * 1e9:.1f} nV/rtHz from its resistance, so its poly resistors are not noisy")


def rms(frequencies, density):
    return float(np.sqrt(np.trapezoid(density ** 2, frequencies)))


# Whole model at one corner

def report(name, value, scale=1.0):
    print(f"{name} = {value * scale:.6g}")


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
    report("bias_ua", bias["current"], 1e6)
    report("divider_ratio", beta)
    report("divider_error_pct", beta / 0.75 - 1, 100)
    target = VREF / beta
    try:
        # A divider that asks for an output far from 1.2 V leaves no regulating loop to linearize
        if target > vdd - 0.05 or abs(target / VOUT_NOMINAL - 1) > TARGET_BAND:
            raise Dropout(f"the divider asks for {target:.3f} V from a {vdd} V supply")
        figures(simulator, instances, wires, cells, blocks, bias, divider, vdd, corner, header, folder)
    except Dropout as reason:
        report("vout_target_v", target)
        report("vout_error_pct", abs(target - VOUT_NOMINAL) / VOUT_NOMINAL, 100)
        print(f"model: {reason}, outside the regulating range; no loop, noise or mismatch figures at this corner")
    print(f"model: {simulator.count} ngspice runs in {time.time() - started:.0f} s")


def figures(simulator, instances, wires, cells, blocks, bias, divider, vdd, corner, header, folder):
    """Loop, DC and noise figures at the six loads, beside the transistor loop runs."""
    beta = divider["ratio"]

    coefficients = mismatch_coefficients(header)
    record = {"corner": corner, "loads": list(LOADS), "model": [], "transistor": [], "estimate": []}
    errors = []
    chain_vout = []
    impedance = []
    sigmas = []
    noise_point = None

    # Simulate the loads three at a time, since each load's runs are independent and single-threaded
    def simulate(k):
        tag = f"{k}"
        volts, currents, offset = operating_point(simulator, blocks, vdd, LOADS[k], bias, divider, tag)
        points, _ = read_points(simulator, f"model_op_{tag}", instances, volts, cells, free=("bias", "fb_divider"))
        return volts, currents, offset, points, transistor_loop(simulator, LOADS[k], tag)

    with ThreadPoolExecutor(max_workers=LOAD_WORKERS) as pool:
        simulated = list(pool.map(simulate, range(len(LOADS))))

    for k, load in enumerate(LOADS):
        volts, currents, offset, points, (frequencies, gain, whole) = simulated[k]
        network = block_network(points, wires)
        c_out = sum(op["c"] for point in points if point.instance.cell == "cout_bank"
                    for _, kind, _, _, _, op in point.elements if kind in ("mim", "c"))

        # Loop: model against transistors
        model = measure.loop_margins(LOOP_FREQUENCIES, loop_gain(network))
        print(f"model: load {load * 1e6:g} uA: chain against the whole regulator's op: " + ", ".join(
            f"{net} {volts[net] * 1e3:.1f}/{whole[net] * 1e3:.1f} mV" for net in whole))
        transistor = measure.loop_margins(frequencies, gain)
        estimate = estimates(points, c_out, beta)
        poles, zeros = poles_and_zeros(network)
        errors.append(abs(model["pm_deg"] - transistor["pm_deg"]))
        label = f"{load * 1e6:g}ua"
        print(f"model: load {load * 1e6:g} uA: VOUT {volts['vout']:.4f} V, gate {volts['gate']:.3f} V, "
              f"aux {currents['aux'] * 1e6:.3f} uA, fol {currents['fol'] * 1e6:.3f} uA, "
              f"ea input offset {offset * 1e3:+.2f} mV")
        print(f"model: load {load * 1e6:g} uA: textbook UGF {estimate['ugf_hz']:.4g} Hz, p2 {estimate['p2_hz']:.4g} Hz, "
              f"RHP zero {estimate['rhp_zero_hz']:.4g} Hz, divider zero {estimate['divider_zero_hz']:.4g} Hz "
              f"(gm1 {estimate['gm1_us']:.3g} uS, gm_p {estimate['gm_p_ms']:.3g} mS, "
              f"sac gain {sac_estimate(currents)['sac_gain_ppm']:.0f} ppm)")
        print("model: load {:g} uA: poles below 100 MHz (Hz): {}".format(load * 1e6, describe(poles)))
        print("model: load {:g} uA: zeros below 100 MHz (Hz): {}".format(load * 1e6, describe(zeros)))
        report(f"pm_model_deg_{label}", model["pm_deg"])
        report(f"pm_transistor_deg_{label}", transistor["pm_deg"])
        report(f"ugf_model_hz_{label}", model["ugf_hz"])
        report(f"ugf_transistor_hz_{label}", transistor["ugf_hz"])
        if model["gm_db"] is not None:
            report(f"gm_model_db_{label}", model["gm_db"])

        # DC: output impedance, supply gain and mismatch
        with closed_loop(network):
            held = network.solve([1e-2, 100e3], currents={"vout": 1.0})[0]
            supply = network.solve([1e-2, 100e3], currents={"vin": 1.0 / SUPPLY_RESISTANCE})[0]
        impedance.append(abs(held["vout"][0]))
        sigma, by_cell = output_sigma(network, points, coefficients)
        sigmas.append((sigma, by_cell))
        chain_vout.append(volts["vout"])
        record["model"].append({"pm_deg": model["pm_deg"], "ugf_hz": model["ugf_hz"], "gm_db": model["gm_db"]})
        record["transistor"].append({"pm_deg": transistor["pm_deg"], "ugf_hz": transistor["ugf_hz"],
                                     "gm_db": transistor["gm_db"]})
        record["estimate"].append(estimate)
        if k == 0:
            report("offset_systematic_0ma_mv", offset, 1e3)
            report("line_regulation_0ma_mv_per_v", abs(supply["vout"][0] / supply["vin"][0]), 1e3)
        if load == NOISE_LOAD:
            report("offset_systematic_5ma_mv", offset, 1e3)
            report("line_regulation_5ma_mv_per_v", abs(supply["vout"][0] / supply["vin"][0]), 1e3)
            report("psrr_100k_db", -20 * np.log10(abs(supply["vout"][1] / supply["vin"][1])))
            noise_point = (network, volts, points)

    # DC figures over the loads
    loads = np.array(LOADS)
    report("load_regulation_mv", np.trapezoid(impedance, loads), 1e3)
    report("load_regulation_chain_mv", chain_vout[0] - chain_vout[-1], 1e3)
    worst = max(range(len(LOADS)), key=lambda k: abs(chain_vout[k] - VOUT_NOMINAL) + 3 * sigmas[k][0])
    sigma, by_cell = sigmas[worst]
    report("vout_0ma_v", chain_vout[0])
    report("vout_5ma_v", chain_vout[-1])
    report("vout_sigma_mv", sigma, 1e3)
    report("ea_offset_sigma_mv", by_cell["ea"] * beta, 1e3)
    for cell, value in sorted(by_cell.items()):
        print(f"model: VOUT sigma from {cell}: {value * 1e3:.3f} mV")
    report("vout_error_pct", (abs(chain_vout[worst] - VOUT_NOMINAL) + 3 * sigma) / VOUT_NOMINAL, 100)

    # Noise at 5 mA
    network, volts, points = noise_point
    frequencies, densities = output_noise(simulator, network, instances, volts)
    check_divider_noise(frequencies, densities, points, beta)
    total = np.sqrt(sum(density ** 2 for density in densities.values()))
    for cell, density in sorted(densities.items()):
        report(f"noise_{cell}_uvrms", rms(frequencies, density), 1e6)
    report("noise_density_1k_nv", np.interp(1e3, frequencies, total), 1e9)
    report("noise_uvrms", rms(frequencies, total), 1e6)
    record["noise"] = {"frequency": list(frequencies), "total": list(total),
                       "blocks": {cell: list(density) for cell, density in densities.items()}}

    report("pm_error_deg", max(errors))
    (folder / "model.json").write_text(json.dumps(record, default=float))


def describe(values):
    if values.size == 0:
        return "none"
    ordered = sorted(values, key=abs)
    parts = []
    for value in ordered:
        frequency = abs(value) / (2 * np.pi)
        if abs(value.imag) > 1e-6 * abs(value):
            if value.imag < 0:
                continue
            quality = abs(value) / (2 * abs(value.real)) if value.real else float("inf")
            parts.append(f"{'RHP ' if value.real > 0 else ''}{frequency:.3g} (Q {quality:.2f})")
        else:
            parts.append(f"{'RHP ' if value.real > 0 else ''}{frequency:.3g}")
    return ", ".join(parts)


def main():
    try:
        run()
    except MeasureError as error:
        print(f"error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
