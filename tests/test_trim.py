"""Reference trim tests"""

import re
from pathlib import Path

import pytest

from guest_rail import trim
from guest_rail.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# Codes and levels

def test_levels_of_the_middle_code():
    assert trim.trim_levels(16, 1.8) == [1.8, 0.0, 0.0, 0.0, 0.0]
    assert trim.trim_levels(0, 1.8) == [0.0] * 5
    assert trim.trim_levels(31, 1.6) == [1.6] * 5
    assert trim.trim_levels(5, 1.98) == [0.0, 0.0, 1.98, 0.0, 1.98]


@pytest.mark.parametrize("code", [-1, 32])
def test_levels_outside_the_range_fail(code):
    with pytest.raises(MeasureError, match="outside"):
        trim.trim_levels(code, 1.8)


def linear_string(bottom, step):
    return {code: bottom + step * code for code in range(32)}


@pytest.mark.parametrize("bottom, expected", [(0.850, 16), (0.8565, 14), (0.84, 19), (0.80, 31), (0.95, 0)])
def test_code_from_the_measured_step(bottom, expected):
    vref = linear_string(bottom, 3.2e-3)
    code, step = trim.code_from_step(vref[16], vref[0], vref[31])
    print(f"bottom {bottom} V: code {code}, step {step * 1e3:.3f} mV")
    assert step == pytest.approx(3.2e-3, rel=1e-9)
    assert code == expected


def test_code_from_a_step_that_does_not_rise_fails():
    with pytest.raises(MeasureError, match="does not work"):
        trim.code_from_step(0.9, 0.9, 0.9)
    with pytest.raises(MeasureError, match="does not work"):
        trim.code_from_step(0.9, 0.95, 0.85)


def test_neighbours_stay_inside_the_range():
    assert trim.neighbours(15) == [14, 15, 16]
    assert trim.neighbours(0) == [0, 1]
    assert trim.neighbours(31) == [30, 31]


def test_best_code_is_the_nearest_and_the_lower_on_a_tie():
    assert trim.best_code({14: 0.8978, 15: 0.9015, 16: 0.9037}) == 15
    assert trim.best_code({15: 0.899, 16: 0.901}) == 15
    assert trim.best_code({16: 0.901, 15: 0.899}) == 15
    with pytest.raises(MeasureError):
        trim.best_code({})


# Error figures

def test_largest_error_is_taken_on_either_side():
    assert trim.largest_error_pct([0.9, 0.8955, 0.9063], 0.9) == pytest.approx(0.7, rel=1e-9)
    assert trim.largest_error_pct([1.2, 1.176], 1.2) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        trim.largest_error_pct([], 0.9)


def test_box_temperature_coefficient():
    curve = {-40.0: 0.9008, 27.0: 0.9000, 105.0: 0.8881}
    expected = (0.9008 - 0.8881) / (0.9 * 145) * 1e6
    assert trim.box_tc_ppm(curve) == pytest.approx(expected, rel=1e-9)
    assert trim.box_tc_ppm({105.0: 0.8881, -40.0: 0.9008}) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasureError):
        trim.box_tc_ppm({27.0: 0.9})


# Decks

def netlist_part(deck):
    return deck.split(".control")[0].split("\n", 1)[1]


def test_decks_of_one_sample_differ_only_in_temperature_and_control():
    cold = trim.deck(-40.0, [trim.Point(16)])
    hot = trim.deck(105.0, [trim.Point(3, 1.6, 5e-3), trim.Point(3, 1.98, 0.0)])
    assert cold.splitlines()[0] == ".temp -40" and hot.splitlines()[0] == ".temp 105"
    assert netlist_part(cold) == netlist_part(hot)


def test_control_sets_each_point_by_alter_lines():
    lines = trim.control([trim.Point(5, 1.6, 5e-3)])
    assert "alter vsup dc=1.6" in lines and "alter ven dc=1.6" in lines
    assert [line for line in lines if line.startswith("alter vtrim")] == [
        "alter vtrim4 dc=0", "alter vtrim3 dc=0", "alter vtrim2 dc=1.6", "alter vtrim1 dc=0", "alter vtrim0 dc=1.6"]
    assert "alter iload dc=0.005" in lines
    assert lines.index("op") > lines.index("alter iload dc=0.005")


# Readings

def test_readings_from_a_log():
    found = trim.readings((CASES / "trim_choice_print.txt").read_text(), 3)
    print(found)
    assert [point["vref"] for point in found] == [0.89784102614, 0.90149114892, 0.90372528518]
    assert found[1]["vout"] == 1.2088290769
    assert found[2]["qa"] == 0.70605819717


def test_readings_fail_on_a_value_not_printed():
    log = (CASES / "trim_choice_print.txt").read_text()
    with pytest.raises(MeasureError, match="vout_p1"):
        trim.readings(re.sub(r"^vout_p1 = .*$", "", log, flags=re.MULTILINE), 3)
    with pytest.raises(MeasureError, match="vref_p3"):
        trim.readings(log, 4)


GOOD = {"vref": 0.9001, "vout": 1.2011, "qa": 0.706, "filter": 0.9001}


def test_an_operating_point_passes():
    trim.require_operating(GOOD, "tt")


def test_an_end_code_that_moves_vout_with_vref_passes():
    # Code 31 of a sample whose string sits high: VREF 0.99 V regulates VOUT to 1.32 V
    trim.require_operating(dict(GOOD, vref=0.9906, filter=0.9906, vout=1.3210), "tt")


@pytest.mark.parametrize("change, message", [
    ({"qa": 0.02}, "no current"),
    ({"vout": 0.05}, "more than 10 %"),
    ({"vout": 1.35}, "more than 10 %"),
    ({"vref": 0.80, "filter": 0.80, "vout": 1.2011}, "more than 10 %"),
    ({"filter": 0.9420}, "false operating point"),
])
def test_dead_or_false_operating_points_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        trim.require_operating(dict(GOOD, **change), "tt")


# Search against a string with a bowed step

class StringSimulator:
    """Answers each operating point of a deck with VREF of a code on a string whose steps grow."""

    def __init__(self, bottom):
        self.bottom = bottom
        self.decks = []

    def vref(self, code):
        return self.bottom + 3.0e-3 * code + 0.02e-3 * code * code

    def run(self, name, body, top=False):
        self.decks.append(body)
        lines = []
        points = body.split("\nop\n")[:-1]
        for index, text in enumerate(points):
            levels = dict(re.findall(r"alter vtrim(\d) dc=(\S+)", text))
            code = sum(1 << int(bit) for bit, level in levels.items() if float(level) > 0)
            vref = self.vref(code)
            lines += [f"vref_p{index} = {vref:.10e}", f"vout_p{index} = {vref / 0.75:.10e}",
                      f"qa_p{index} = 7.06e-01", f"filter_p{index} = {vref:.10e}"]
        return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bottom", [0.840, 0.852, 0.861, 0.870])
def test_search_keeps_the_nearest_code(bottom, capsys):
    simulator = StringSimulator(bottom)
    code, mid, step, read = trim.search(simulator)
    out = capsys.readouterr().out
    print(out)
    nearest = min(range(32), key=lambda c: abs(simulator.vref(c) - trim.TRIM_AIM))
    assert code == nearest
    assert mid == pytest.approx(simulator.vref(16), abs=1e-12)
    assert set(read) >= {0, 16, 31, code}
    assert len(simulator.decks) == 2
    assert f"code {code} kept" in out
