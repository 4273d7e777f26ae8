"""Guest-rail area estimate"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from guest_rail import netlist

ROOT = Path(__file__).resolve().parent.parent

DRAWN_BLOCKS = ("ea", "sac", "follower")
SCHEMATIC_PARTS = ("bias", "pass_array", "fb_divider", "cout_bank")

# Magic units
# Boxes are read with `units internal`, where one unit is 5 nm at magscale 1 2. The scale that
# Magic reports (cif scale out) is checked against this value on every read. Magic's cell box
# includes pwell, which has no mask, so it can reach a little past the GDS box that signoff's
# CELL.area_um2 measures (follower: 3772.1 against 3762.4 um2).
INTERNAL_UNIT_UM = 0.005

# MOS outline, one device in its own guard ring
# The margins reproduce the kit generator's outline with guard 1 (sky130A.tcl): a pfet_01v8 of
# W=0.42 L=0.5 in build/layout/follower measures 1.93 x 2.08 um. Only the models checked against
# drawn cells have a rule, because the lvt pfet there is drawn at a wider finger pitch.
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MOS_DIFFUSION_UM = 0.29  # source or drain length per side, as the netlists' ad and as assume
MOS_RING_END_UM = 0.425  # diffusion edge to the outer edge of the ring, along L
MOS_RING_SIDE_UM = 0.83  # gate edge to the outer edge of the ring, along W

# Poly resistor (res_high_po), one stripe
RES_MODEL = "sky130_fd_pr__res_high_po"
RES_HEAD_UM = 2.16  # contact head at each end (licon.1c + li.5 in the Magic tech file)
RES_END_SPACING_UM = 0.52  # head to head of the next stripe (end_to_end_space of the generator)
RES_SPACING_UM = 0.48  # stripe to stripe (res_spacing of the generator, wider than poly.2's 0.21)

# MIM capacitor (cap_mim_m3_1), one unit
# The pitch matches a 2 x 2 array of W=L=30 units from the kit generator (64.92 x 63.2 um).
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_SURROUND_UM = 0.2  # metal3 bottom plate past capm (bot_surround of the generator, capm.3 asks 0.14)
MIM_CONTACT_SIDE_UM = 1.66  # capm edge to plate edge on the side of the via3 strip
MIM_SPACING_UM = 1.2  # bottom plate to bottom plate (capm.2b in the kit's KLayout deck)

# Wiring models with no area of their own
# pass_array's metal4 rails (res_generic_m4) run over the array, and plain R and C elements are
# wiring loads. Both are covered by the routing allowance.
WIRING_MODEL = re.compile(r"sky130_fd_pr__res_generic_m\d$")

# Wiring and routing allowance on the device area, an estimate until the parts are drawn
ROUTING_FACTOR = {
    "bias": 1.5,  # small devices, each net routed between their rings
    "pass_array": 1.3,  # gate bus and wide source and drain straps between units
    "fb_divider": 1.2,  # stripes folded in one ring, with the feed-forward MIM beside them
    "cout_bank": 1.1,  # identical units, plates strapped in metal4 over the array
}



class AreaError(RuntimeError):
    """An area input that is missing, unreadable or has no rule."""


# Device outlines

def mos_area(width, length, fingers=1):
    finger_width = width / fingers
    outline_length = fingers * length + (fingers + 1) * MOS_DIFFUSION_UM + 2 * MOS_RING_END_UM
    outline_width = finger_width + 2 * MOS_RING_SIDE_UM
    return outline_length * outline_width


def resistor_area(width, length):
    return (width + RES_SPACING_UM) * (length + 2 * RES_HEAD_UM + RES_END_SPACING_UM)


def mim_area(width, length):
    pitch_width = width + MIM_SURROUND_UM + MIM_CONTACT_SIDE_UM + MIM_SPACING_UM
    pitch_length = length + 2 * MIM_SURROUND_UM + MIM_SPACING_UM
    return pitch_width * pitch_length


# Schematic netlists

def number(parameters, key, instance, default=None):
    value = parameters.get(key.lower())
    if value is None:
        if default is None:
            raise AreaError(f"{instance} has no {key}")
        return default
    try:
        return float(value)
    except ValueError:
        raise AreaError(f"{instance}: {key}={value} is not a plain number") from None


def multiplier(parameters, instance):
    m = number(parameters, "m", instance, 1.0)
    mult = number(parameters, "mult", instance, m)
    if mult != m:
        raise AreaError(f"{instance} has m={m:g} and mult={mult:g}, so its count is unclear")
    return m


def device_area(element, path):
    """Outline area of one netlist element in um2, zero for a wiring load."""
    instance, model, parameters = element.name.upper(), element.model, element.params

    # Take plain R and C elements and metal resistors as wiring loads
    if element.kind == "c" or (element.kind == "r" and not model.startswith("sky130_fd_pr__")):
        return 0.0
    if WIRING_MODEL.match(model):
        return 0.0

    count = multiplier(parameters, instance)
    if model in MOS_MODELS:
        fingers = number(parameters, "nf", instance, 1.0)
        return count * mos_area(number(parameters, "W", instance), number(parameters, "L", instance), fingers)
    if model == RES_MODEL:
        return count * resistor_area(number(parameters, "W", instance), number(parameters, "L", instance))
    if model == MIM_MODEL:
        units = number(parameters, "MF", instance, 1.0)
        return count * units * mim_area(number(parameters, "W", instance), number(parameters, "L", instance))
    raise AreaError(f"{path}: no area rule for {model} ({instance})")


def schematic_area(path, cell):
    """Device area of one leaf netlist, before the routing allowance."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"netlist {path} is missing (make netlist writes it)")
    try:
        cells = netlist.read(path)
    except netlist.NetlistError as error:
        raise AreaError(str(error)) from None
    if cell.lower() not in cells:
        raise AreaError(f"netlist {path} holds no .subckt {cell}")
    found = cells[cell.lower()]
    total = sum(device_area(element, path) for element in found.elements + found.instances)
    if total <= 0:
        raise AreaError(f"netlist {path} holds no device with an area")
    return total


