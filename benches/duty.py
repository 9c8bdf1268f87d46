#!/usr/bin/env python3
"""Duty bench: the ring and output buffer at 4.8 GHz over fixed threshold-mismatch seeds."""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import duty, mismatch, runner, waveform  # noqa: E402

TEMPLATE = ROOT / "benches" / "duty.sp"
TOPS = ("ring", "biasgen", "outbuf")
TARGET_GHZ = 4.8
BANDS = 16
VCTRL_LOW = 0.20
VCTRL_MIDDLE = 0.35
VCTRL_HIGH = 0.50
SEEDS = 30
ATTEMPTS = 3

# The output duty moves by about 0.4 % per GHz (tt, schematic), so a seed measured within 1 %
# of 4.8 GHz is off by 0.02 % at most.
TOLERANCE = 0.01

# Band search runs stop after 3.2 ns and read the frequency from 1.6 ns on, about 0.5 % fast.
# Measuring runs start 2.5 ns after the forced start, where the period has settled to 0.1 %
# and the duty to 0.01 % (tt, schematic), and last 19 periods.
PROBE_SETTLE = 1.6e-9
PROBE_STOP = 3.2e-9
SETTLE = 2.5e-9
STOP = 6.5e-9
SETTLED_PCT = 0.05


class BenchError(Exception):
    pass


@dataclass
class Point:
    band: int
    vctrl: float
    f_ghz: float
    band_step_ghz: float
    kvco_ghz_per_v: float

    def model_ghz(self, band, vctrl):
        """Frequency of the nominal ring near this point, linear in band and VCTRL."""
        return (self.f_ghz + self.band_step_ghz * (band - self.band)
                + self.kvco_ghz_per_v * (vctrl - self.vctrl))


def netlist(bench, seed, name):
    """Write the run's netlist, every instance with its own devices and draws."""
    text = Path(bench.netlist).read_text() + (ROOT / "spice" / "ring.spice").read_text()
    sigvt1 = bench.params.get("sigvt1")
    if sigvt1 is None:
        raise BenchError("SIGNOFF_SIGVT1 is not set, so no mismatch can be drawn")
    body, draws = mismatch.with_draws(text, TOPS, seed, sigvt1)
    path = bench.folder / f"{name}.spice"
    path.write_text(f"* {name}: cells and ring, seed {seed}\n{body}")
    return path, draws


def simulate(bench, name, cells, band, vctrl, settle, stop):
    """One run of the deck; returns the FB and CLKOUT waveforms.

    The run first goes straight to source stepping for its operating point, and is made again
    with the plain iterations and gmin stepping first when that fails.
    """
    bits = {f"bit{bit}": band >> bit & 1 for bit in range(4)}
    for quick in (1, 0):
        deck = runner.fill(TEMPLATE, [bench.header, cells], {"vctrl": vctrl, **bits},
                           {"settle": settle, "stop": stop, "quickop": quick})
        (bench.folder / "duty.txt").unlink(missing_ok=True)
        try:
            runner.run(bench.folder, name, deck)
            break
        except runner.RunError as problem:
            if not quick:
                raise
            print(f"# {name}: {problem}; again with the whole operating-point sequence",
                  file=sys.stderr)
    kept = bench.folder / f"{name}.txt"
    (bench.folder / "duty.txt").replace(kept)
    return waveform.load_wrdata(kept, ["fb", "clkout"])


def frequency_ghz(waves, level):
    return duty.frequency(*waves["fb"], level) / 1e9


def probe(bench, name, cells, band, vctrl=VCTRL_MIDDLE):
    """Frequency from a short run, for the band search."""
    f_ghz = frequency_ghz(simulate(bench, name, cells, band, vctrl, PROBE_SETTLE, PROBE_STOP),
                          bench.vdd / 2)
    print(f"# {name}: band {band}, VCTRL {vctrl:.4f} V, {f_ghz:.4f} GHz", file=sys.stderr)
    return f_ghz


def measure(waves, level):
    """Ring and output duty of one run, after checking that both have settled."""
    figures = {}
    for node in ("fb", "clkout"):
        t, v = waves[node]
        drift = duty.duty_drift(t, v, level)
        if abs(drift) > SETTLED_PCT:
            raise BenchError(f"{node} duty still moves by {drift:.3f} % within the window")
        figures[node] = duty.duty_pct(t, v, level)
    figures["f_ghz"] = frequency_ghz(waves, level)
    return figures


