#!/usr/bin/env python3
"""Offset bench: static phase offset of detector, pump and mux over fixed mismatch seeds, and its spur."""

import dataclasses
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from brimdll import mismatch, offset, runner, waveform  # noqa: E402

SKEW_TEMPLATE = ROOT / "benches" / "offset.sp"
DRAWN = ("selpd", "cpump", "injmux")
FIXTURES = ("biasgen", "csinv", "refbuf", "outbuf")
N = 16
FREF = 250e6
FOUT = N * FREF
TOUT = 1 / FOUT
SEEDS = 32
SPUR_CYCLES = 8

# errors at the detector, REF minus FB, one window each
ERRORS_PS = (-4.0, 0.0, 4.0)
STEP = 4e-12

# The detector runs a window every 1.5 ns rather than every reference cycle, to keep the run
# short. At tt the zero moved by less than 0.1 ps against 4 ns windows (nominal and seed 1),
# but by 0.4 ps with 1 ns windows. Each window's charge is taken over the 800 ps from 100 ps
# before SEL opens, which holds the pulses and their settling, less the current of the
# operating point at time zero. Between pulses the deck's current is a few nA of solver noise,
# and at the operating point about 2 nA flows into the deck's 1 Gohm node shunts, which the
# circuit does not have. Either would move the zero by up to 0.4 ps over a whole reference
# cycle, against less than 0.01 ps from the pump's own idle current of about 25 pA, which
# we leave out.
WINDOW = 1.5e-9
ACTIVE = 0.8e-9
CHARGE_LEAD = 0.1e-9

# Skew run: eight free FB edges, then the held one with REF on it. REF falls half a reference
# period before the held edge, as in lock, so the REF branch starts from the state that its last
# pulse left. REF is placed on FB's own edge in the window plus the seed's static error, as the
# loop holds it. Two runs at the nominal devices find where REF lands, since FB's edge in the
# window moves by up to 0.7 ps when REF moves from 16 ps early onto it. A seed that lands more
# than 1 ps off fails; the skew moves by about 0.1 ps per ps of landing error.
SKEW_FB_FIRST = 0.3e-9
SKEW_FREE_EDGES = 8
SKEW_AFTER = 0.15e-9
SKEW_ALIGNMENT = 1e-12

# The placement (the probe and two skew runs at the nominal devices) is a search that prints no
# row, so its result is committed, one file a corner, by make offset-placement. It stands only
# when the nominal seed's windows and skew run repeat the committed ones within REPEAT.
# OFFSET_PLACE=1 searches as if none were committed.
PLACEMENT_DIR = ROOT / "benches" / "points"
REPEAT = 0.05e-12


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Point:
    band: int
    vtune: float
    sel_high: float
    ref_delay: float
    source_offset: float = 0.0
    skew_shift: float = 0.0


def fixture_text(bench):
    """Check that the netlist holds the cells that drive and bias the drawn ones."""
    given = mismatch.parse_subcircuits(Path(bench.netlist).read_text())
    missing = [cell for cell in FIXTURES if cell not in given]
    if missing:
        raise BenchError(f"{bench.netlist} lacks {', '.join(missing)}")
    return ""


def netlist(bench, fixtures, seed, folder):
    """Cells with the seed's threshold draws in the drawn cells and none in the fixtures."""
    text = Path(bench.netlist).read_text() + "\n" + fixtures
    sigvt1 = bench.params.get("sigvt1")
    if sigvt1 is None:
        raise BenchError("SIGNOFF_SIGVT1 is not set, so no mismatch can be drawn")
    drawn, draws = mismatch.with_draws(text, DRAWN, seed, sigvt1)
    fixed, _ = mismatch.with_draws(text, FIXTURES, None, sigvt1)
    path = folder / "cells.spice"
    path.write_text(f"* offset bench cells, seed {seed}\n{drawn}\n{fixed}")
    return path, draws


