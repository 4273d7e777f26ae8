"""Model equation tests"""

import shutil

import numpy as np
import pytest

from guest_rail import measure, model, model_benches
from guest_rail.measure import MeasureError
from guest_rail.model_benches import BlockPoint, Instance, Simulator
from guest_rail.netlist import NetlistError, parse, read
from guest_rail.rational import OMEGA, Rational


# Rational functions

def test_rc_corner():
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    gain = 1e-3 / Rational.factor("out", 1e-3, 1e-9)
    values = gain(np.array([corner / 100, corner]))
    print(f"gain at the corner {abs(values[1]):.4f}")
    assert abs(values[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(values[1]) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert np.angle(values[1], deg=True) == pytest.approx(-45.0, abs=1e-6)
    (root, name, sign), = gain.roots()
    assert (name, sign) == ("out", -1)
    assert root.real == pytest.approx(-1e6, rel=1e-9)


def test_sum_keeps_one_pole_a_node():
    node = Rational.factor("node", 2e-6, 1e-12)
    total = 3e-6 / node + 1e-6 / node
    frequencies = np.array([1e3, 1e6])
    w = 2j * np.pi * frequencies
    assert np.allclose(total(frequencies), 4e-6 / (2e-6 + w * 1e-12), rtol=1e-12)
    assert [sign for _, _, sign in total.roots()] == [-1]


def test_named_factor_cancels_exactly():
    s = Rational.s()
    a = Rational.factor("a", 1e-6, 1e-12)
    b = Rational.factor("b", 2e-6, 1e-12)
    determinant = (a * b + s * 1e-12 * a).named("det")
    ratio = 5.0 * a / determinant
    frequencies = np.array([1e3, 1e5, 1e6])
    w = 2j * np.pi * frequencies
    assert np.allclose(ratio(frequencies), 5 / (2e-6 + 2e-12 * w), rtol=1e-12)
    (root, name, sign), = ratio.roots()
    assert name == "det" and sign == -1
    assert root.real == pytest.approx(-1e6, rel=1e-9)


def test_division_by_an_unnamed_polynomial_fails():
    s = Rational.s()
    with pytest.raises(ValueError):
        1.0 / (s * 1e-12 + 1e-6)


def test_two_pole_loop_margin_from_factors():
    # 1000 beta / ((1 + s / p1) (1 + s / p2)), beta 0.5, poles at 1 kHz and 1 MHz
    first = Rational.factor("p1", 1.0, 1 / (2 * np.pi * 1e3))
    second = Rational.factor("p2", 1.0, 1 / (2 * np.pi * 1e6))
    gain = 500.0 / (first * second)
    margins = measure.loop_margins(model.LOOP_FREQUENCIES, gain(model.LOOP_FREQUENCIES))
    dense = np.logspace(1, 8, 200001)
    s = 2j * np.pi * dense
    expected = 500 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    index = np.nonzero(np.diff(np.sign(np.abs(expected) - 1)))[0][0]
    expected_pm = 180 + np.degrees(np.angle(expected[index]))
    print(f"pm {margins['pm_deg']:.2f} deg, expected {expected_pm:.2f} deg")
    assert margins["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert OMEGA == pytest.approx(2 * np.pi * 1e6)


# Devices found by their nets

def mos_op(gm, gds=1e-9, vds=0.5, cgg=1e-15, w=1e-6, l=1e-6, current=1e-7):
    op = {key: 0.0 for key in model_benches.MOS_OP}
    op.update({"gm": gm, "gds": gds, "vds": vds, "w": w, "l": l, "m": 1.0, "id": current,
               "cgg": cgg, "cgs": -cgg, "csg": -cgg, "css": cgg})
    return op


def block(elements, cell="ea"):
    instance = Instance("x1", cell, [], [])
    return model.Block(BlockPoint(instance, elements))


def test_device_found_with_drain_and_source_swapped():
    reversed_device = mos_op(2e-6, vds=-0.4)
    found = block([("m1", "mos", ["tail", "vfb", "d1", "vss"], "sky130_fd_pr__nfet_01v8_lvt", {}, reversed_device)])
    assert found.total("gm", "vfb", ("d1", "tail")) == pytest.approx(2e-6)
    with pytest.raises(MeasureError, match="no device"):
        found.total("gm", "vref")


def test_gate_capacitance_goes_to_the_source_node():
    # cgg of 1 fF between gate and source; the source is tail
    found = block([("m1", "mos", ["d1", "vfb", "tail", "vss"], "sky130_fd_pr__nfet_01v8_lvt", {}, mos_op(1e-6))])
    assert found.capacitance("vfb") == pytest.approx(1e-15)
    assert found.coupling("vfb", "tail") == pytest.approx(1e-15)
    assert found.capacitance("vfb", apart=("tail",)) == pytest.approx(0.0)


def test_resistor_chain():
    elements = [(f"r{k}", "poly", [a, b, "vss"], "sky130_fd_pr__res_high_po", {"w": "0.35", "l": "24"},
                 {"rhead": 100.0, "rbody": 1e4, "c0": 1e-15, "c1": 1e-15, "i": 1e-6})
                for k, (a, b) in enumerate((("tail", "r1"), ("r1", "r2"), ("r2", "sa")))]
    found = block(elements, "sac")
    assert found.path_resistance("tail", "sa") == pytest.approx(3 * 10100.0)
    with pytest.raises(MeasureError, match="no chain"):
        found.path_resistance("tail", "fol")


# DC chain: dropout and its bound against the regulator

def test_dropout_in_the_chain_fails(monkeypatch):
    gate = np.linspace(0.0, 1.8, 361)
    monkeypatch.setattr(model, "follower_sweep", lambda *args, **kwargs: {
        "fol": np.array([0.0, 1e-6]), "follower_vout": np.array([5e-6, 6e-6]), "v_fol": np.array([0.5, 0.6])})
    monkeypatch.setattr(model, "sense_sweep", lambda *args, **kwargs: {
        "gate": gate, "main": np.full_like(gate, 1e-3), "sac_vout": np.zeros_like(gate),
        "aux": np.zeros_like(gate), "fol": np.zeros_like(gate), "sense": np.zeros_like(gate)})
    bias = {"enb": 0.0, "vbn": 0.56, "vbp": 0.74}
    divider = {"ratio": 0.75, "ratio_th": 0.25, "conductance": 2e-6}
    with pytest.raises(model.Dropout, match="cannot carry"):
        model.operating_point(None, {"follower": None, "pass_array": None, "sac": None, "ea": None},
                              1.8, 5e-3, bias, divider, "0")


def test_dropout_fails_the_run(monkeypatch):
    def dropped():
        raise model.Dropout("load 5 mA: the pass array cannot carry it")
    monkeypatch.setattr(model, "run", dropped)
    assert model.main() == 1


def test_chain_bound_and_floating_fol(capsys):
    whole = {"vout": 1.2, "gate": 0.9, "vfb": 0.9, "sense": 1.4, "aux": 0.6, "fol": 0.135}
    volts = dict(whole, fol=0.0002)
    model.check_chain(5e-3, volts, {"fol": 0.0}, whole)
    assert "fol floating" in capsys.readouterr().out
    with pytest.raises(MeasureError, match="vout"):
        model.check_chain(5e-3, dict(volts, vout=1.2015), {"fol": 0.0}, whole)
    with pytest.raises(MeasureError, match="gate"):
        model.check_chain(5e-3, dict(volts, gate=0.906), {"fol": 0.0}, whole)


# Stale raw files

def test_stale_raw_file_is_removed(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* empty header\n")
    cells.write_text("* no cells\n")
    simulator = Simulator(tmp_path, header, cells)
    stale = tmp_path / "sweep.raw"
    stale.write_bytes(b"left by an earlier run")

    # The deck quits before it writes, so nothing may be read from the stale file
    simulator.run("sweep", "V1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nquit\nwrite sweep.raw\n.endc")
    assert not stale.exists()
    with pytest.raises(MeasureError, match="does not exist"):
        simulator.raw("sweep.raw")


# Mismatch

def test_divider_sigma_of_equal_units():
    coefficients = {"sw_mm_sky130_fd_pr__res_high_po": 0.01, "sw_mm_sky130_fd_pr__res_generic_po_head": 0.0}
    units = [(f"r{k}", "poly", [a, b, "vss"], "sky130_fd_pr__res_high_po", {"w": "1", "l": "100"},
              {"rhead": 0.0, "rbody": 1e5, "c0": 0.0, "c1": 0.0, "i": 1e-6})
             for k, (a, b) in enumerate((("vout", "vfb"), ("vfb", "mid"), ("mid", "vth"), ("vth", "vss")))]
    sigma = model.divider_sigma(block(units, "fb_divider"), coefficients)
    unit = 0.01 / 10
    assert sigma == pytest.approx(0.25 * np.sqrt(unit ** 2 + unit ** 2 / 3), rel=1e-9)


# Netlists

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
