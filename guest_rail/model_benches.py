"""Guest-rail block benches for the model"""

import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError, spice_number, sweep_axis
from .netlist import POLY_RESISTOR, read as read_netlist, parse as parse_netlist

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "guest_rail.spice"
VREF = 0.9
SUPPLY_RESISTANCE = 0.5
REFERENCE_RESISTANCE = 10e3
ENABLE_RESISTANCE = 1e3

# Operating-point quantities of a BSIM4 device that the model reads
MOS_OP = ("gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
          "cbg", "cbd", "cbs", "cbb", "capbd", "capbs", "cgdo", "cgso", "cgbo", "w", "l", "m", "id", "vds")

# Blocks of guest_rail_core outside the loop: the model takes VREF as a source
OUTSIDE_LOOP = ("ref",)

# Regulator nets joined in guest_rail; the model keeps the loop's break between vfb and vfb_tap
JOINED = {"aux_sac": "aux", "aux_ea": "aux", "fol_sac": "fol", "fol_follower": "fol"}
GROUND = ("vss", "0")


class Simulator:
    """ngspice runs in one folder, on the corner's models and the configured cells."""

    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header = Path(header)
        self.cells = Path(cells)
        self.count = 0
        self.seconds = {}
        self.counting = threading.Lock()
        for path in (self.header, self.cells):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")

    def run(self, name, body, top=False):
        with self.counting:
            self.count += 1
        deck = self.folder / f"{name}.sp"

        # Remove what an earlier run of this deck wrote, so a run that writes nothing cannot be read
        for written in re.findall(r"^\s*write\s+(\S+)", body, re.MULTILINE | re.IGNORECASE):
            (self.folder / written).unlink(missing_ok=True)
        (self.folder / f"{name}.log").unlink(missing_ok=True)
        started = time.time()
        includes = [f".include {self.header}", f".include {self.cells}"]
        if top:
            includes.append(f".include {TOP}")
        deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True, check=False)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        kind = re.sub(r"_[0-9]+$", "", name)
        with self.counting:
            self.seconds[kind] = self.seconds.get(kind, 0.0) + time.time() - started
        failed = [line for line in log.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                  or "simulation(s) aborted" in line or "no convergence" in line.lower()]
        if result.returncode != 0 or failed:
            raise MeasureError(f"ngspice failed on {deck.name}: {failed[:3] or result.returncode}")
        return log

    def raw(self, name):
        return measure.read_raw(self.folder / name)


def printed(log):
    """{name: value} of every 'name = number' line that ngspice printed."""
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


@dataclass
class Instance:
    """One block of the regulator: its cell and the regulator net on each of its ports."""
    name: str
    cell: str
    nets: list
    ports: list = field(default_factory=list)

    def port_nets(self):
        return dict(zip(self.ports, self.nets))


def regulator(cells_path):
    """Blocks of guest_rail_core with their nets, the top-level wire capacitors, and the cells."""
    cells = read_netlist(cells_path)
    top = parse_netlist(TOP.read_text())
    if "guest_rail_core" not in top:
        raise MeasureError(f"{TOP} holds no guest_rail_core")
    core = top["guest_rail_core"]
    blocks = []
    for element in core.instances:
        if element.model in OUTSIDE_LOOP:
            continue
        if element.model not in cells:
            raise MeasureError(f"cell {element.model} is not in {cells_path}")
        nets = [JOINED.get(net, net) for net in element.nodes]
        cell = cells[element.model]
        if len(cell.ports) != len(nets):
            raise MeasureError(f"{element.name} has {len(nets)} nets for {len(cell.ports)} ports of {cell.name}")
        blocks.append(Instance(element.name, element.model, nets, cell.ports))
    wires = [(JOINED.get(e.nodes[0], e.nodes[0]), JOINED.get(e.nodes[1], e.nodes[1]),
              spice_number(e.model)) for e in core.elements if e.kind == "c"]
    return blocks, wires, cells


# Op-point quantities of every element, by its name inside ngspice