def seed_bench(bench, fixtures, seed, name):
    folder = bench.folder / name
    runner.prepare(folder, bench.pdk)
    path, draws = netlist(bench, fixtures, seed, folder)
    return dataclasses.replace(bench, folder=folder, netlist=str(path)), draws


def rises(waves, name, level):
    times, values = waves[name]
    return waveform.crossings(times, values, level, "rise")


def window_edges(waves, start, stop, level):
    """REF and FB rises within one window, one each."""
    found = {}
    for name in ("ref", "fb"):
        edges = rises(waves, name, level)
        edges = edges[(edges >= start) & (edges < stop)]
        if len(edges) != 1:
            raise BenchError(f"{len(edges)} {name.upper()} rises in the window from "
                             f"{start * 1e9:.3f} ns")
        found[name] = float(edges[0])
    return found["ref"], found["fb"]


def sweep(bench, point, source_offset):
    """Errors and net charges of the three windows of one detector run."""
    waves = fit.detector_run(bench, "sweep", point.band, point.vtune, fit.DEFAULT_TRIM,
                             source_offset, STEP, len(ERRORS_PS), WINDOW, point.sel_high)
    level = bench.vdd / 2
    times, current = waves["ivctrl"]
    if times[0] != 0:
        raise BenchError("the detector run's current does not start at time zero")
    errors = []
    charges = []
    for k in range(len(ERRORS_PS)):
        start = fit.DETECTOR_FIRST - fit.DETECTOR_LEAD - CHARGE_LEAD + k * WINDOW
        ref, fb = window_edges(waves, start, start + WINDOW, level)
        errors.append(ref - fb)
        charge = offset.window_charge(times, current, start, start + ACTIVE)
        charges.append(charge - current[0] * ACTIVE)
    return errors, charges


def static_error(bench, point):
    """Zero of the net charge against REF minus FB, from windows at -4, 0 and +4 ps.

    When the three charges share one sign, a second run in its own folder takes three more
    windows 4 ps apart beyond the sweep on the side of the zero (to +16 or -16 ps), and the
    zero is taken from all six. A seed whose zero lies beyond that fails.
    """
    errors, charges = sweep(bench, point, point.source_offset)
    if not offset.crosses_zero(charges):
        side = offset.zero_side(errors, charges)
        beyond = dataclasses.replace(bench, folder=bench.folder / "beyond")
        runner.prepare(beyond.folder, beyond.pdk)
        shift = len(ERRORS_PS) * STEP
        more_errors, more_charges = sweep(beyond, point, point.source_offset - side * shift)
        print(f"# {bench.folder.name}: no zero from {min(errors) * 1e12:+.2f} to"
              f" {max(errors) * 1e12:+.2f} ps, three more windows to"
              f" {(more_errors[0] if side > 0 else more_errors[-1]) * 1e12:+.2f} ps",
              file=sys.stderr)
        errors += more_errors
        charges += more_charges
    try:
        zero = offset.zero_error(errors, charges)
    except ValueError as problem:
        raise BenchError(f"detector and pump: {problem}") from None
    return zero, errors, charges


def mux_skew(bench, point, error, name="skew"):
    """REF-to-OUT delay in the held window minus FB-to-OUT delay of the free edge before it.

    REF is placed ``error`` after FB's edge in the window. Returns the skew, both delays and
    where REF landed against FB.
    """
    inject = SKEW_FB_FIRST + SKEW_FREE_EDGES * TOUT
    stop = inject + SKEW_AFTER
    deck = runner.fill(
        SKEW_TEMPLATE, bench.includes(),
        params={"band": point.band, "vtune": point.vtune, "fb_first": SKEW_FB_FIRST,
                "tout": TOUT, "inject": inject, "lead": fit.DETECTOR_LEAD,
                "sel_high": point.sel_high, "ref_low": 1 / (2 * FREF),
                "ref_at": inject - point.ref_delay + point.skew_shift + error},
        csparams={"stop": stop,
                  "tmax": fit.DETECTOR_TMAX_PS.get(bench.corner, fit.STEP_PS) * 1e-12},
        lines=[fit.instance(bench, "pd", "selpd", fit.DETECTOR_NETS),
               fit.instance(bench, "refbuf", "refbuf", fit.REFBUF_NETS)])
    runner.run(bench.folder, name, deck)
    waves = waveform.load_wrdata(bench.folder / "skew.txt", ["ref", "fb", "sel", "muxout"])
    try:
        ref_delay, fb_delay, alignment = offset.mux_delays(waves, bench.vdd / 2,
                                                           SKEW_FREE_EDGES, stop)
    except ValueError as problem:
        raise BenchError(f"{name}: {problem}") from None
    return ref_delay - fb_delay, ref_delay, fb_delay, alignment


