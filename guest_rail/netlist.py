"""Guest-rail netlist reading"""

from dataclasses import dataclass, field
from pathlib import Path
import re

MOS_TYPES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
             "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
POLY_RESISTOR = "sky130_fd_pr__res_high_po"
MIM_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

class NetlistError(RuntimeError):
    """A netlist that the model cannot read."""


@dataclass
class Element:
    """One kit device, resistor or capacitor of a cell, with its local node names."""
    name: str
    kind: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    instances: list


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation line with nothing before it: {raw}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def _split(line):
    """Tokens of a line, with quoted or braced parameter values kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"[^\s=]+=(?:'[^']*'|\{[^}]*\}|[^\s]+)|[^\s]+", line)


def _params(tokens):
    params = {}
    for token in tokens:
        key, _, value = token.partition("=")
        params[key.lower()] = value.strip("'{}").lower()
    return params


def parse(text):
    """Return {name: Subcircuit} for every .subckt in a SPICE text."""
    cells = {}
    current = None
    for line in _lines(text):
        tokens = _split(line)
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [t.lower() for t in tokens[2:] if "=" not in t]
            current = Subcircuit(tokens[1].lower(), ports, [], [])
            continue
        if head.startswith(".ends"):
            if current is None:
                raise NetlistError(f".ends without .subckt: {line}")
            cells[current.name] = current
            current = None
            continue
        if current is None or head.startswith("."):
            continue
        positional = [t.lower() for t in tokens if "=" not in t]
        params = _params(t for t in tokens if "=" in t)
        letter = head[0]
        if letter == "x":
            cell = positional[-1]
            nodes = positional[1:-1]
            if cell in MOS_TYPES:
                kind = "mos"
            elif cell == POLY_RESISTOR:
                kind = "poly"
            elif cell.startswith(POLY_RESISTOR + "_0p"):
                # The kit's fixed-width wrapper (x0 inside) of the same resistor
                kind = "poly"
                params["w"] = "0." + cell.rsplit("_0p", 1)[1]
            elif cell == MIM_CAPACITOR:
                kind = "mim"
            else:
                current.instances.append(Element(head, "x", nodes, cell, params))
                continue
            current.elements.append(Element(head, kind, nodes, cell, params))
        elif letter == "c":
            value = positional[3] if len(positional) > 3 else params.get("c", "")
            current.elements.append(Element(head, "c", positional[1:3], value, params))
        elif letter == "r":
            model = positional[3] if len(positional) > 3 else ""
            current.elements.append(Element(head, "r", positional[1:3], model, params))
        else:
            raise NetlistError(f"element the model does not know in {current.name}: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    return parse(path.read_text())
