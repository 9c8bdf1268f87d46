#!/usr/bin/env python3
"""Band DAC development runs outside signoff: DC levels, VCTRL gain and pole, start-up, mismatch."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from brimdll import mismatch, runner  # noqa: E402

DEV = ROOT / "benches" / "dev"
CELLS = ("injmux", "csinv", "biasgen")
SEEDS = 30

# band and VCTRL of the match deck's four points, in its order
MATCH_POINTS = ((0, 0.2), (4, 0.35), (10, 0.35), (15, 0.5))
AC_POINTS = ((0, 0.2), (5, 0.35), (15, 0.5))


def environment(corner, folder):
    """Header and cell netlist of one corner from the locked corner table."""
    limits = tomllib.loads((ROOT / "signoff" / "brimdll.limits.toml").read_text())
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if corner not in corners:
        raise SystemExit(f"corner {corner} is not in signoff/brimdll.limits.toml")
    entry = corners[corner]
    pdk = Path("/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    models = pdk / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    header = [f"* {corner}", f".include {models}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    header += [f".param {name}={value}" for name, value in entry["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        schematic = ROOT / "xschem" / f"{cell}.sch"
        if not path.exists() or path.stat().st_mtime < schematic.stat().st_mtime:
            raise SystemExit(f"{path} is missing or older than its schematic: run make netlist")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    runner.prepare(folder, pdk)
    return folder / "header.spice", folder / "cells.spice", entry


def points(log):
    """Point lines of the dc and match decks: band, VCTRL, VBN, VBP, In, Ip, supply current."""
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if not rows:
        raise runner.RunError("the deck printed no point")
    return np.array([[float(word) for word in row] for row in rows])


def dc(folder, header, cells, entry):
    runner.run(folder, "dc", runner.fill(DEV / "biasgen_dc.sp", [header, cells]))
    table = points((folder / "dc.log").read_text())
    print("band  VCTRL  VBN    VBP    In (uA)  Ip (uA)  biasgen (uW)")
    for band, vctrl, vbn, vbp, i_n, i_p, supply in table:
        print(f"{band:4.0f}  {vctrl:.2f}   {vbn:.3f}  {vbp:.3f}  {i_n * 1e6:7.1f}  {i_p * 1e6:7.1f}"
              f"  {supply * entry['vdd'] * 1e6:6.1f}")

    # band steps must rise at every carry, and the fine range is read in band steps
    low = table[np.isclose(table[:, 1], 0.2)][:, 4]
    high = table[np.isclose(table[:, 1], 0.5)][:, 4]
    steps = np.diff(low)
    print(f"smallest band step {steps.min() * 1e6:.1f} uA, largest {steps.max() * 1e6:.1f} uA")
    print(f"fine range in band steps: {((high - low)[:-1] / steps).min():.2f} to"
          f" {((high - low)[:-1] / steps).max():.2f}")


def ac(folder, header, cells):
    for band, vctrl in AC_POINTS:
        deck = runner.fill(DEV / "biasgen_ac.sp", [header, cells], {"band": band, "vctrl": vctrl})
        values = runner.run(folder, f"ac_b{band:02d}", deck, ("gain_vbn", "gain_vbp", "pole_vbn", "pole_vbp"))
        print(f"band {band:2d}, VCTRL {vctrl:.2f} V: gain to VBN {values['gain_vbn']:.4f},"
              f" to VBP {values['gain_vbp']:.4f}; -3 dB at {values['pole_vbn'] / 1e6:.1f} MHz (VBN),"
              f" {values['pole_vbp'] / 1e6:.1f} MHz (VBP)")


def start(folder, header, cells):
    for first, second in ((7, 8), (8, 7), (0, 15)):
        deck = runner.fill(DEV / "biasgen_start.sp", [header, cells],
                           {"vctrl": 0.35, "first": first, "second": second},
                           {"ramp": 20e-9, "step": 1e-6, "stop": 1.5e-6})
        values = runner.run(folder, f"start_b{first:02d}_b{second:02d}", deck,
                            ("start_ns", "settle_ns", "before_ua", "after_ua"))
        print(f"band {first} to {second}: In within 1 % {values['start_ns']:.0f} ns after the supply"
              f" starts ({values['before_ua']:.1f} uA); after the step within 1 % of it in"
              f" {values['settle_ns']:.1f} ns ({values['after_ua']:.1f} uA)")


def match(folder, header, cells, entry, seeds):
    """Starve currents over threshold seeds drawn on the band DAC alone."""
    text = Path(cells).read_text()
    sigvt1 = entry["params"]["sigvt1"]
    results = []
    for seed in [None] + list(range(1, seeds + 1)):
        body, _ = mismatch.with_draws(text, ["biasgen"], seed, sigvt1)
        name = "nominal" if seed is None else f"seed{seed:02d}"
        others = "\n".join(Path(ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                           for cell in CELLS if cell != "biasgen")
        netlist = folder / f"cells_{name}.spice"
        netlist.write_text(others + "\n" + body)
        runner.run(folder, name, runner.fill(DEV / "biasgen_match.sp", [header, netlist]))
        results.append(points((folder / f"{name}.log").read_text()))
    nominal = results[0]
    shifts = np.array([table[:, 4:6] / nominal[:, 4:6] - 1 for table in results[1:]])
    print(f"{seeds} seeds, biasgen devices only, sigma {sigvt1 * 1e3:.0f} mV / sqrt(nfin)")
    for k, (band, vctrl) in enumerate(MATCH_POINTS):
        n = shifts[:, k, 0]
        p = shifts[:, k, 1]
        both = (n + p) / 2
        print(f"band {band:2d}, VCTRL {vctrl:.2f} V: nfet starve {100 * n.std():.2f} % rms"
              f" ({100 * n.min():+.1f} to {100 * n.max():+.1f} %), pfet {100 * p.std():.2f} % rms,"
              f" mean of the two {100 * both.std():.2f} % rms")
    return shifts


def sensitivity(folder, header, cells, entry):
    """Starve currents with one device of the band DAC shifted by one sigma, for each device."""
    text = Path(cells).read_text()
    library = mismatch.parse_subcircuits(text)
    others = "\n".join(Path(ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                       for cell in CELLS if cell != "biasgen")
    sigvt1 = entry["params"]["sigvt1"]
    lines = library["biasgen"].lines
    devices = [line.split()[0] for line in lines if line[0].lower() == "n"]

    def shifted(device, shift):
        body = [library["biasgen"].header]
        for line in lines:
            if line.split()[0] == device:
                line = f"{line} {mismatch.SHIFT}={shift:.6e}"
            body.append(line)
        return others + "\n" + "\n".join(body) + "\n.ends\n"

    def currents(name, netlist):
        path = folder / f"cells_{name}.spice"
        path.write_text(netlist)
        runner.run(folder, name, runner.fill(DEV / "biasgen_match.sp", [header, path]))
        return points((folder / f"{name}.log").read_text())[:, 4:6]

    nominal = currents("nominal", shifted(None, 0.0))
    rows = []
    for device in devices:
        line = next(line for line in lines if line.split()[0] == device)
        sigma = mismatch.threshold_sigma(sigvt1, mismatch.fin_count(line))
        rows.append((device, mismatch.fin_count(line), currents(device, shifted(device, sigma)) / nominal - 1))
    print(f"one sigma ({sigvt1 * 1e3:.0f} mV / sqrt(nfin)) on one device at a time; change of the nfet"
          f" and pfet starve currents at band {MATCH_POINTS[2][0]}, VCTRL {MATCH_POINTS[2][1]:.2f} V")
    rows.sort(key=lambda row: -abs(row[2][2].mean()))
    for device, nfin, change in rows:
        if abs(change[2]).max() >= 0.002:
            print(f"{device:6s} {nfin:3d} fins  nfet {100 * change[2, 0]:+6.2f} %  pfet {100 * change[2, 1]:+6.2f} %")
    total = np.sqrt(np.sum([row[2] ** 2 for row in rows], axis=0))
    mean = np.sqrt(np.sum([row[2].mean(axis=1) ** 2 for row in rows], axis=0))
    for k, (band, vctrl) in enumerate(MATCH_POINTS):
        print(f"band {band:2d}, VCTRL {vctrl:.2f} V: root sum of squares nfet {100 * total[k, 0]:.2f} %,"
              f" pfet {100 * total[k, 1]:.2f} %, mean of the two {100 * mean[k]:.2f} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", choices=("dc", "ac", "start", "match", "sensitivity"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--out", default=None, help="run folder (build/bias/dev-DECK-CORNER)")
    args = parser.parse_args()

    folder = Path(args.out) if args.out else ROOT / "build" / "bias" / f"dev-{args.deck}-{args.corner}"
    header, cells, entry = environment(args.corner, folder)
    try:
        if args.deck == "dc":
            dc(folder, header, cells, entry)
        elif args.deck == "ac":
            ac(folder, header, cells)
        elif args.deck == "start":
            start(folder, header, cells)
        elif args.deck == "match":
            match(folder, header, cells, entry, args.seeds)
        else:
            sensitivity(folder, header, cells, entry)
    except runner.RunError as error:
        print(f"biasgen {args.deck}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
