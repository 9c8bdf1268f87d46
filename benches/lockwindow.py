#!/usr/bin/env python3
"""Lock-window bench: the detector's W with REF early and late, and ERR at saturation."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import lockwindow, runner, waveform  # noqa: E402

DECK = ROOT / "benches" / "lockwindow.sp"
FREQUENCIES_GHZ = (3.2, 4.0, 4.8)
TMAX = 1e-12

# errors in ps: a coarse scan on each side, then 1 ps steps inside the bracket it finds
COARSE_FROM = 16
COARSE_TO = 64
COARSE_STEP = 4
FINE_STEP = 1
SATURATED = 150


class BenchError(Exception):
    pass


def simulate(bench, name, errors_ps, timing):
    """ERR after each window, one error (REF minus FB, in ps) a window."""
    rows = lockwindow.schedule([e * 1e-12 for e in errors_ps], timing)
    folder = bench.folder / name
    runner.prepare(folder, bench.pdk)
    deck = runner.fill(DECK, [bench.header, bench.netlist],
                       csparams={"stop": lockwindow.stop_time(rows, timing), "tmax": TMAX},
                       lines=lockwindow.sources(rows, timing, bench.vdd))
    runner.run(folder, name, deck)
    waves = waveform.load_wrdata(folder / "lockwindow.txt", ["sel", "err"])
    times, err = waves["err"]
    opened = lockwindow.err_set_at_opening(times, err, rows, bench.vdd)
    if not opened.all():
        missing = [errors_ps[k] for k in range(len(rows)) if not opened[k]]
        raise BenchError(f"{name}: ERR was not set as the window opened at e = {missing} ps")
    return dict(zip(errors_ps, lockwindow.err_after_windows(times, err, rows, timing, bench.vdd)))


def frequency_point(bench, ghz):
    """W early and late at one frequency, and ERR with REF 150 ps late and early."""
    timing = lockwindow.Timing(period=1e-9 / ghz)
    tag = f"f{ghz:.1f}".replace(".", "g")
    coarse = list(range(COARSE_FROM, COARSE_TO + 1, COARSE_STEP))
    errors = [0] + [-e for e in coarse] + coarse + [SATURATED, -SATURATED]
    flags = simulate(bench, f"{tag}_coarse", errors, timing)
    if flags[0]:
        raise BenchError(f"{tag}: ERR stays set with REF on FB")

    brackets = {}
    fine = []
    for sign in (-1, 1):
        magnitudes = [0] + coarse
        try:
            _, low, high = lockwindow.window_edge(magnitudes, [flags[sign * m] for m in magnitudes])
        except lockwindow.WindowError as problem:
            raise BenchError(f"{tag}, REF {'early' if sign < 0 else 'late'}: {problem}") from None
        brackets[sign] = (low, high)
        fine += [sign * e for e in lockwindow.fine_errors(low, high, FINE_STEP)]
    if fine:
        flags.update(simulate(bench, f"{tag}_fine", fine, timing))

    result = {"tag": tag}
    for sign, side in ((-1, "early"), (1, "late")):
        low, high = brackets[sign]
        magnitudes = list(range(int(round(low)), int(round(high)) + 1))
        width, last_clear, first_set = lockwindow.window_edge(
            magnitudes, [flags[sign * m] for m in magnitudes])
        result[f"w_{side}_ps"] = width
        result[f"w_{side}_bracket"] = (last_clear, first_set)
    result["err_ref_late_150"] = flags[SATURATED]
    result["err_ref_early_150"] = flags[-SATURATED]
    return result


def main():
    started = time.monotonic()
    runner.print_cpu_at_exit()
    bench = runner.bench_from_environment()
    with ThreadPoolExecutor(runner.processes()) as pool:
        results = list(pool.map(lambda ghz: frequency_point(bench, ghz), FREQUENCIES_GHZ))
    for ghz, point in zip(FREQUENCIES_GHZ, results):
        early, late = point["w_early_bracket"], point["w_late_bracket"]
        print(f"# {ghz:.1f} GHz: W early {point['w_early_ps']:.1f} ps ({early[0]}-{early[1]}),"
              f" late {point['w_late_ps']:.1f} ps ({late[0]}-{late[1]}),"
              f" ERR at +150 {point['err_ref_late_150']}, at -150 {point['err_ref_early_150']}",
              file=sys.stderr)
    widths = [point[f"w_{side}_ps"] for point in results for side in ("early", "late")]
    print(f"# {(time.monotonic() - started) / 60:.2f} minutes", file=sys.stderr)
    print(f"w_min_ps = {min(widths):.2f}")
    print(f"w_max_ps = {max(widths):.2f}")
    for ghz, point in zip(FREQUENCIES_GHZ, results):
        print(f"w_early_{point['tag']}_ps = {point['w_early_ps']:.2f}")
        print(f"w_late_{point['tag']}_ps = {point['w_late_ps']:.2f}")
    print(f"err_ref_late_150 = {min(point['err_ref_late_150'] for point in results)}")
    print(f"err_ref_early_150 = {min(point['err_ref_early_150'] for point in results)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runner.RunError, lockwindow.WindowError, ValueError) as problem:
        print(f"lockwindow: {problem}", file=sys.stderr)
        sys.exit(1)
