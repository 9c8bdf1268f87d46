#!/usr/bin/env python3
"""The compare bench with a longer lead-in, both top runs kept, outside the sign-off.

Takes the corner's header and cells from a compare run folder of the sign-off, so the decks are
the bench's own. The drift study (compare_drift.py) then reads its two top runs.
"""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a compare run folder of the sign-off (spec/compare/<corner>)")
    parser.add_argument("out", help="work folder for these runs")
    parser.add_argument("--lead", type=int, default=10, help="reference cycles before the step")
    parser.add_argument("--vstart", type=float, help="VCTRL at the start in V, in place of the line run's")
    args = parser.parse_args()

    run = pathlib.Path(args.run).resolve()
    header = (run / "header.spice").read_text()
    corner = header.splitlines()[0].lstrip("* ").strip()
    values = dict(re.findall(r"^\.param (\w+)=(\S+)$", header, re.MULTILINE))
    temp = re.search(r"^\.temp (\S+)$", header, re.MULTILINE).group(1)
    os.environ.update({
        "SIGNOFF_DIR": str(pathlib.Path(args.out).resolve()),
        "SIGNOFF_HEADER": str(run / "header.spice"),
        "SIGNOFF_NETLIST": str(run / "cells.spice"),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VDD": values["vdd"],
        "SIGNOFF_TEMP": temp,
        **{f"SIGNOFF_{name.upper()}": values[name] for name in ("rspread", "cspread", "wscale", "sigvt1")},
    })
    model.LEAD_CYCLES = args.lead
    if args.vstart is not None:
        model.topstart.start_vctrl = lambda row, target_ghz: args.vstart
    sys.argv = [sys.argv[0], "--compare"]
    return model.main()


if __name__ == "__main__":
    sys.exit(main())