def place(bench, fixtures):
    """Lock point and the REF source offset that puts the first window's error at +4 ps.

    The band and VCTRL of 4.0 GHz and the select window come from the committed parameters of
    the corner, which the model bench keeps within its drift limit of a fresh fit.
    """
    point = table_point(bench)
    nominal, _ = seed_bench(bench, fixtures, None, "nominal")
    probe = fit.detector_run(nominal, "probe", point.band, point.vtune, fit.DEFAULT_TRIM,
                             point.ref_delay, 0.0, 1, WINDOW, point.sel_high)
    level = bench.vdd / 2
    start = fit.DETECTOR_FIRST - fit.DETECTOR_LEAD - CHARGE_LEAD
    ref, fb = window_edges(probe, start, start + WINDOW, level)

    # REF minus FB falls by as much as the source offset grows, and by a step a window
    point.source_offset = point.ref_delay + (ref - fb) - ERRORS_PS[-1] * 1e-12

    for k in range(2):
        _, _, _, alignment = mux_skew(nominal, point, 0.0, f"skewplace{k}")
        point.skew_shift -= alignment
    return point, nominal


def table_point(bench):
    """Band, VCTRL, select window and REF's delay of 4.0 GHz from the corner's committed
    parameters, which the model bench keeps within its drift limit of a fresh fit."""
    committed = fit.read_svh(ROOT / "model" / "params" / f"{bench.corner}.svh")
    table = np.array(committed["LINE_FREQ_GHZ"], dtype=float).reshape(fit.BANDS, -1)
    band, vtune = fit.lock_point(table, FOUT / 1e9)
    sel_high = fit.DETECTOR_LEAD + committed["SEL_LAG_PERIODS"] * TOUT
    return Point(band, vtune, sel_high, committed["REF_DELAY_PS"] * 1e-12)


def placement_record(bench, point, nominal):
    """The placement and the nominal seed's windows and REF landing that vouch for it."""
    return {"generator": "benches/offset.py, copied in by make offset-placement",
            "corner": bench.corner, "params": bench.params, **dataclasses.asdict(point),
            "errors_ps": [nominal[f"error{k}_ps"] for k in range(len(ERRORS_PS))],
            "alignment_ps": nominal["alignment_ps"]}


def read_placement(path, bench):
    """Committed placement of the bench's corner; none when the file is missing or was made
    with other corner parameters (a doubled-wire run, for example)."""
    if not path.exists():
        return {}
    try:
        record = json.loads(path.read_text())
        if record["corner"] != bench.corner:
            raise BenchError(f"{path} holds the placement of {record['corner']}, "
                             f"not {bench.corner}")
        if record["params"] != bench.params:
            print(f"# {path.name} was made with {record['params']}; searching", file=sys.stderr)
            return {}
        numbers = [record[name] for name in (*Point.__dataclass_fields__, "alignment_ps")]
        numbers += list(record["errors_ps"])
    except (json.JSONDecodeError, KeyError, TypeError) as problem:
        raise BenchError(f"{path} is garbled: {problem!r}") from None
    if not all(isinstance(x, (int, float)) and np.isfinite(x) for x in numbers):
        raise BenchError(f"{path} holds a value that is not a number")
    return record