def walk(frequencies, search, start):
    """Bands on either side of the target at mid VCTRL, the nearer first.

    The walk steps from ``start`` until the target is crossed, and keeps the nearer of the last
    two bands first, as the logic's band search does. ``frequencies`` caches each band's
    frequency and ``search(band)`` fills it in.
    """
    def at(band):
        if band not in frequencies:
            frequencies[band] = search(band)
        return frequencies[band]

    band = start
    direction = 1 if at(band) < TARGET_GHZ else -1
    while 0 <= band + direction < BANDS and (at(band) - TARGET_GHZ) * direction < 0:
        band += direction
    near = [b for b in (band, band - direction) if b in frequencies]
    return sorted(near, key=lambda b: abs(frequencies[b] - TARGET_GHZ))


def settle_vctrl(bench, name, cells, band, first, slope):
    """Newton then secant steps on VCTRL with measuring runs, until within the tolerance.

    ``first`` is the band's (VCTRL, frequency) from the search and ``slope`` the expected gain
    in GHz/V. Returns the figures of the measuring run that landed.
    """
    v1, f1 = first
    vctrl = v1 + (TARGET_GHZ - f1) / slope
    for attempt in range(ATTEMPTS):
        vctrl = min(max(vctrl, VCTRL_LOW), VCTRL_HIGH)
        figures = measure(simulate(bench, f"{name}_m{attempt}", cells, band, vctrl, SETTLE, STOP),
                          bench.vdd / 2)
        f2 = figures["f_ghz"]
        print(f"# {name}_m{attempt}: band {band}, VCTRL {vctrl:.4f} V, {f2:.4f} GHz,"
              f" FB {figures['fb']:.3f} %, CLKOUT {figures['clkout']:.3f} %", file=sys.stderr)
        if abs(f2 / TARGET_GHZ - 1) < TOLERANCE:
            figures.update(band=band, vctrl=vctrl)
            return figures
        beyond_top = vctrl == VCTRL_HIGH and f2 < TARGET_GHZ
        beyond_bottom = vctrl == VCTRL_LOW and f2 > TARGET_GHZ
        if f2 == f1 or beyond_top or beyond_bottom:
            break
        v1, f1, vctrl = vctrl, f2, vctrl + (TARGET_GHZ - f2) * (vctrl - v1) / (f2 - f1)
    raise BenchError(f"{name}: band {band} does not reach {TARGET_GHZ} GHz within"
                     f" {100 * TOLERANCE:.0f} % (last {f2:.4f} GHz at {vctrl:.4f} V)")


def tune(bench, cells):
    """Nominal point: binary band search at mid VCTRL, then VCTRL by secant."""
    frequencies = {}

    def at(band):
        if band not in frequencies:
            frequencies[band] = probe(bench, f"tune_b{band:02d}", cells, band)
        return frequencies[band]

    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high + 1) // 2
        if at(band) <= TARGET_GHZ:
            low = band
        else:
            high = band - 1
    band = walk(frequencies, at, low)[0]
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour < BANDS:
            at(neighbour)
    bands = sorted(frequencies)
    band_step = np.polyfit(bands, [frequencies[b] for b in bands], 1)[0]

    # gain from a second short run 50 mV towards the target
    side = 0.05 if frequencies[band] < TARGET_GHZ else -0.05
    f_side = probe(bench, f"tune_b{band:02d}_side", cells, band, VCTRL_MIDDLE + side)
    kvco = (f_side - frequencies[band]) / side
    if band_step <= 0 or kvco <= 0:
        raise BenchError(f"the ring does not speed up with band and VCTRL near {TARGET_GHZ} GHz"
                         f" ({band_step:.3f} GHz a band, {kvco:.3f} GHz/V)")
    figures = settle_vctrl(bench, "nominal", cells, band, (VCTRL_MIDDLE, frequencies[band]), kvco)
    return Point(band, figures["vctrl"], figures["f_ghz"], band_step, kvco), figures


def seed_run(bench, name, cells, nominal):
    """Place a seed's ring at 4.8 GHz as the loop would, and measure its duty there.

    Mismatch in the band DAC moves the ring's frequency by tens of percent at a given code,
    so every seed gets its own band search and VCTRL. The first short run in the nominal band
    gives the seed's speed against the nominal model, which predicts where the search starts.
    When the nearer band can't reach the target within its VCTRL range, the band on the other
    side of the target is tried before the seed fails.
    """
    frequencies = {}

    def at(band):
        return probe(bench, f"{name}_b{band:02d}", cells, band)

    frequencies[nominal.band] = at(nominal.band)
    speed = frequencies[nominal.band] / nominal.model_ghz(nominal.band, VCTRL_MIDDLE)
    guess = nominal.band + round((TARGET_GHZ / speed - nominal.model_ghz(
        nominal.band, VCTRL_MIDDLE)) / nominal.band_step_ghz)
    misses = []
    for band in walk(frequencies, at, min(max(guess, 0), BANDS - 1)):
        speed = frequencies[band] / nominal.model_ghz(band, VCTRL_MIDDLE)
        try:
            return settle_vctrl(bench, f"{name}_b{band:02d}", cells, band,
                                (VCTRL_MIDDLE, frequencies[band]),
                                speed * nominal.kvco_ghz_per_v)
        except BenchError as miss:
            misses.append(str(miss))
    raise BenchError("; ".join(misses))


