#!/usr/bin/env python3
"""Divider bench: the injection counter counts 16 to 19 from several start states."""

import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import counting, runner, waveform  # noqa: E402

DECK = ROOT / "benches" / "divider.sp"
VECTORS = ("cki", "sel", "divclk")

RATIOS = (16, 17, 18, 19)
COUNT_GHZ = 6.0
SEARCH_GHZ = (6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0)
SEARCH_RATIOS = (16, 19)
SETTLE_PERIODS = 32
COUNTED_CYCLES = 3

# start levels of A and MOD in each cell; every other node starts at 0 V
START_STATES = {
    "zeros": ([0, 0, 0, 0], [0, 0, 0, 0]),
    "ones": ([1, 1, 1, 1], [1, 1, 1, 1]),
}


class BenchError(Exception):
    pass


def simulate(bench, ratio, ghz, state):
    """True when SEL and DIVCLK both count ``ratio`` input periods, cycle after cycle."""
    name = f"n{ratio}_{ghz:g}ghz_{state}"
    folder = bench.folder / name
    runner.prepare(folder, bench.pdk)
    period = 1e-9 / ghz
    a_levels, mod_levels = START_STATES[state]
    params = {"period": period, "nsel0": (ratio - 16) & 1, "nsel1": (ratio - 16) >> 1 & 1}
    params.update({f"a{cell}": level for cell, level in enumerate(a_levels)})
    params.update({f"m{cell}": level for cell, level in enumerate(mod_levels)})
    stop = period * (SETTLE_PERIODS + ratio * (COUNTED_CYCLES + 1) + 4)
    text = runner.fill(DECK, bench.includes("divider.spice"), params, {"tstop": stop})
    (folder / "divider.txt").unlink(missing_ok=True)
    try:
        runner.run(folder, name, text)
    except runner.RunError as problem:
        raise BenchError(str(problem)) from None
    waves = waveform.load_wrdata(folder / "divider.txt", VECTORS)
    if waves["cki"][0][-1] < stop * 0.999:
        raise BenchError(f"{name}: the run ended early")

    level = bench.vdd / 2
    settle = period * SETTLE_PERIODS
    edges = {name: waveform.crossings(*waves[name], level, "rise") for name in VECTORS}
    select_counts = counting.cycles_between(edges["cki"], edges["sel"][edges["sel"] > settle])
    divclk_counts = counting.cycles_between(edges["cki"], edges["divclk"][edges["divclk"] > settle])
    good = (counting.counts_right(select_counts, ratio, COUNTED_CYCLES)
            and counting.counts_right(divclk_counts, ratio, COUNTED_CYCLES))
    print(f"# N={ratio} {ghz:g} GHz {state}: SEL {select_counts} DIVCLK {divclk_counts} "
          f"{'ok' if good else 'WRONG'}", flush=True)
    return good


def search(bench, pool, counted):
    """Highest input in SEARCH_GHZ at which N = 16 and 19 still count, by bisection over the list.

    ``counted`` holds whether each ratio counted at the first input from the zeros start.
    """
    low, high = -1, len(SEARCH_GHZ)
    if all(counted[ratio] for ratio in SEARCH_RATIOS):
        low = 0
        while high - low > 1:
            middle = (low + high) // 2
            trial = [(ratio, SEARCH_GHZ[middle], "zeros") for ratio in SEARCH_RATIOS]
            if all(pool.map(lambda job: simulate(bench, *job), trial)):
                low = middle
            else:
                high = middle
    return SEARCH_GHZ[low] if low >= 0 else 0.0


def main():
    try:
        runner.print_cpu_at_exit()
        bench = runner.bench_from_environment()
    except runner.RunError as problem:
        raise BenchError(str(problem)) from None

    # The search for the highest input that still counts prints no row, so it runs only
    # when the divider-fmax make target sets DIVIDER_SEARCH.
    searching = os.environ.get("DIVIDER_SEARCH", "0")
    if searching not in ("0", "1"):
        raise BenchError(f"DIVIDER_SEARCH must be 0 or 1, not {searching!r}")

    # counting at 6 GHz, every ratio and start state
    jobs = [(ratio, COUNT_GHZ, state) for ratio in RATIOS for state in START_STATES]
    with concurrent.futures.ThreadPoolExecutor(runner.processes()) as pool:
        results = list(pool.map(lambda job: simulate(bench, *job), jobs))
        wrong = {job[0] for job, good in zip(jobs, results) if not good}
        print(f"count_errors = {len(wrong)}")

        if searching == "1":
            counted = {job[0]: good for job, good in zip(jobs, results) if job[2] == "zeros"}
            print(f"f_max_ghz = {search(bench, pool, counted):g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as problem:
        print(f"divider bench: {problem}", file=sys.stderr)
        sys.exit(1)
