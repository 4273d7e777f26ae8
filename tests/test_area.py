"""Area estimate tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from guest_rail import area
from guest_rail.area import AreaError

ROOT = Path(__file__).resolve().parent.parent

PART = """** sch_path: part.sch
.subckt part A B
*.PININFO A:B B:B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XM1 A B B B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
CLOAD A B 0.3p m=1
.ends
"""

BOX = """magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -400 200 1600 1200
<< end >>
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Device outlines

def test_mos_outline_matches_generated_device():
    # Compare with the 1.93 x 2.08 um outline of a kit-generated pfet in its guard ring
    outline = area.mos_area(0.42, 0.5)
    print(f"pfet W=0.42 L=0.5: {outline:.4f} um2")
    assert outline == pytest.approx(1.93 * 2.08)


def test_mos_fingers_share_diffusion():
    # Compare with a generated pfet of two 4 um fingers at L=2, which measures 5.72 x 5.66 um
    assert area.mos_area(8, 2, fingers=2) == pytest.approx(5.72 * 5.66)


def test_mim_unit_pitch():
    # Compare with the pitch of a generated 2 x 2 array of 30 x 30 um units
    unit = area.mim_area(30, 30)
    print(f"MIM 30 x 30: {unit:.3f} um2")
    assert unit == pytest.approx(33.06 * 31.6)


# Schematic netlists

def test_part_sums_devices(tmp_path):
    path = write(tmp_path, "part.spice", PART)
    total = area.schematic_area(path, "part")
    print(f"one MIM unit and one pfet: {total:.3f} um2")
    assert total == pytest.approx(33.06 * 31.6 + 1.93 * 2.08)


def test_part_counts_copies(tmp_path):
    text = PART.replace("MF=1 m=1", "MF=2 m=3").replace("mult=1 m=1", "mult=4 m=4")
    path = write(tmp_path, "part.spice", text)
    assert area.schematic_area(path, "part") == pytest.approx(6 * 33.06 * 31.6 + 4 * 1.93 * 2.08)


def test_unknown_model_fails(tmp_path):
    text = PART.replace("CLOAD A B 0.3p m=1", "XR1 A B B sky130_fd_pr__res_xhigh_po W=0.35 L=10 m=1")
    path = write(tmp_path, "part.spice", text)
    with pytest.raises(AreaError, match="no area rule for sky130_fd_pr__res_xhigh_po"):
        area.schematic_area(path, "part")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        area.schematic_area(tmp_path / "bias.spice", "bias")


def test_netlist_of_another_cell_fails(tmp_path):
    path = write(tmp_path, "bias.spice", PART)
    with pytest.raises(AreaError, match="no .subckt bias"):
        area.schematic_area(path, "bias")


# Drawn layouts

def test_layout_box_from_magic(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    path = write(tmp_path, "box.mag", BOX)
    width, height = area.layout_box(path)
    print(f"box.mag: {width} x {height} um")
    assert (width, height) == pytest.approx((10.0, 5.0))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        area.layout_box(tmp_path / "ea" / "ea.mag")


def test_missing_device_cell_fails(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    text = BOX.replace("<< end >>", "use absent_cell X1\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 100 100\n<< end >>")
    path = write(tmp_path, "top.mag", text)
    with pytest.raises(AreaError, match="device cell is missing"):
        area.layout_box(path)


# Whole bench

def test_bench_without_inputs_exits_nonzero(tmp_path):
    print("running the area bench on an empty root")
    result = subprocess.run([sys.executable, "-m", "guest_rail.area", "--root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode != 0
    assert "make layout" in result.stderr
    assert "estimate_um2" not in result.stdout