def seed_offset(environ):
    text = environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {text!r}") from None


def main():
    started = time.monotonic()
    runner.print_cpu_at_exit()
    bench = runner.bench_from_environment()
    seeds = [seed_offset(os.environ) + k for k in range(1, SEEDS + 1)]

    nominal_cells, _ = netlist(bench, None, "cells_nominal")
    point, reference = tune(bench, nominal_cells)
    print(f"# 4.8 GHz point: band {point.band}, VCTRL {point.vctrl:.4f} V,"
          f" {point.f_ghz:.4f} GHz, {point.band_step_ghz:.3f} GHz a band,"
          f" {point.kvco_ghz_per_v:.3f} GHz/V", file=sys.stderr)

    results = {}
    failures = []
    with open(bench.folder / "draws.csv", "w") as table:
        table.write("seed,device,nfin,sigma_mv,shift_mv\n")
        for seed in seeds:
            name = f"seed{seed:02d}"
            try:
                cells, draws = netlist(bench, seed, f"cells_{name}")
                for draw in draws:
                    table.write(f"{seed},{draw.path},{draw.nfin},{draw.sigma * 1e3:.4f},"
                                f"{draw.shift * 1e3:.4f}\n")
                results[seed] = seed_run(bench, name, cells, point)
            except (BenchError, runner.RunError, ValueError) as problem:
                failures.append(f"seed {seed}: {problem}")
                print(f"# seed {seed} failed: {problem}", file=sys.stderr)
                continue
            figures = results[seed]
            print(f"# seed {seed}: FB {figures['fb']:.3f} %, CLKOUT {figures['clkout']:.3f} %,"
                  f" buffer {figures['clkout'] - figures['fb']:+.3f} %,"
                  f" {figures['f_ghz']:.4f} GHz in band {figures['band']}"
                  f" at {figures['vctrl']:.4f} V", file=sys.stderr)

    placed = [seed for seed in seeds if seed in results]
    if len(placed) >= 2:
        low, high, mean, sigma = duty.duty_statistics([results[s]["clkout"] for s in placed])
        print(f"# {len(placed)} seeds placed at {TARGET_GHZ} GHz: CLKOUT duty {low:.3f} to"
              f" {high:.3f} %, mean {mean:.3f} %, sigma {sigma:.3f} %", file=sys.stderr)
    print(f"# {(time.monotonic() - started) / 60:.2f} minutes", file=sys.stderr)
    if failures:
        raise BenchError(f"{len(failures)} of {len(seeds)} seeds gave no figure: "
                         + "; ".join(failures))

    outputs = [results[seed]["clkout"] for seed in seeds]
    rings = [results[seed]["fb"] for seed in seeds]
    errors = [results[seed]["clkout"] - results[seed]["fb"] for seed in seeds]
    low, high, mean, sigma = duty.duty_statistics(outputs)
    worst = seeds[duty.farthest_from_half(outputs)]

    print(f"band = {point.band}")
    print(f"vctrl_v = {point.vctrl:.4f}")
    print(f"f_tuned_ghz = {point.f_ghz:.4f}")
    print(f"nominal_duty_pct = {reference['clkout']:.3f}")
    print(f"nominal_ring_duty_pct = {reference['fb']:.3f}")
    print(f"seeds = {len(seeds)}")
    print(f"duty_min_pct = {low:.3f}")
    print(f"duty_max_pct = {high:.3f}")
    print(f"duty_mean_pct = {mean:.3f}")
    print(f"duty_sigma_pct = {sigma:.3f}")
    print(f"ring_duty_min_pct = {min(rings):.3f}")
    print(f"ring_duty_max_pct = {max(rings):.3f}")
    print(f"outbuf_error_min_pct = {min(errors):.3f}")
    print(f"outbuf_error_max_pct = {max(errors):.3f}")
    print(f"worst_seed = {worst}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, runner.RunError, ValueError) as problem:
        print(f"duty bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
