#!/usr/bin/env python3
"""Supply power of each leaf cell of the transistor top in lock at 4.0 GHz (outside sign-off)."""

import argparse
import csv
import io
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import topstart  # noqa: E402
from brimdll import lockmeas, runner, supplysplit, waveform  # noqa: E402
from brimdll.fins import NetlistError  # noqa: E402

DECK = ROOT / "benches" / "power_blocks.sp"
CELLS = ("refbuf", "injmux", "csinv", "biasgen", "selpd", "cpump", "tspc23", "retime", "outbuf")
LEVELS = ("ring.spice", "divider.spice", "brimdll.spice")
TOP = "brimdll"
FOUT_GHZ = 4.0
FREF = 250e6

# Two reference cycles of lead-in after REF starts on the ring's own edge, then four measured;
# with the start that makes about 7.5 cycles of the top, near 18 s of CPU each at tt.
LEAD_CYCLES = 2
MEASURE_CYCLES = 4

# the blocks' currents must add up to the supply's within this share; only the node shunts
# (10 Gohm) and the logic's input gates on their own supply lie outside the blocks
TOLERANCE = 0.005
VECTORS = ("refin", "ref", "fb", "sel", "clkout")
TAGS = {"window": 1, "measured": 2}


class BenchError(Exception):
    pass


def corner_of(header):
    """Corner name, supply and temperature from a sign-off run's header.spice."""
    text = Path(header).read_text()
    corner = re.match(r"\*\s*(\w+)", text)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not (corner and vdd and temp):
        raise BenchError(f"{header}: no corner name, .param vdd or .temp")
    return corner.group(1), float(vdd.group(1)), float(temp.group(1))


def make_bench(header, netlists, folder, pdk):
    corner, vdd, temp = corner_of(header)
    runner.prepare(folder, pdk)
    cells = []
    for cell in CELLS:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing (make netlist writes it)")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))

    levels = {}
    for level in LEVELS:
        levels.update(supplysplit.read_levels((ROOT / "spice" / level).read_text(), level))
    (folder / "split.spice").write_text(supplysplit.split_text(levels, TOP))
    paths = supplysplit.supply_paths(levels, TOP)

    bench = runner.Bench(folder=folder, header=str(Path(header).resolve()),
                         netlist=str(folder / "cells.spice"), corner=corner, vdd=vdd, temp=temp,
                         pdk=pdk)
    return bench, paths


def source(path):
    return "vsup_" + path.replace(".", "_").lower()