# Drawn layouts

MAGIC_SCRIPT = """units internal
load {cell}
select top cell
expand
select top cell
puts "area_box [box values]"
puts "area_scale [cif scale out]"
quit -noprompt
"""


def magic_rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AreaError("PDK_ROOT is not set, so Magic's sky130A.magicrc cannot be found")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise AreaError(f"{rcfile} does not exist")
    return rcfile


def layout_box(path):
    """Width and height in um of the top cell's bounding box, read by Magic."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"layout {path} is missing (make layout writes it)")
    magic = shutil.which("magic")
    if magic is None:
        raise AreaError("magic is not on PATH")
    rcfile = magic_rcfile()

    # Run Magic in the cell's folder, where its device cells were written
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "box.tcl"
        script.write_text(MAGIC_SCRIPT.format(cell=path.stem))
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
            cwd=path.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AreaError(f"magic exited with {result.returncode} on {path}:\n{output[-2000:]}")
    if "unavailable" in output or "Creating new cell" in output:
        raise AreaError(f"magic could not read all of {path} (a device cell is missing):\n{output[-2000:]}")

    # Check the unit, then convert the box
    box = re.search(r"^area_box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", output, re.MULTILINE)
    scale = re.search(r"^area_scale (\S+)\s*$", output, re.MULTILINE)
    if not box or not scale:
        raise AreaError(f"magic printed no box for {path}:\n{output[-2000:]}")
    if abs(float(scale.group(1)) - INTERNAL_UNIT_UM) > 1e-6:
        raise AreaError(f"magic's internal unit is {scale.group(1)} um, not {INTERNAL_UNIT_UM} um")
    left, bottom, right, top = (int(value) for value in box.groups())
    width = (right - left) * INTERNAL_UNIT_UM
    height = (top - bottom) * INTERNAL_UNIT_UM
    if width <= 0 or height <= 0:
        raise AreaError(f"layout {path} has an empty bounding box")
    return width, height


# Whole regulator

def estimate(root=ROOT):
    """Area of every part in um2, in print order."""
    root = Path(root)
    areas = {}
    for block in DRAWN_BLOCKS:
        width, height = layout_box(root / "build" / "layout" / block / f"{block}.mag")
        print(f"{block}: drawn box {width:.6g} x {height:.6g} um")
        areas[block] = width * height
    for part in SCHEMATIC_PARTS:
        devices = schematic_area(root / "build" / "xschem" / f"{part}.spice", part)
        factor = ROUTING_FACTOR[part]
        print(f"{part}: device outlines {devices:.6g} um2, routing factor {factor:g}")
        areas[part] = devices * factor
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m guest_rail.area")
    parser.add_argument("--root", default=str(ROOT), help="project root holding build/layout and build/xschem")
    arguments = parser.parse_args(argv)
    try:
        areas = estimate(arguments.root)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for part, area in areas.items():
        print(f"area_{part}_um2 = {area:.6g}")
    print(f"estimate_um2 = {sum(areas.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