def element_vectors(cell, cells, path):
    """[(element key, kind, local nodes, model, {quantity: ngspice vector})] of a cell instance."""
    found = []
    for element in cell.elements:
        where = f"{path}.{element.name}"
        if element.kind == "mos":
            device = f"@m.{where}.m{element.model}"
            vectors = {q: f"{device}[{q}]" for q in MOS_OP}
        elif element.kind == "poly":
            if element.model != POLY_RESISTOR:
                where += ".x0"
            vectors = {"rhead": f"@r.{where}.rhead[resistance]", "rbody": f"@r.{where}.rbody[resistance]",
                       "c0": f"@c.{where}.xc0.c0[capacitance]", "c1": f"@c.{where}.xc1.c0[capacitance]",
                       "i": f"@r.{where}.rbody[i]"}
        elif element.kind == "mim":
            vectors = {"c": f"@c.{where}.c1[capacitance]"}
        elif element.kind == "c":
            vectors = {"c": f"@c.{where}[capacitance]"}
        else:
            vectors = {"r": f"@r.{where}[resistance]", "i": f"@r.{where}[i]"}
        found.append((where, element.kind, element.nodes, element.model, element.params, vectors))
    for instance in cell.instances:
        child = cells.get(instance.model)
        if child is None:
            raise MeasureError(f"cell {instance.model} used in {cell.name} is not in the netlist")
        inner = element_vectors(child, cells, f"{path}.{instance.name}")
        mapping = dict(zip(child.ports, instance.nodes))
        for where, kind, nodes, model, params, vectors in inner:
            nodes = [mapping.get(n, f"{instance.name}.{n}") for n in nodes]
            found.append((where, kind, nodes, model, params, vectors))
    return found


def print_lines(vectors, chunk=40):
    names = list(vectors)
    return "\n".join("print " + " ".join(names[i:i + chunk]) for i in range(0, len(names), chunk))


@dataclass
class BlockPoint:
    """A block's elements at one operating point: local nodes, op quantities and values."""
    instance: Instance
    elements: list

    def net(self, node):
        """Regulator net of a port, ground for VSS, or the block's own name for an inner node."""
        ports = self.instance.port_nets()
        if node in ports:
            return "0" if ports[node] in GROUND else ports[node]
        return f"{self.instance.name}.{node}"


def forced_bench(instance, volts, prefix):
    """Lines of a bench with every port of the block held at its regulator DC voltage."""
    lines = []
    nets = []
    for port, net in instance.port_nets().items():
        if net in GROUND:
            nets.append("0")
            continue
        node = f"{prefix}_{port}"
        nets.append(node)
        lines.append(f"V{prefix}_{port} {node} 0 dc {volts[net]:.9g}")
    lines.append(f"x{prefix} {' '.join(nets)} {instance.cell}")
    return lines


def read_points(simulator, name, instances, volts, cells, free=()):
    """Operating point of each block, held at the regulator's DC voltages (blocks in free keep
    their own outputs: the bias with its start-up seed, the divider)."""
    body = []
    wanted = {}
    for instance in instances:
        prefix = instance.name
        if instance.cell in free:
            body += free_bench(instance, volts, prefix)
        else:
            body += forced_bench(instance, volts, prefix)
        for entry in element_vectors(cells[instance.cell], cells, f"x{prefix}"):
            wanted[entry[0]] = entry
    vectors = {}
    for where, kind, nodes, model, params, named in wanted.values():
        for vector in named.values():
            vectors[vector] = None
    body += [".control", "op"] + [print_lines(vectors)] + [".endc"]
    log = simulator.run(name, "\n".join(body))
    values = printed(log)
    points = []
    for instance in instances:
        elements = []
        for entry in element_vectors(cells[instance.cell], cells, f"x{instance.name}"):
            where, kind, nodes, model, params, named = entry
            try:
                op = {q: values[v.lower()] for q, v in named.items()}
            except KeyError as missing:
                raise MeasureError(f"{name}: ngspice printed no {missing} for {where}") from None
            elements.append((where, kind, nodes, model, params, op))
        points.append(BlockPoint(instance, elements))
    return points, values


def free_bench(instance, volts, prefix):
    """A block that sets its own outputs: only supplies, enable and VOUT are held."""
    held = ("vin", "en", "vout")
    lines = []
    nets = []
    for port, net in instance.port_nets().items():
        if net in GROUND:
            nets.append("0")
        elif net in held:
            node = f"{prefix}_{port}"
            lines.append(f"V{prefix}_{port} {node} 0 dc {volts[net]:.9g}")
            nets.append(node)
        else:
            nets.append(f"{prefix}_{port}")
    lines.append(f"x{prefix} {' '.join(nets)} {instance.cell}")
    if instance.cell == "bias":
        # Seed the beta multiplier away from its zero-current state
        lines.append(f".nodeset v({prefix}_vbn)=0.56 v({prefix}_vbp)={volts['vin'] - 1.06:.4f}")
    return lines