def top_run(bench, paths, name, band, vstart, enable, first, stop, settled):
    supplies = [f"{source(path)} vdd {supplysplit.net(path)} 0" for path, _ in paths]
    top = ("xtop " + " ".join(supplysplit.net(path) for path, _ in paths)
           + " 0 refin clkout refclk divclk err nsel0 nsel1 b0 b1 b2 b3 trim0 trim1 injen cpen"
           + f" preset {TOP}{supplysplit.SUFFIX}")
    saves = ["save " + " ".join(f"i({source(path)})" for path, _ in paths)]
    measures = [f"meas tran i_{source(path)} avg i({source(path)}) from=$&settled to=$&stop"
                for path, _ in paths]
    measures += [f'echo "{source(path)} = $&i_{source(path)}"' for path, _ in paths]
    measures.append('echo "isup = $&isup"')
    text = DECK.read_text()
    for marker, lines in (("SUPPLIES", supplies), ("TOP", [top]), ("SAVES", saves),
                          ("MEASURES", measures)):
        if f"* {marker}\n" not in text:
            raise BenchError(f"{DECK}: no line '* {marker}'")
        text = text.replace(f"* {marker}\n", "\n".join(lines) + "\n")

    deck = runner.fill(
        io.StringIO(text),
        bench.includes() + [str(bench.folder / "split.spice")],
        params={"band": band, "trim": fit.DEFAULT_TRIM, "enable": enable, "vstart": vstart,
                "tref": 1 / FREF, "first": first},
        csparams={"stop": stop, "settled": settled, "tmax": topstart.TOP_STEP[bench.corner],
                  "tag": TAGS[name]})
    results = ["isup"] + [source(path) for path, _ in paths]
    values = runner.run(bench.folder, f"top_{name}", deck, results)
    waves = waveform.load_wrdata(bench.folder / f"power_{TAGS[name]}.txt", VECTORS)
    level = bench.vdd / 2
    edges = {signal: {kind: waveform.crossings(*waves[signal], level, kind)
                      for kind in ("rise", "fall")}
             for signal in VECTORS}
    return edges, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, required=True,
                        help="header.spice of a sign-off run at the corner (the tuning bench's)")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--csv", type=Path, required=True, help="table by cell")
    parser.add_argument("--pdk", default=None)
    args = parser.parse_args()
    started = time.monotonic()

    pdk = args.pdk or os.environ.get("PDK_ROOT", "/opt/pdk")
    bench, paths = make_bench(args.header, args.netlists, args.out.resolve(), pdk)
    committed = fit.read_svh(ROOT / "model" / "params" / f"{bench.corner}.svh")
    band, row = topstart.lock_row(bench, committed, FOUT_GHZ)
    vstart = topstart.start_vctrl(row, FOUT_GHZ)
    tref = 1 / FREF

    def window_run(enable):
        first = enable + topstart.LATE_REF
        edges, _ = top_run(bench, paths, "window", band, vstart, enable, first, first + 0.5e-9,
                           enable)
        return {signal: edges[signal] for signal in ("refin", "ref", "fb", "sel")}

    enable, own, delay = topstart.first_window(window_run, topstart.ENABLE_AT, 1e-9 / FOUT_GHZ)

    # REF on the ring's own edge in the first window, measured after the lead-in
    first = own - delay - 12.5e-12
    settled = first + LEAD_CYCLES * tref
    stop = settled + MEASURE_CYCLES * tref
    edges, values = top_run(bench, paths, "measured", band, vstart, enable, first, stop, settled)

    # the detector's error in each window from the first on shows that the loop holds lock
    windows = edges["sel"]["rise"][(edges["sel"]["rise"] > enable)
                                   & (edges["sel"]["rise"] < stop - 1e-9)]
    _, errors = lockmeas.window_errors(windows, edges["ref"]["rise"], edges["fb"]["rise"], tref)

    total = -values["isup"]
    blocks = {path: values[source(path)] for path, _ in paths}
    summed, share = supplysplit.block_sum(blocks, total, TOLERANCE)

    by_cell = {}
    for path, cell in paths:
        count, amps = by_cell.get(cell, (0, 0.0))
        by_cell[cell] = (count + 1, amps + blocks[path])
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["cell", "instances", "power_uw", "share_pct"])
        for cell in CELLS:
            count, amps = by_cell[cell]
            writer.writerow([cell, count, f"{amps * bench.vdd * 1e6:.1f}",
                             f"{100 * amps / total:.1f}"])
        writer.writerow(["sum of the cells", len(paths), f"{summed * bench.vdd * 1e6:.1f}",
                         f"{100 * summed / total:.1f}"])
        writer.writerow(["supply", "", f"{total * bench.vdd * 1e6:.1f}", "100.0"])
    with open(bench.folder / "instances.csv", "w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["instance", "cell", "power_uw"])
        for path, cell in paths:
            writer.writerow([path, cell, f"{blocks[path] * bench.vdd * 1e6:.2f}"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"window_errors_ps = {' '.join(f'{e * 1e12:.2f}' for e in errors)}")
    print(f"largest_error_ps = {max(abs(errors)) * 1e12:.2f}")
    print(f"measured_from_ns = {settled * 1e9:.2f}")
    print(f"measured_to_ns = {stop * 1e9:.2f}")
    print(f"power_mw = {total * bench.vdd * 1e3:.4f}")
    print(f"blocks_mw = {summed * bench.vdd * 1e3:.4f}")
    print(f"blocks_against_supply_pct = {100 * share:+.3f}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, fit.FitError, topstart.StartError, runner.RunError,
            ValueError) as problem:
        print(f"power_blocks: {problem}", file=sys.stderr)
        sys.exit(1)
