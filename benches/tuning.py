#!/usr/bin/env python3
"""Tuning bench: the free-running ring with its band DAC over every band at both VCTRL ends."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import runner  # noqa: E402

DECK = ROOT / "benches" / "tuning.sp"
BANDS = 16
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
TARGET_GHZ = 4.0
EDGE_GHZ = (3.2, 4.8)
KVCO_SPAN = 0.03

# VBN starts offset by the kick of the ring's first edges, measured over the first 0.3 ns, and
# the periods are read from 3.5 ns, within 0.1 % of a settled run at the slowest code
KICK_START = 50e-12
KICK_STOP = 0.3e-9
SETTLE = 3.5e-9
STOP = 6e-9
MIN_PERIODS = 3
RESULTS = ("periods", "period", "high", "supply", "vbn", "vbp")


class BenchError(Exception):
    pass


def simulate(bench, band, vctrl):
    name = f"band{band:02d}_v{round(vctrl * 1e4):04d}"
    deck = runner.fill(DECK, bench.includes("ring.spice"),
                       params={"band": band, "vctrl": round(vctrl, 5)},
                       csparams={"kickstart": KICK_START, "kickstop": KICK_STOP,
                                 "settle": SETTLE, "stop": STOP})
    try:
        values = runner.run(bench.folder, name, deck, RESULTS)
    except runner.RunError as error:
        raise BenchError(str(error)) from None

    if values["periods"] < MIN_PERIODS or values["period"] <= 0:
        raise BenchError(f"{name}: {values['periods']:.0f} periods after {SETTLE * 1e9:.1f} ns,"
                         f" at least {MIN_PERIODS} are needed")
    period = values["period"]
    return {
        "f_ghz": 1e-9 / period,
        "period_ps": period * 1e12,
        "duty_pct": 100 * values["high"] / period,
        "power_mw": -values["supply"] * bench.vdd * 1e3,
        "vbn": values["vbn"],
        "vbp": values["vbp"],
    }


def band_figures(low, high):
    """Range figures from each band's frequency at the low and high VCTRL ends."""
    if len(low) != len(high) or len(low) < 2:
        raise BenchError("need both ends of at least two bands")
    for f_low, f_high in zip(low, high):
        if not f_high > f_low > 0:
            raise BenchError("a band does not rise with VCTRL")

    overlap = None
    fine_steps = None
    for b in range(len(low) - 1):
        if low[b + 1] < low[b] or high[b + 1] < high[b]:
            share = -100.0
        else:
            narrower = min(high[b] - low[b], high[b + 1] - low[b + 1])
            share = 100 * (high[b] - low[b + 1]) / narrower
        overlap = share if overlap is None else min(overlap, share)

        step = ((low[b + 1] - low[b]) + (high[b + 1] - high[b])) / 2
        if step > 0:
            steps = (high[b] - low[b]) / step
            fine_steps = steps if fine_steps is None else min(fine_steps, steps)
    if fine_steps is None:
        fine_steps = 0.0
    return overlap, fine_steps


def nearest_band(low, high, target):
    """Band whose fine range holds the target nearest its middle."""
    best = None
    for b, (f_low, f_high) in enumerate(zip(low, high)):
        position = (target - f_low) / (f_high - f_low)
        if 0 <= position <= 1:
            distance = abs(position - 0.5)
            if best is None or distance < best[1]:
                best = (b, distance)
    if best is None:
        raise BenchError(f"no band reaches {target} GHz")
    return best[0]


def local_gain(bench, low, high, target):
    """Band nearest the target and the gain around the VCTRL that reaches it."""
    band = nearest_band(low, high, target)
    slope = (high[band] - low[band]) / (VCTRL_HIGH - VCTRL_LOW)
    vctrl = VCTRL_LOW + (target - low[band]) / slope
    vctrl = min(max(vctrl, VCTRL_LOW + KVCO_SPAN), VCTRL_HIGH - KVCO_SPAN)
    below = simulate(bench, band, vctrl - KVCO_SPAN)
    above = simulate(bench, band, vctrl + KVCO_SPAN)
    kvco = (above["f_ghz"] - below["f_ghz"]) / (2 * KVCO_SPAN)
    if kvco <= 0:
        raise BenchError(f"band {band} does not rise with VCTRL near {target} GHz")
    vctrl += (target - (above["f_ghz"] + below["f_ghz"]) / 2) / kvco
    return band, vctrl, kvco, (below, above)


