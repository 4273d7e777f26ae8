"""Wiring capacitance per node of an extracted cell"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from guest_rail.measure import MeasureError, spice_number  # noqa: E402

SMALL_NODES = ["tw", "w", "wn", "bx", "bu", "pu", "na", "ya", "za", "xb", "pg", "pv", "hd", "hb", "sl", "slb", "tb", "pw", "pw2"]
BUDGET_FF = 25.0
TOTAL_BUDGET_FF = 1000.0


def read(path):
    # Join continuation lines before splitting cards
    cards = []
    with open(path) as netlist:
        for line in netlist:
            line = line.rstrip("\n")
            if line.startswith("+") and cards:
                cards[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                cards.append(line)

    wires = []
    plates = set()
    for card in cards:
        words = card.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) >= 4:
            wires.append((words[1], words[2], spice_number(words[3])))
        elif name.startswith("x") and any("cap_mim" in word for word in words):
            plates.add(frozenset(words[1:3]))
    return wires, plates


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/ea.spice")
    args = parser.parse_args()

    try:
        wires, plates = read(args.netlist)
    except (OSError, MeasureError) as error:
        sys.exit(f"wiring: {error}")
    if not wires:
        sys.exit(f"wiring: no capacitors in {args.netlist}")

    # Leave out every capacitor between the two plates of a MIM, which the tech file's
    # metal4-over-metal3 coupling inflates
    per_node = defaultdict(float)
    total = 0.0
    skipped = 0.0
    for a, b, farads in wires:
        if frozenset((a, b)) in plates:
            skipped += farads
            continue
        total += farads
        per_node[a] += farads
        per_node[b] += farads

    # A small node the extraction does not name cannot be reported
    missing = [node for node in SMALL_NODES if node not in per_node]
    if missing:
        sys.exit(f"wiring: {args.netlist} names no net {', '.join(missing)}")

    print(f"wiring: {args.netlist}, MIM plate pairs left out ({skipped * 1e15:.1f} fF)")
    print(f"{'node':<8} {'wiring fF':>10} {'budget fF':>10}")
    for node in SMALL_NODES:
        femto = per_node[node] * 1e15
        flag = "  over" if femto > BUDGET_FF else ""
        print(f"{node:<8} {femto:>10.1f} {BUDGET_FF:>10.0f}{flag}")
    flag = "  over" if total * 1e15 > TOTAL_BUDGET_FF else ""
    print(f"{'total':<8} {total * 1e15:>10.1f} {TOTAL_BUDGET_FF:>10.0f}{flag}")


if __name__ == "__main__":
    main()
