#!/usr/bin/env python3
"""Simulator levers on the lock deck: CPU a reference cycle and FB and CLKOUT edges against a 1 ps run."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
from brimdll import runner, waveform  # noqa: E402

# REF this far after the window opens is near the locked point, as in the step study
LOCKED_AFTER = 62e-12
CELLS = ("refbuf", "injmux", "csinv", "biasgen", "selpd", "cpump", "tspc23", "retime", "outbuf")
STATISTICS = ("Transient timepoints", "Accepted timepoints", "Rejected timepoints",
              "Transient iterations", "Transient analysis time", "Transient load time")


def local_bench(corner, folder):
    """Header and cells of one corner made from the corner table and the netlisted cells."""
    limits = tomllib.loads((ROOT / "signoff" / "brimdll.limits.toml").read_text())
    entry = {item["name"]: item for item in limits["corner"]}[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    header = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    header += [f".param {name}={value}" for name, value in entry["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [(ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(cells))
    bench = runner.Bench(folder=folder, header=str(folder / "header.spice"),
                         netlist=str(folder / "cells.spice"), corner=corner, vdd=float(entry["vdd"]),
                         temp=float(entry["temp"]), pdk=pdk)
    runner.prepare(folder, pdk)
    return bench


def with_options(text, settings):
    """The deck with its own .options line changed by name, and flags added to it."""
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(".options method="))
    values = dict(item.partition("=")[::2] for item in lines[index].split()[1:])
    for item in settings:
        name, _, value = item.partition("=")
        values[name] = value
    lines[index] = ".options " + " ".join(f"{name}={value}" if value else name
                                           for name, value in values.items())
    return "\n".join(lines) + "\n"


def one(bench, name, band, vctrl, refdelay, tstop, step, settings):
    """One closed-loop run under /usr/bin/time, with ngspice's own statistics at its end."""
    folder = bench.folder / name
    runner.prepare(folder, bench.pdk)
    params = {"band": band, "trim": lock.TRIM, "vctrl0": vctrl, "refamp": bench.vdd,
              "refdelay": refdelay, "injen_at": lock.ENABLE_AT, "tref": lock.TREF, "nsel": 0,
              "rcontrol": lock.CONTROL_OHMS}
    csparams = {"tstop": tstop, "tmax": step, "hold_from": tstop - lock.TREF / 4}
    text = runner.fill(lock.DECK, bench.includes(*lock.LEVELS), params, csparams)
    text = with_options(text, settings).replace("echo RUN_DONE", "rusage all\necho RUN_DONE")
    (folder / f"{name}.sp").write_text(text)
    process = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", "cpu.txt", "ngspice", "-b",
                              "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    user, system = (float(value) for value in (folder / "cpu.txt").read_text().split()[-2:])
    result = {"cpu": user + system}
    for label in STATISTICS:
        found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)", output, re.MULTILINE)
        if found:
            result[label] = float(found[-1])
    try:
        if process.returncode != 0:
            raise runner.RunError(f"{name}: ngspice exited {process.returncode}")
        runner.check(output, name)
    except runner.RunError as problem:
        stopped = re.findall(r"^.*(?:Timestep too small|trouble with).*$", output, re.MULTILINE)
        result["failed"] = (stopped[0].strip() if stopped else str(problem))
        return result
    waves = waveform.load_wrdata(folder / "lock.txt", lock.VECTORS)
    result["fb"] = lock.rises(bench, waves, "fb")
    result["clkout"] = lock.rises(bench, waves, "clkout")
    return result


def moved(edges, reference):
    """Largest move over matched edges after injection is enabled, and the count."""
    edges = edges[edges > lock.ENABLE_AT]
    reference = reference[reference > lock.ENABLE_AT]
    count = min(len(edges), len(reference))
    difference = np.abs(edges[:count] - reference[:count])
    last = difference[reference[:count] > reference[count - 1] - lock.TREF]
    return difference.max(), last.max(), len(edges), len(reference)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=("tt", "ss", "ff"))
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float)
    parser.add_argument("out", help="work folder for these runs")
    parser.add_argument("runs", nargs="+",
                        help="NAME:STEP_PS[:OPTION[;OPTION]], the first is the reference "
                             "(for example ref:1 or gear:1.5:method=gear;maxord=2)")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--parallel", type=int, default=3)
    args = parser.parse_args()

    bench = local_bench(args.corner, pathlib.Path(args.out).resolve())
    start = bench.folder / "start.txt"
    if start.exists():
        t_open, delay = (float(value) for value in start.read_text().split())
    else:
        t_open, _, delay, _ = lock.start_point(bench, args.band, args.vctrl)
        start.write_text(f"{float(t_open)!r} {float(delay)!r}\n")
    refdelay = (t_open + LOCKED_AFTER - delay - 12.5e-12) % lock.TREF
    tstop = t_open + args.cycles * lock.TREF
    cycles = tstop / lock.TREF

    runs = []
    for item in args.runs:
        name, step, *rest = item.split(":")
        runs.append((name, float(step) * 1e-12, rest[0].split(";") if rest else []))
    with concurrent.futures.ThreadPoolExecutor(args.parallel) as pool:
        results = list(pool.map(lambda run: one(bench, f"{args.corner}-{run[0]}", args.band, args.vctrl,
                                                refdelay, tstop, run[1], run[2]), runs))

    reference = results[0]
    print(f"corner = {args.corner}, band = {args.band}, vctrl = {args.vctrl:.4f}, "
          f"simulated cycles = {cycles:.2f}")
    print("run, step ps, options, cpu s/cycle, points/cycle, iterations/point, rejected, load %, "
          "fb max ps, fb last ps, clkout max ps, clkout last ps, fb edges, clkout edges")
    for (name, step, settings), result in zip(runs, results):
        points = result.get("Accepted timepoints", float("nan"))
        iterations = result.get("Transient iterations", float("nan"))
        tried = result.get("Transient timepoints", float("nan"))
        share = (100 * result.get("Transient load time", float("nan"))
                 / result.get("Transient analysis time", float("nan")))
        row = [f"{args.corner}-{name}", f"{step * 1e12:g}", ";".join(settings) or "-",
               f"{result['cpu'] / cycles:.2f}", f"{points / cycles:.0f}", f"{iterations / tried:.2f}",
               f"{result.get('Rejected timepoints', float('nan')):.0f}", f"{share:.0f}"]
        if "failed" in result or "failed" in reference:
            row.append("failed: " + result.get("failed", "reference failed"))
        else:
            fb = moved(result["fb"], reference["fb"])
            out = moved(result["clkout"], reference["clkout"])
            row += [f"{fb[0] * 1e12:.3f}", f"{fb[1] * 1e12:.3f}", f"{out[0] * 1e12:.3f}",
                    f"{out[1] * 1e12:.3f}", f"{fb[2]}/{fb[3]}", f"{out[2]}/{out[3]}"]
        print(", ".join(row), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