def self_test():
    """Known answers for the range arithmetic."""
    low = [1.0, 1.5, 2.0]
    high = [2.0, 2.5, 3.0]
    overlap, steps = band_figures(low, high)
    assert abs(overlap - 50.0) < 1e-9 and abs(steps - 2.0) < 1e-9

    low = [1.0, 1.8, 2.0]
    high = [2.0, 2.5, 3.0]
    overlap, _ = band_figures(low, high)
    assert abs(overlap - 100 * 0.2 / 0.7) < 1e-9
    overlap_reversed, _ = band_figures([1.0, 1.2, 2.0], [2.0, 2.2, 3.0])
    assert abs(overlap_reversed - 100 * 0.2 / 1.0) < 1e-9

    assert band_figures([1.0, 0.9], [2.0, 2.5])[0] == -100.0
    assert band_figures([1.0, 1.5], [2.0, 1.9])[0] == -100.0
    assert nearest_band([1.0, 1.5, 2.0], [2.0, 2.5, 3.0], 2.05) == 1
    assert nearest_band([1.0, 1.5, 2.0], [2.0, 2.5, 3.0], 1.45) == 0

    for broken in (([1.0, 1.5], [0.9, 2.5]), ([1.0], [2.0])):
        try:
            band_figures(*broken)
        except BenchError:
            continue
        raise AssertionError("a broken table was accepted")
    print("self test passed")


def main():
    if sys.argv[1:] == ["--self-test"]:
        self_test()
        return 0

    try:
        runner.print_cpu_at_exit()
        bench = runner.bench_from_environment()
    except runner.RunError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 2

    # The 4.0 GHz point and the gains at 3.2, 4.0 and 4.8 GHz print no row, so their seven runs
    # are made only when TUNING_GAIN is set, by the datasheet's tuning runs.
    gain = os.environ.get("TUNING_GAIN", "0")
    if gain not in ("0", "1"):
        print(f"tuning: TUNING_GAIN must be 0 or 1, not {gain!r}", file=sys.stderr)
        return 2

    try:
        low = []
        high = []
        for band in range(BANDS):
            low.append(simulate(bench, band, VCTRL_LOW)["f_ghz"])
            high.append(simulate(bench, band, VCTRL_HIGH)["f_ghz"])
            print(f"# band {band:2d}: {low[-1]:.3f} to {high[-1]:.3f} GHz", file=sys.stderr)
        overlap, fine_steps = band_figures(low, high)

        if gain == "1":
            band, vctrl, kvco, _ = local_gain(bench, low, high, TARGET_GHZ)
            point = simulate(bench, band, vctrl)
            edges = [local_gain(bench, low, high, target) for target in EDGE_GHZ]
    except BenchError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    print(f"f_low_ghz = {low[0]:.4f}")
    print(f"f_high_ghz = {high[-1]:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"fine_steps = {fine_steps:.3f}")
    if gain == "0":
        return 0

    print(f"# 4.0 GHz point: band {band}, vctrl {vctrl:.3f} V, f {point['f_ghz']:.3f} GHz,"
          f" stage delay {point['period_ps'] / 10:.2f} ps, FB duty {point['duty_pct']:.1f} %,"
          f" VBN {point['vbn']:.3f} V, VBP {point['vbp']:.3f} V,"
          f" ring and band DAC {point['power_mw']:.3f} mW", file=sys.stderr)
    for target, (edge_band, edge_vctrl, edge_kvco, _) in zip(EDGE_GHZ, edges):
        print(f"# {target:.1f} GHz: band {edge_band}, vctrl {edge_vctrl:.3f} V,"
              f" kvco {edge_kvco:.3f} GHz/V", file=sys.stderr)
    print(f"kvco_ghz_per_v = {kvco:.3f}")
    print(f"kvco_low_ghz_per_v = {edges[0][2]:.3f}")
    print(f"kvco_high_ghz_per_v = {edges[1][2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