def instance_line(instance, node_of):
    """An instance line with each port on the bench node of its regulator net."""
    nets = ["0" if net in GROUND else node_of.get(net, net) for net in instance.nets]
    return f"x{instance.name} {' '.join(nets)} {instance.cell}"


def sources(volts, nets):
    return [f"V{net} {net} 0 dc {volts[net]:.9g}" for net in nets]


# DC benches of the chain that finds the regulator's operating point

def bias_point(simulator, bias, vin, enable):
    body = sources({"vin": vin, "en": enable}, ["vin", "en"])
    body += [instance_line(bias, {}),
             f".nodeset v(vbn)=0.56 v(vbp)={vin - 1.06:.4f}",
             ".control", "op", "print v(vbn) v(vbp) v(enb) i(vvin)", ".endc"]
    values = printed(simulator.run("dc_bias", "\n".join(body)))
    if values["v(vbn)"] < 0.2:
        raise MeasureError(f"bias bench: vbn is {values['v(vbn)']:.3f} V, the zero-current state")
    return {"vbn": values["v(vbn)"], "vbp": values["v(vbp)"], "enb": values["v(enb)"],
            "current": -values["i(vvin)"]}


def divider_point(simulator, divider, vout):
    body = sources({"vout": vout}, ["vout"])
    body += [instance_line(divider, {"vfb_tap": "vfb_tap"}),
             ".control", "op", "print v(vfb_tap) v(vth) i(vvout)", ".endc"]
    values = printed(simulator.run("dc_divider", "\n".join(body)))
    return {"ratio": values["v(vfb_tap)"] / vout, "ratio_th": values["v(vth)"] / vout,
            "conductance": -values["i(vvout)"] / vout}


def sense_sweep(simulator, name, pass_array, sac, volts, window=None):
    """Pass array and sac together (the sense unit feeds the sac) against the gate voltage,
    over the whole supply or, once the gate is near, a narrow window."""
    low, high, step = (0.0, volts["vin"], 5e-3) if window is None else (max(window[0], 0.0), min(window[1], volts["vin"]), 0.5e-3)
    held = dict(volts)
    held["pout"] = held["sout"] = volts["vout"]
    body = sources(held, ["vin", "gate", "pout", "sout", "vth", "en", "enb", "vbn", "vbp", "aux", "fol"])
    body += [instance_line(pass_array, {"vout": "pout"}), instance_line(sac, {"vout": "sout"}),
             ".control", "save i(vpout) i(vsout) i(vaux) i(vfol) v(sense)",
             f"dc vgate {low:.6f} {high:.6f} {step:g}", f"write {name}.raw", ".endc"]
    simulator.run(name, "\n".join(body))
    traces = simulator.raw(f"{name}.raw")
    return {"gate": np.real(sweep_axis(traces)),
            "main": np.real(measure.trace(traces, "i(vpout)")),
            "sac_vout": -np.real(measure.trace(traces, "i(vsout)")),
            "aux": np.real(measure.trace(traces, "i(vaux)")),
            "fol": np.real(measure.trace(traces, "i(vfol)")),
            "sense": np.real(measure.trace(traces, "v(sense)"))}


def follower_sweep(simulator, name, follower, volts, top=8e-6):
    body = sources(volts, ["vout", "en", "vbn"])
    body += ["Ifol 0 fol dc 0", instance_line(follower, {}),
             ".control", "save i(vvout) v(fol)", f"dc ifol 0 {top:.3g} {top / 400:.3g}",
             f"write {name}.raw", ".endc"]
    simulator.run(name, "\n".join(body))
    traces = simulator.raw(f"{name}.raw")
    return {"fol": np.real(sweep_axis(traces)), "follower_vout": -np.real(measure.trace(traces, "i(vvout)")),
            "v_fol": np.real(measure.trace(traces, "v(fol)"))}


