#!/usr/bin/env python3
"""Ripple bench: CLKOUT period jitter of the transistor top in lock from 10 MHz supply ripple."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import topstart  # noqa: E402
from brimdll import ripple, runner, waveform  # noqa: E402

FOUT_GHZ = 4.0
FREF = 250e6
N = 16
# The locked cycles before the ripple stand for a run without it, so the loop gets ten
# reference cycles to pull in first. The ripple starts at a zero crossing on a REFIN edge and
# runs 80 ns, past both crests (25 and 75 ns).
LEAD_CYCLES = 10
RIPPLE_CYCLES = 20
RIPPLE_HZ = 10e6
# sine amplitude at the source, 40 mV peak to peak
RIPPLE_V = 20e-3
TAIL = 0.5e-9
# the stretch row's limit; the still periods may still move by a tenth of the margin to it
LIMIT_PS = 5.0
SHARE_OF_MARGIN = 0.1

VECTORS = ("refin", "ref", "fb", "sel", "clkout", "vdd")
TAGS = {"window": 1, "rippled": 2}


class BenchError(Exception):
    pass


def top_run(bench, name, band, vstart, enable, first, stop, settled, quiet, ripple_at=0.0):
    deck = runner.fill(
        ROOT / "benches" / "ripple.sp",
        bench.includes("ring.spice", "divider.spice", "brimdll.spice"),
        params={"band": band, "trim": fit.DEFAULT_TRIM, "enable": enable, "vstart": vstart,
                "tref": 1 / FREF, "first": first,
                "ripple": RIPPLE_V if name == "rippled" else 0.0,
                "fripple": RIPPLE_HZ, "ripple_at": ripple_at},
        csparams={"stop": stop, "settled": settled, "quiet": quiet,
                  "tmax": topstart.TOP_STEP[bench.corner], "tag": TAGS[name]})
    isup = runner.run(bench.folder, f"top_{name}", deck, results=("isup",))["isup"]
    waves = waveform.load_wrdata(bench.folder / f"ripple_{TAGS[name]}.txt", VECTORS)
    level = bench.vdd / 2
    edges = {signal: {kind: waveform.crossings(*waves[signal], level, kind)
                      for kind in ("rise", "fall")}
             for signal in ("refin", "ref", "fb", "sel", "clkout")}
    return edges, waves["vdd"], isup


def cycle_means(wave, start, cycles, tref):
    """Mean of a trace over each reference cycle from start on, on a fine grid."""
    times, values = wave
    grid = np.linspace(start, start + cycles * tref, cycles * 4000 + 1)
    fine = np.interp(grid, times, values)
    return fine[:-1].reshape(cycles, 4000).mean(axis=1)


def lost_edges(edges, ripple_at, tref):
    """Select windows of the run whose CLKOUT or FB edge count is not N, as text."""
    openings = edges["sel"]["rise"]
    openings = openings[openings > ripple_at - LEAD_CYCLES * tref]
    clkout = ripple.edges_per_window(edges["clkout"]["rise"], openings)
    fb = ripple.edges_per_window(edges["fb"]["rise"], openings)
    found = [f"{clkout[k]} CLKOUT and {fb[k]} FB edges in the window opening at "
             f"{openings[k] * 1e9:.2f} ns"
             for k in range(len(clkout)) if clkout[k] != N or fb[k] != N]
    return "; ".join(found) if found else f"every window holds {N} CLKOUT and FB edges"


def main():
    started = time.monotonic()
    runner.print_cpu_at_exit()
    bench = runner.bench_from_environment()
    committed = fit.read_svh(ROOT / "model" / "params" / f"{bench.corner}.svh")
    band, row = topstart.lock_row(bench, committed, FOUT_GHZ)
    vstart = topstart.start_vctrl(row, FOUT_GHZ)
    tref = 1 / FREF

    # first window, with one late REF edge for the buffer's delay
    def window_run(enable):
        first = enable + topstart.LATE_REF
        stop = first + 0.5e-9
        edges, _, _ = top_run(bench, "window", band, vstart, enable, first, stop, enable, stop)
        return edges

    window_started = time.monotonic()
    enable, own, delay = topstart.first_window(window_run, topstart.ENABLE_AT,
                                               1e-9 / FOUT_GHZ)
    window_s = time.monotonic() - window_started

    # REF on the ring's own edge in the first window, the ripple after the lead-in
    first = own - delay - 12.5e-12
    ripple_at = first + LEAD_CYCLES * tref
    ripple_end = ripple_at + RIPPLE_CYCLES * tref
    stop = ripple_end + TAIL
    cycles = stop / tref
    print(f"# one top run of {cycles:.1f} reference cycles, the ripple from "
          f"{ripple_at * 1e9:.3f} ns", file=sys.stderr)
    top_started = time.monotonic()
    edges, vdd, isup = top_run(bench, "rippled", band, vstart, enable, first, stop,
                               ripple_at - 4 * tref, ripple_at, ripple_at)
    top_s = time.monotonic() - top_started

    seen = cycle_means(vdd, ripple_at, RIPPLE_CYCLES, tref)
    print(f"# VDD over the ripple {(seen.max() - seen.min()) * 1e3:.2f} mV pp in reference "
          f"cycle means", file=sys.stderr)
    try:
        measured = ripple.OneRun(edges["clkout"]["rise"], ripple_at, ripple_end, tref)
    except ValueError as problem:
        raise BenchError(f"no figure from the CLKOUT edges ({problem}); "
                         f"{lost_edges(edges, ripple_at, tref)}") from None
    if len(measured.still_periods) < RIPPLE_CYCLES * N - 2:
        raise BenchError(f"only {len(measured.still_periods)} CLKOUT periods under the ripple")

    # The cycle before the ripple stands for the still run only as far as the loop has
    # settled, so the still periods' possible movement must not reach across the limit.
    peak_ps, bound_ps = measured.peak * 1e12, measured.bound * 1e12
    print(f"baseline_bound_ps = {bound_ps:.3f}")
    print(f"baseline_drift_ps_per_cycle = {measured.drift * 1e12:.4f}")
    print(f"baseline_ratio = {measured.ratio:.3f}")
    if bound_ps > SHARE_OF_MARGIN * abs(peak_ps - LIMIT_PS):
        raise BenchError(f"the loop has not settled before the ripple: its still periods may "
                         f"move by {bound_ps:.3f} ps over the ripple, more than a tenth of the "
                         f"{abs(peak_ps - LIMIT_PS):.3f} ps between the figure "
                         f"({peak_ps:.3f} ps) and the {LIMIT_PS:g} ps limit")

    with open(bench.folder / "ripple.csv", "w") as table:
        table.write("period,rippled_ps,still_ps\n")
        for k, (with_ripple, without) in enumerate(zip(measured.rippled_periods,
                                                       measured.still_periods)):
            table.write(f"{k},{with_ripple * 1e12:.4f},{without * 1e12:.4f}\n")

    print(f"# 20 mV sine at {RIPPLE_HZ / 1e6:g} MHz through 1 ohm, 1 nH onto 100 pF of decap, "
          f"{len(measured.still_periods)} periods", file=sys.stderr)
    print(f"jitter_pk_ps = {peak_ps:.3f}")
    print(f"period_dev_pk_ps = {ripple.deviation_peak(measured.rippled_periods) * 1e12:.3f}")
    print(f"period_dev_still_pk_ps = {ripple.deviation_peak(measured.still_periods) * 1e12:.3f}")
    print(f"vdd_ripple_top_mv = {(seen.max() - seen.min()) * 1e3:.2f}")
    print(f"power_mw = {-isup * bench.vdd * 1e3:.3f}")
    print(f"band = {band}")
    print(f"top_cycles = {cycles:.2f}")
    print(f"window_minutes = {window_s / 60:.2f}")
    print(f"top_minutes = {top_s / 60:.2f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, topstart.StartError, runner.RunError, ValueError) as problem:
        print(f"ripple bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
