#!/usr/bin/env python3
"""Largest time step of the closed loop: FB edges over ten locked cycles against a 1 ps run."""

import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
from brimdll import runner, waveform  # noqa: E402

# REF this far after the window opens is near the locked point (SEL's rise to FB's edge)
LOCKED_AFTER = 62e-12


def setting(option):
    """A run's extra .options setting, if any."""
    return {"options": [f".options {option}"]} if option else {}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lock_run", help="a lock bench run folder (spec/lock/<corner>)")
    parser.add_argument("out", help="work folder for these runs")
    parser.add_argument("--runs", default="1:1000,2:1000,2.5:1000,3:1000",
                        help="largest step in ps, control drive in ohm and an optional .options "
                        "setting of each run (1:1000 or 2:1000:trtol=1), the first is the reference")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="read runs already in the work folder")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()

    source = pathlib.Path(args.lock_run).resolve()
    corner = source.name
    figures = dict(line.split(" = ") for line in (source / "command.log").read_text().splitlines()
                   if " = " in line)
    band = int(figures["band"])
    vctrl = float(figures["vctrl_lock_v"])
    bench = runner.Bench(folder=pathlib.Path(args.out).resolve(), header=str(source / "header.spice"),
                         netlist=str(source / "cells.spice"), corner=corner, vdd=args.vdd, temp=25.0,
                         pdk="/opt/pdk")
    runner.prepare(bench.folder, bench.pdk)
    runs = []
    for item in args.runs.split(","):
        step, ohms, *option = item.split(":")
        runs.append((float(step) * 1e-12, float(ohms), option[0] if option else ""))

    # one start point at the reference step, shared by every run
    t_open, _, delay = lock.start_point(bench, band, vctrl)
    refin_edge = t_open + LOCKED_AFTER - delay
    tstop = t_open + args.cycles * lock.TREF

    def one(run):
        step, ohms, option = run
        name = f"step_{step * 1e12:.2f}ps_{ohms:.0f}ohm".replace(".", "p")
        if option:
            name += "_" + option.replace("=", "").replace(".", "p")
        if args.reuse and (bench.folder / name / "lock.txt").exists():
            waves = waveform.load_wrdata(bench.folder / name / "lock.txt", lock.VECTORS)
            return lock.rises(bench, waves, "fb"), float("nan")
        try:
            waves, _, seconds = lock.simulate(
                bench, name, band, vctrl, tstop, refamp=1.0,
                refdelay=(refin_edge - 12.5e-12) % lock.TREF, injen_at=lock.ENABLE_AT,
                tmax=step, rcontrol=ohms, **setting(option))
        except lock.BenchError as problem:
            return None, str(problem)
        return lock.rises(bench, waves, "fb"), seconds

    with concurrent.futures.ThreadPoolExecutor(args.parallel) as pool:
        results = list(pool.map(one, runs))

    reference, _ = results[0]
    if reference is None:
        raise SystemExit(f"the reference run failed: {results[0][1]}")
    reference = reference[reference > lock.ENABLE_AT]
    print(f"corner = {corner}, band = {band}, vctrl = {vctrl:.4f}, cycles = {args.cycles}")
    for (step, ohms, option), (edges, seconds) in zip(runs, results):
        if edges is None:
            print(f"step {step * 1e12:.2f} ps, controls {ohms:.0f} ohm {option}: failed, {seconds}")
            continue
        edges = edges[edges > lock.ENABLE_AT]
        count = min(len(edges), len(reference))
        moved = np.abs(edges[:count] - reference[:count])
        print(f"step {step * 1e12:.2f} ps, controls {ohms:.0f} ohm {option}: {len(edges)} FB edges ({len(reference)} at reference), "
              f"largest move {moved.max() * 1e12:.3f} ps, "
              f"cycle seconds {seconds * lock.TREF / tstop:.2f}")
    return 0


if __name__ == "__main__":
    began = time.monotonic()
    status = main()
    print(f"run_minutes = {(time.monotonic() - began) / 60:.1f}")
    sys.exit(status)