def repeat_gap(committed, nominal):
    """Largest difference in seconds between the committed and the measured window errors and
    REF landing of the nominal seed."""
    old = [*committed["errors_ps"], committed["alignment_ps"]]
    new = [nominal.get(f"error{k}_ps") for k in range(len(committed["errors_ps"]))]
    new.append(nominal["alignment_ps"])
    if None in new:
        return math.inf
    return float(np.max(np.abs(np.subtract(new, old)))) * 1e-12


def committed_run(bench, fixtures, committed):
    """The point at the committed placement and the nominal seed's figures, or the point from
    the table and None when nothing is committed or the nominal seed does not repeat."""
    point = table_point(bench)
    if not committed:
        return point, None
    if any(committed[name] != getattr(point, name)
           for name in ("band", "vtune", "sel_high", "ref_delay")):
        print("# the committed placement is for another lock point; searching", file=sys.stderr)
        return point, None
    placed = dataclasses.replace(point, source_offset=committed["source_offset"],
                                 skew_shift=committed["skew_shift"])
    try:
        nominal = seed_run(bench, fixtures, placed, None)
    except (BenchError, fit.FitError, runner.RunError, ValueError) as problem:
        print(f"# the nominal seed failed at the committed placement ({problem}); searching",
              file=sys.stderr)
        return point, None
    gap = repeat_gap(committed, nominal)
    if gap > REPEAT:
        print(f"# the nominal seed lies {gap * 1e12:.3f} ps from the committed placement's;"
              " searching", file=sys.stderr)
        return point, None
    return placed, nominal


def seed_run(bench, fixtures, point, seed):
    name = "nominal" if seed is None else f"seed{seed:02d}"
    started = time.monotonic()
    local, draws = seed_bench(bench, fixtures, seed, name)
    zero, errors, charges = static_error(local, point)
    skew, ref_delay, fb_delay, alignment = mux_skew(local, point, zero)
    if abs(alignment - zero) > SKEW_ALIGNMENT:
        raise BenchError(f"{name}: REF landed {alignment * 1e12:+.2f} ps from FB in the skew run, "
                         f"against {zero * 1e12:+.2f} ps")
    total = zero + skew
    figures = {
        "seed": name, "e0_ps": zero * 1e12, "skew_ps": skew * 1e12,
        "offset_ps": total * 1e12,
        # edge train of 8 reference cycles: the first period after each injected edge is longer
        # by the offset and the other 15 each shorter by a fifteenth of it
        "spur_dbc": offset.offset_spur_dbc(total, FREF, FOUT, SPUR_CYCLES),
        "ref_delay_ps": ref_delay * 1e12, "fb_delay_ps": fb_delay * 1e12,
        "alignment_ps": alignment * 1e12,
        "devices": len(draws),
        "seconds": time.monotonic() - started,
    }
    for k, (error, charge) in enumerate(zip(errors, charges)):
        figures[f"error{k}_ps"] = error * 1e12
        figures[f"charge{k}_fc"] = charge * 1e15
    print(f"# {name}: e0 {figures['e0_ps']:+.3f} ps, skew {figures['skew_ps']:+.3f} ps,"
          f" offset {figures['offset_ps']:+.3f} ps, spur {figures['spur_dbc']:.2f} dBc,"
          f" errors {', '.join(f'{e * 1e12:+.2f}' for e in errors)} ps,"
          f" {figures['seconds']:.0f} s", file=sys.stderr)
    return figures


def seed_offset(environ):
    text = environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {text!r}") from None


def write_table(path, rows):
    columns = []
    for row in rows:
        columns += [column for column in row if column not in columns]

    def text(value):
        if value is None:
            return ""
        return f"{value:.6g}" if isinstance(value, float) else str(value)

    with open(path, "w") as table:
        table.write(",".join(columns) + "\n")
        for row in rows:
            table.write(",".join(text(row.get(column)) for column in columns) + "\n")


