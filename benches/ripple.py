#!/usr/bin/env python3
"""Ripple bench: CLKOUT period jitter of the transistor top in lock from 10 MHz supply ripple."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
LEAD_CYCLES = 3
RIPPLE_CYCLES = 25
RIPPLE_HZ = 10e6
# sine amplitude at the source, 40 mV peak to peak
RIPPLE_V = 20e-3
TAIL = 0.5e-9
BIN = 1e-9

VECTORS = ("refin", "ref", "fb", "sel", "clkout", "vdd")
TAGS = {"window": 1, "rippled": 2, "still": 3}


class BenchError(Exception):
    pass


def top_run(bench, name, band, vstart, enable, first, stop, settled, ripple_v=0.0,
            ripple_at=0.0):
    deck = runner.fill(
        ROOT / "benches" / "ripple.sp",
        bench.includes("ring.spice", "divider.spice", "brimdll.spice"),
        params={"band": band, "trim": fit.DEFAULT_TRIM, "enable": enable, "vstart": vstart,
                "tref": 1 / FREF, "first": first, "ripple": ripple_v,
                "fripple": RIPPLE_HZ, "ripple_at": ripple_at},
        csparams={"stop": stop, "settled": settled, "tmax": topstart.TOP_STEP[bench.corner],
                  "tag": TAGS[name]})
    isup = runner.run(bench.folder, f"top_{name}", deck, results=("isup",))["isup"]
    waves = waveform.load_wrdata(bench.folder / f"ripple_{TAGS[name]}.txt", VECTORS)
    level = bench.vdd / 2
    edges = {signal: {kind: waveform.crossings(*waves[signal], level, kind)
                      for kind in ("rise", "fall")}
             for signal in ("refin", "ref", "fb", "sel", "clkout")}
    return edges, waves["vdd"], isup


def bin_means(wave, start, stop):
    """Mean of a trace over each BIN from start to stop, by the trapezoid rule on a fine grid."""
    times, values = wave
    count = int(round((stop - start) / BIN))
    grid = np.linspace(start, start + count * BIN, count * 1000 + 1)
    fine = np.interp(grid, times, values)
    return fine[:-1].reshape(count, 1000).mean(axis=1)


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
        edges, _, _ = top_run(bench, "window", band, vstart, enable, first, first + 0.5e-9,
                              enable)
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
    tops_started = time.monotonic()
    with ThreadPoolExecutor(runner.processes()) as tops:
        rippled_run = tops.submit(top_run, bench, "rippled", band, vstart, enable, first, stop,
                                  ripple_at, RIPPLE_V, ripple_at)
        still_run = tops.submit(top_run, bench, "still", band, vstart, enable, first, stop,
                                ripple_at, 0.0, ripple_at)
        rippled_edges, rippled_vdd, _ = rippled_run.result()
        still_edges, still_vdd, still_isup = still_run.result()
    tops_s = time.monotonic() - tops_started

    # The still run starts exactly as the rippled one, so the difference of their periods
    # leaves out the loop's own period pattern and any pull-in left from the start.
    try:
        jitter, rippled_periods, still_periods = ripple.period_shift_peak(
            rippled_edges["clkout"]["rise"], still_edges["clkout"]["rise"], ripple_at, ripple_end)
    except ValueError as problem:
        raise BenchError(f"the CLKOUT edges of the two runs do not pair up: {problem}") from None
    if len(still_periods) < RIPPLE_CYCLES * 16 - 2:
        raise BenchError(f"only {len(still_periods)} CLKOUT periods in the ripple period")

    # What the rippled run alone would give, with the cycle before the ripple repeated for the
    # still run. It holds only once the loop is settled before the ripple.
    try:
        repeated, drift = ripple.locked_edges(rippled_edges["clkout"]["rise"], ripple_at,
                                              ripple_end, tref)
        alone, _, repeated_periods = ripple.period_shift_peak(
            rippled_edges["clkout"]["rise"], repeated, ripple_at, ripple_end)
        if len(repeated_periods) != len(still_periods):
            raise ValueError(f"it repeats into {len(repeated_periods)} periods, the still run "
                             f"has {len(still_periods)}")
    except ValueError as problem:
        alone = None
        print(f"# the cycle before the ripple does not stand for the still run: {problem}",
              file=sys.stderr)

    seen = bin_means(rippled_vdd, ripple_at, ripple_end) - bin_means(still_vdd, ripple_at,
                                                                     ripple_end)
    with open(bench.folder / "ripple.csv", "w") as table:
        table.write("period,rippled_ps,still_ps\n")
        for k, (with_ripple, without) in enumerate(zip(rippled_periods, still_periods)):
            table.write(f"{k},{with_ripple * 1e12:.4f},{without * 1e12:.4f}\n")

    print(f"# 20 mV sine at {RIPPLE_HZ / 1e6:g} MHz through 1 ohm, 1 nH onto 100 pF of decap, "
          f"{len(still_periods)} periods", file=sys.stderr)
    print(f"jitter_pk_ps = {jitter * 1e12:.3f}")
    print(f"period_dev_pk_ps = {ripple.deviation_peak(rippled_periods) * 1e12:.3f}")
    print(f"period_dev_still_pk_ps = {ripple.deviation_peak(still_periods) * 1e12:.3f}")
    if alone is not None:
        one_run_error = float(np.max(np.abs(repeated_periods - still_periods)))
        print(f"one_run_jitter_pk_ps = {alone * 1e12:.3f}")
        print(f"one_run_error_ps = {one_run_error * 1e12:.3f}")
        print(f"one_run_drift_ps_per_cycle = {drift * 1e12:.4f}")
    print(f"vdd_ripple_top_mv = {(seen.max() - seen.min()) * 1e3:.2f}")
    print(f"power_mw = {-still_isup * bench.vdd * 1e3:.3f}")
    print(f"band = {band}")
    print(f"window_minutes = {window_s / 60:.2f}")
    print(f"tops_minutes = {tops_s / 60:.2f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, topstart.StartError, runner.RunError, ValueError) as problem:
        print(f"ripple bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