def ea_balance(simulator, name, ea, volts, aux_current, near=None):
    """Input voltage at which the ea, its output held at the gate voltage, drives no current.

    The first search spans 40 mV either side of VREF in 0.5 mV steps; later ones 5 mV about the
    last balance in 0.05 mV steps."""
    held = dict(volts)
    centre, span, step = (VREF, 0.04, 0.5e-3) if near is None else (near, 0.005, 0.05e-3)
    held["vfb"] = centre
    body = sources(held, ["vin", "en", "enb", "vref", "vbn", "vout", "gate", "vfb"])
    body += [f"Iaux 0 aux dc {aux_current:.9g}", instance_line(ea, {}),
             ".control", "save i(vgate) v(aux)",
             f"dc vvfb {centre - span:.6f} {centre + span:.6f} {step:g}", f"write {name}.raw", ".endc"]
    simulator.run(name, "\n".join(body))
    traces = simulator.raw(f"{name}.raw")
    vfb = np.real(sweep_axis(traces))
    current = np.real(measure.trace(traces, "i(vgate)"))
    sign = np.sign(current)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if changes.size != 1:
        raise MeasureError(f"{name}: the ea's output current crosses zero {changes.size} times "
                           f"between {vfb[0]:.3f} and {vfb[-1]:.3f} V")
    k = changes[0]
    balance = vfb[k] - current[k] * (vfb[k + 1] - vfb[k]) / (current[k + 1] - current[k])
    v_aux = np.interp(balance, vfb, np.real(measure.trace(traces, "v(aux)")))
    return balance, v_aux


def port_noise(simulator, name, instance, volts, band, points_per_decade=20):
    """Short-circuit noise current at each port of a block held at its DC voltages.

    A 1 Ohm current-controlled source reads each holding source's current, and .noise at that
    output gives the port's noise current density (A per root hertz). Returns the frequencies and
    {regulator net: density}.
    """
    lines = forced_bench(instance, volts, instance.name)
    ports = [(port, net) for port, net in instance.port_nets().items() if net not in GROUND]
    first = f"V{instance.name}_{ports[0][0]}"
    lines = [line + " ac 1" if line.startswith(first + " ") else line for line in lines]
    for port, _ in ports:
        lines.append(f"H_{port} sense_{port} 0 V{instance.name}_{port} 1")
    lines.append(".control")
    for port, _ in ports:
        lines.append(f"noise v(sense_{port}) {first} dec {points_per_decade} {band[0]:g} {band[1]:g}")
    for k, (port, _) in enumerate(ports):
        lines += [f"setplot noise{2 * k + 1}", f"write {name}_{port}.raw onoise_spectrum"]
    lines.append(".endc")
    simulator.run(name, "\n".join(lines))
    parts = {}
    frequencies = None
    for port, net in ports:
        traces = simulator.raw(f"{name}_{port}.raw")
        frequencies = np.real(measure.trace(traces, "frequency"))
        parts.setdefault(net, []).append(np.abs(measure.trace(traces, "onoise_spectrum")))
    return frequencies, {net: measure.noise_sum(densities) for net, densities in parts.items()}


def transistor_loop(simulator, load, tag):
    """The regulator's own loop bench (benches/loop.sp) at one load, for the comparison."""
    deck = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.lower().startswith(".include"):
            continue
        if line.lower().startswith(".param iload"):
            line = f".param iload={load:.9g}"
        if line.lower().startswith("save "):
            line += " v(vout) v(xdut.gate) v(xdut.sense) v(aux) v(fol)"
        if line.strip().lower() == "op":
            line = "op\nprint v(vout) v(xdut.gate) v(xdut.sense) v(aux) v(fol) v(vfb)"
        body.append(line.replace("loop_v.raw", f"loop_v_{tag}.raw").replace("loop_i.raw", f"loop_i_{tag}.raw"))
    log = simulator.run(f"loop_{tag}", "\n".join(line for line in body if line.strip().lower() != ".end"), top=True)
    values = printed(log)
    volts = {net: values[f"v({node})"] for net, node in
             (("vout", "vout"), ("gate", "xdut.gate"), ("sense", "xdut.sense"), ("aux", "aux"), ("fol", "fol"), ("vfb", "vfb"))}
    voltage = simulator.raw(f"loop_v_{tag}.raw")
    current = simulator.raw(f"loop_i_{tag}.raw")
    frequencies = np.real(measure.trace(voltage, "frequency"))
    gain = measure.loop_gain_from_probe(measure.trace(voltage, "v(vfb_tap)"), measure.trace(voltage, "v(vfb)"),
                                        measure.trace(current, "i(vprobe)"))
    return frequencies, gain, volts
