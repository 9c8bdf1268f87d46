#!/usr/bin/env python3
"""One top run for the compare bench: how well the lead-in's drift stands for the run without the step."""

import argparse
import pathlib
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from brimdll import waveform  # noqa: E402

NAMES = ["refin", "ref", "fb", "sel", "vctrl"]
TREF = 4e-9
STEP = 20e-12
AFTER = 32


def traces(folder, lead):
    """REFIN rises of the stepped run, and VCTRL of the stepped and still runs."""
    stepped = waveform.load_wrdata(folder / "compare_2.txt", NAMES)
    still = waveform.load_wrdata(folder / "compare_3.txt", NAMES)
    level = float(np.max(stepped["refin"][1])) / 2
    refin = waveform.crossings(*stepped["refin"], level, "rise")[:lead + AFTER]
    if len(refin) < lead + AFTER:
        raise SystemExit(f"{len(refin)} REFIN edges, {lead + AFTER} needed")
    return refin, stepped["vctrl"], still["vctrl"]


def sample(trace, times):
    return np.interp(times, *trace)


def geometric(cycles, values):
    """a + b r^k through the given cycles by least squares, and r."""
    def residual(ratio):
        basis = np.column_stack([np.ones(len(cycles)), ratio ** cycles])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        return float(np.sum((basis @ coefficients - values) ** 2)), coefficients

    grid = np.linspace(0.5, 0.995, 400)
    start = grid[int(np.argmin([residual(r)[0] for r in grid]))]
    ratio = optimize.minimize_scalar(lambda r: residual(r)[0], bounds=(start - 0.002, start + 0.002),
                                     method="bounded", options={"xatol": 1e-9}).x
    level, amplitude = residual(ratio)[1]
    return lambda k: level + amplitude * ratio ** k, ratio


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a compare run folder (spec/compare/<corner>)")
    parser.add_argument("--lead", type=int, default=2, help="lead-in cycles of that run")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    lead = args.lead

    refin, stepped_trace, still_trace = traces(folder, lead)
    # both runs read half a cycle after the stepped run's REFIN edges, as the bench reads them
    middle = refin + TREF / 2
    still = sample(still_trace, middle)
    stepped = sample(stepped_trace, middle)
    deviation = (stepped - still)[lead:]
    peak = float(np.max(np.abs(deviation)))
    model_mv = np.loadtxt(folder / "compare.csv", delimiter=",", skiprows=1)[:, 2]
    agree = 100 * np.max(np.abs(model_mv * 1e-3 - deviation)) / peak
    print(f"two_run_agree_pct = {agree:.2f}")

    # the stepped run alone: its lead-in read where the still run is read after the step, a
    # decay fitted over the lead-in and carried on over the 32 cycles
    cycles = np.arange(lead + AFTER, dtype=float)
    lead_in = sample(stepped_trace, refin[:lead] + TREF / 2 + STEP)
    for first in range(0, max(lead - 3, 1)):
        if lead - first < 4:
            break
        decay, ratio = geometric(cycles[first:lead], lead_in[first:])
        alone = stepped[lead:] - decay(cycles[lead:])
        alone_peak = float(np.max(np.abs(alone)))
        print(f"one run, decay over lead-in cycles {first} to {lead - 1} (ratio {ratio:.4f}): "
              f"error {100 * np.max(np.abs(alone - deviation)) / peak:.2f} % of the peak, "
              f"agree {100 * np.max(np.abs(model_mv * 1e-3 - alone)) / alone_peak:.2f} %")

    print(f"peak_mv = {peak * 1e3:.4f}")
    print(f"still_total_drift_mv = {(still[-1] - still[lead - 1]) * 1e3:.4f}")
    rises = np.diff(still)
    print("still_rise_uv = " + " ".join(f"{r * 1e6:.1f}" for r in rises))

    # the whole still run as one decay
    curve, ratio = geometric(cycles, still)
    print(f"still_decay_ratio = {ratio:.4f}")
    print(f"still_decay_residual_pct = {100 * np.max(np.abs(curve(cycles) - still)) / peak:.2f}")

    # drift fitted on the still run's first cycles as if they were a lead-in, against its later ones
    for fitted in (6, 8, 10, 12, 14, 16, 18, 20):
        if fitted + 8 > len(still):
            continue
        known = cycles[:fitted]
        later = cycles[fitted:]
        line = np.polyfit(known[-4:], still[:fitted][-4:], 1)
        line_error = np.max(np.abs(np.polyval(line, later) - still[fitted:]))
        decay, _ = geometric(known, still[:fitted])
        decay_error = np.max(np.abs(decay(later) - still[fitted:]))
        late, _ = geometric(known[-5:], still[:fitted][-5:])
        late_error = np.max(np.abs(late(later) - still[fitted:]))
        flat_error = np.max(np.abs(still[fitted - 1] - still[fitted:]))
        print(f"lead {fitted:2d} over {len(later)} cycles: flat {100 * flat_error / peak:.1f} %, "
              f"line {100 * line_error / peak:.1f} %, decay {100 * decay_error / peak:.1f} %, "
              f"decay over the last 5 {100 * late_error / peak:.1f} % of the peak")


if __name__ == "__main__":
    main()
