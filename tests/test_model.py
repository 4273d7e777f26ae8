"""Model network tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from guest_rail import measure, model
from guest_rail.measure import MeasureError
from guest_rail.netlist import NetlistError, parse, read
from guest_rail.smallsignal import MOS_OP, Network

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
DEVICE = "sky130_fd_pr__pfet_01v8"


# Known networks

def test_rc_corner():
    network = Network()
    network.conductance("in", "out", 1e-3)
    network.capacitance("out", "0", 1e-9)
    network.voltage_source("drive", "in", "0")
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    nodes, branches = network.solve([corner / 100, corner], volts={"drive": 1.0})
    print(f"gain at the corner {abs(nodes['out'][1]):.4f}")
    assert abs(nodes["out"][0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(nodes["out"][1]) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert np.angle(nodes["out"][1], deg=True) == pytest.approx(-45.0, abs=1e-6)
    assert abs(branches["drive"][1]) == pytest.approx(abs(1 - nodes["out"][1]) * 1e-3, rel=1e-6)


def test_transimpedance_matches_forward_solve():
    network = Network()
    network.conductance("a", "0", 2e-3)
    network.conductance("a", "b", 1e-3)
    network.capacitance("b", "0", 1e-12)
    network.transconductance("b", "0", "a", "0", 5e-3)
    frequencies = [1e3, 1e8]
    forward, _ = network.solve(frequencies, currents={"a": 1.0})
    adjoint = network.transimpedance(frequencies, "b")
    assert np.allclose(adjoint["a"], forward["b"], rtol=1e-9)


def two_pole_network(gain_dc, first, second, beta):
    """An inverting amplifier vfb -> out with poles first and second (Hz), and a divider back to vfb_tap."""
    network = Network()
    network.transconductance("x", "0", "vfb", "0", 1e-3)
    network.conductance("x", "0", 1e-3 / gain_dc)
    network.capacitance("x", "0", 1e-3 / gain_dc / (2 * np.pi * first))
    network.transconductance("0", "out", "x", "0", 1e-3)
    network.conductance("out", "0", 1e-3)
    network.capacitance("out", "0", 1e-3 / (2 * np.pi * second))
    network.conductance("out", "vfb_tap", (1 - beta) ** -1 * 1e-6)
    network.conductance("vfb_tap", "0", beta ** -1 * 1e-6)
    network.capacitance("vfb", "0", 1e-15)
    return network


def test_loop_gain_known_margin():
    network = two_pole_network(1000, 1e3, 1e6, 0.5)
    gain = model.loop_gain(network)
    margins = measure.loop_margins(model.LOOP_FREQUENCIES, gain)
    dense = np.logspace(1, 8, 200001)
    s = 2j * np.pi * dense
    expected = 1000 * 0.5 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    index = np.nonzero(np.diff(np.sign(np.abs(expected) - 1)))[0][0]
    expected_pm = 180 + np.degrees(np.angle(expected[index]))
    print(f"pm {margins['pm_deg']:.2f} deg, expected {expected_pm:.2f} deg")
    assert margins["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert margins["ugf_hz"] == pytest.approx(dense[index], rel=0.02)


def test_poles_and_zeros_of_known_loop():
    network = two_pole_network(1000, 1e3, 1e6, 0.5)
    poles, zeros = model.poles_and_zeros(network)
    found = sorted(abs(poles) / (2 * np.pi))
    print(f"poles {found}")
    assert found[0] == pytest.approx(1e3, rel=1e-3)
    assert found[1] == pytest.approx(1e6, rel=1e-3)
    assert zeros.size == 0


# Device stamp against ngspice

def device_deck(folder, reversed_device):
    """One pfet unit, each terminal on a source, with its op quantities and AC currents printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not KIT.is_dir():
        pytest.fail(f"the kit's combined models are not in {KIT}")
    continuous = KIT / "continuous"
    lines = ["* pfet stamp", ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {KIT / 'corners' / 'tt.spice'}")
    lines += ["Vd d 0 dc 0.6", "Vg g 0 dc 0.9", "Vs s 0 dc 1.8", "Vb b 0 dc 1.8"]
    terminals = "s g d b" if reversed_device else "d g s b"
    lines.append(f"X1 {terminals} {DEVICE} L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 mult=2 m=2")
    lines += [".control", "op"]
    lines += [f"print @m.x1.m{DEVICE}[{quantity}]" for quantity in MOS_OP]
    for source in ("vd", "vg", "vs", "vb"):
        lines += [f"alter {source} ac = 1", "ac lin 1 10meg 10meg", "print i(vd) i(vg) i(vs) i(vb)", f"alter {source} ac = 0"]
    lines += [".endc", ".end"]
    deck = folder / "stamp.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"simulating {deck.name}, reversed {reversed_device}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("reversed_device", [False, True])
def test_mos_stamp_matches_ngspice(tmp_path, reversed_device):
    log = device_deck(tmp_path, reversed_device)
    op = {m.group(1): float(m.group(2)) for m in re.finditer(rf"@m\.x1\.m{DEVICE}\[(\w+)\] = (\S+)", log)}
    assert set(op) == set(MOS_OP)
    currents = re.findall(r"i\(v([dgsb])\) = (\S+),(\S+)", log)
    order = "dgsb"
    measured = np.zeros((4, 4), complex)
    for column in range(4):
        for row in range(4):
            name, real, imaginary = currents[4 * column + row]
            measured[order.index(name), column] = -(float(real) + 1j * float(imaginary))

    network = Network()
    for name in order:
        network.node(name)
    network.mos("m1", ["s", "g", "d", "b"] if reversed_device else ["d", "g", "s", "b"], op, DEVICE)
    g, c = network.matrices()
    admittance = g + 2j * np.pi * 1e7 * c
    ports = [network.index[name] for name in order]
    inner = [k for k in range(len(network.names)) if k not in ports]
    reduced = admittance[np.ix_(ports, ports)] - admittance[np.ix_(ports, inner)] @ np.linalg.solve(
        admittance[np.ix_(inner, inner)], admittance[np.ix_(inner, ports)])
    error = np.abs(reduced - measured).max() / np.abs(measured).max()
    print(f"largest admittance error {error:.2e} of the largest entry")
    assert error < 1e-4


# Netlists and inputs

def test_netlist_kinds():
    cells = parse("""
.subckt blk a b
X1 a b a a sky130_fd_pr__nfet_01v8 w=1
+ l=0.5
X2 a b sub sky130_fd_pr__res_high_po_0p35 l=24
X3 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C4 a b 1.5f
x5 a b other
.ends
""")
    kinds = [element.kind for element in cells["blk"].elements]
    assert kinds == ["mos", "poly", "mim", "c"]
    assert cells["blk"].elements[1].params["w"] == "0.35"
    assert cells["blk"].elements[0].params["l"] == "0.5"
    assert cells["blk"].elements[3].model == "1.5f"
    assert cells["blk"].instances[0].model == "other"


def test_netlist_unknown_element_fails():
    with pytest.raises(NetlistError):
        parse(".subckt blk a b\nD1 a b diode\n.ends\n")


def test_netlist_without_ends_fails():
    with pytest.raises(NetlistError):
        parse(".subckt blk a b\nC1 a b 1f\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read(tmp_path / "absent.spice")


def test_model_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        model.run()
