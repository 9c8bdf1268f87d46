#!/usr/bin/env python3
"""Lock window W of the detector on each side, by bisection on ERR in 1 ps steps."""

import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from brimdll import runner  # noqa: E402

DECK = ROOT / "benches" / "dev" / "selpd_sweep.sp"
# beyond the DN bound a late REF gives no UP pulse, so the width measures may fail
MAY_FAIL = (r"measure\s+(upw|dnw|tup|tdn)", r"RHS \"\(tup-tref\)", r"&(upw|dnw|skew|tup|tdn): no such variable")

# inside and outside the window on either side, in ps
INSIDE = 5
OUTSIDE = 40


def flagged(folder, header, netlist, vdd, band, error_ps):
    """ERR after the measured window for a REF error_ps later than FB."""
    name = f"e{error_ps:+04d}".replace("+", "p").replace("-", "m")
    runner.prepare(folder / name, "/opt/pdk")
    params = {"e": error_ps * 1e-12, "selclose": max(62.5e-12, (error_ps + 30) * 1e-12),
              "fbhigh": 110e-12, "vctrl": 0.35, "vtune": 0.32, "band": band}
    text = runner.fill(DECK, [header, netlist], params)
    values = runner.run(folder / name, name, text, ["errv"], MAY_FAIL)
    return values["errv"] > vdd / 2


def edge(check, sign):
    """Largest |e| on one side with ERR low, and the next with ERR high."""
    low, high = INSIDE, OUTSIDE
    if check(sign * low) or not check(sign * high):
        raise SystemExit(f"ERR does not change between {sign * low} and {sign * high} ps")
    while high - low > 1:
        middle = (low + high) // 2
        if check(sign * middle):
            high = middle
        else:
            low = middle
    return low, high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lock_run", help="a lock bench run folder, for its header and cells")
    parser.add_argument("out")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()
    source = pathlib.Path(args.lock_run).resolve()
    folder = pathlib.Path(args.out).resolve()

    def check(error_ps):
        return flagged(folder, str(source / "header.spice"), str(source / "cells.spice"),
                       args.vdd, args.band, error_ps)

    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        early, late = pool.map(lambda sign: edge(check, sign), (-1, 1))
    print(f"corner = {source.name}")
    print(f"W, REF early: {early[0]} to {early[1]} ps")
    print(f"W, REF late: {late[0]} to {late[1]} ps")


if __name__ == "__main__":
    main()