def main():
    started = time.monotonic()
    runner.print_cpu_at_exit()
    bench = runner.bench_from_environment()
    seeds = [seed_offset(os.environ) + k for k in range(1, SEEDS + 1)]
    fixtures = fixture_text(bench)
    committed = {}
    if os.environ.get("OFFSET_PLACE", "0") != "1":
        committed = read_placement(PLACEMENT_DIR / f"offset_{bench.corner}.json", bench)

    # the nominal seed first, at the committed placement when it repeats
    results = {}
    failures = []
    point, nominal = committed_run(bench, fixtures, committed)
    if nominal is None:
        point, _ = place(bench, fixtures)
        try:
            results[None] = seed_run(bench, fixtures, point, None)
        except (BenchError, fit.FitError, runner.RunError, ValueError) as problem:
            failures.append(f"seed None: {problem}")
            print(f"# seed None failed: {problem}", file=sys.stderr)
    else:
        results[None] = nominal
    print(f"# 4.0 GHz: band {point.band}, VCTRL {point.vtune:.4f} V, SEL high"
          f" {point.sel_high * 1e12:.1f} ps, REF source offset"
          f" {point.source_offset * 1e12:.2f} ps, REF moved {point.skew_shift * 1e12:+.2f} ps"
          f" in the skew run, {'committed' if nominal is not None else 'searched'}",
          file=sys.stderr)
    if None in results:
        (bench.folder / "placement.json").write_text(json.dumps(
            placement_record(bench, point, results[None]), indent=1, default=float) + "\n")

    with ThreadPoolExecutor(runner.processes()) as pool:
        jobs = {seed: pool.submit(seed_run, bench, fixtures, point, seed) for seed in seeds}
        for seed, job in jobs.items():
            try:
                results[seed] = job.result()
            except (BenchError, fit.FitError, runner.RunError, ValueError) as problem:
                failures.append(f"seed {seed}: {problem}")
                print(f"# seed {seed} failed: {problem}", file=sys.stderr)

    rows = [results[seed] for seed in [None] + seeds if seed in results]
    if rows:
        write_table(bench.folder / "offset.csv", rows)
    minutes = (time.monotonic() - started) / 60
    print(f"# {minutes:.2f} minutes", file=sys.stderr)
    if failures:
        raise BenchError(f"{len(failures)} of {len(seeds) + 1} runs gave no figure: "
                         + "; ".join(failures))

    offsets = [results[seed]["offset_ps"] for seed in seeds]
    mean, sigma, worst = offset.statistics(offsets)
    worst_seed = seeds[int(np.argmax(np.abs(offsets)))]
    nominal = results[None]

    print(f"spur_dbc = {max(results[seed]['spur_dbc'] for seed in seeds):.3f}")
    print(f"offset_mean_ps = {mean:.3f}")
    print(f"offset_sigma_ps = {sigma:.3f}")
    print(f"offset_worst_ps = {worst:.3f}")
    print(f"skew_mean_ps = {np.mean([results[s]['skew_ps'] for s in seeds]):.3f}")
    print(f"skew_sigma_ps = {np.std([results[s]['skew_ps'] for s in seeds], ddof=1):.3f}")
    print(f"e0_mean_ps = {np.mean([results[s]['e0_ps'] for s in seeds]):.3f}")
    print(f"e0_sigma_ps = {np.std([results[s]['e0_ps'] for s in seeds], ddof=1):.3f}")
    print(f"nominal_offset_ps = {nominal['offset_ps']:.3f}")
    print(f"nominal_e0_ps = {nominal['e0_ps']:.3f}")
    print(f"nominal_skew_ps = {nominal['skew_ps']:.3f}")
    print(f"mux_skew_ps = {abs(nominal['skew_ps']):.3f}")
    print(f"worst_seed = {worst_seed}")
    print(f"seeds = {len(seeds)}")
    print(f"band = {point.band}")
    print(f"vctrl_v = {point.vtune:.4f}")
    print(f"run_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, runner.RunError, mismatch.NetlistError, ValueError) as problem:
        print(f"offset bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
