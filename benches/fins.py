#!/usr/bin/env python3
"""Fin count by cell of the brimdll top, from the netlists that make netlist writes."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll.fins import NetlistError, placements, read_netlists, total  # noqa: E402

CELLS = ("refbuf", "injmux", "csinv", "biasgen", "selpd", "cpump", "tspc23", "retime", "outbuf")
LEVELS = ("ring.spice", "divider.spice", "brimdll.spice")
TOP = "brimdll"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_fins.csv")
    args = parser.parse_args()

    paths = [args.netlists / f"{cell}.spice" for cell in CELLS]
    paths += [ROOT / "spice" / level for level in LEVELS]
    try:
        cells = read_netlists(paths)
        placed = placements(cells, TOP)
        whole = total(cells, TOP)
    except NetlistError as problem:
        print(f"fins: {problem}", file=sys.stderr)
        return 1

    unused = sorted(set(CELLS) - set(placed))
    if unused:
        print(f"fins: cells not placed in {TOP}: {', '.join(unused)}", file=sys.stderr)
        return 1

    # rows by cell in the order of the block table, then the levels above with their capacitors
    rows = []
    for name in (*CELLS, "ring", "divider", TOP):
        cell = cells[name]
        count = placed[name]
        rows.append({"cell": name, "placed": count, "fins_each": cell.fins,
                     "fins": cell.fins * count, "devices": cell.devices * count,
                     "capacitance_pf": f"{cell.capacitance * count * 1e12:.3f}",
                     "wire_capacitance_ff": f"{cell.wire_capacitance * count * 1e15:.2f}"})
    if sum(row["fins"] for row in rows) != whole.fins:
        print("fins: the rows do not add up to the top's count", file=sys.stderr)
        return 1
    rows.append({"cell": "total", "placed": "", "fins_each": "", "fins": whole.fins,
                 "devices": whole.devices, "capacitance_pf": f"{whole.capacitance * 1e12:.3f}",
                 "wire_capacitance_ff": f"{whole.wire_capacitance * 1e15:.2f}"})

    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"fins = {whole.fins}")
    print(f"devices = {whole.devices}")
    print(f"capacitance_pf = {whole.capacitance * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
