#!/usr/bin/env python3
"""Tuning curves of every band, one panel per corner, from tuning bench run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll.tuningruns import TuningError, read_points  # noqa: E402

RANGE_GHZ = (3.2, 4.8)


def corner_run(text):
    corner, _, folder = text.partition("=")
    if not corner or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=RUN_FOLDER")
    return corner, Path(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=corner_run,
                        help="CORNER=FOLDER, the folder spec/tuning/CORNER of a tuning run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    try:
        curves = [(corner, folder, read_points(folder)) for corner, folder in args.runs]
    except TuningError as problem:
        print(f"plot_tuning: {problem}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(curves), sharey=True, squeeze=False,
                                figsize=(3.0 * len(curves) + 0.8, 3.6), dpi=90)
    colours = plt.get_cmap("viridis")
    for axis, (corner, folder, points) in zip(axes[0], curves):
        for band, runs in points.items():
            vctrl = [v for v, _ in runs]
            ghz = [f for _, f in runs]
            axis.plot(vctrl, ghz, ".-", color=colours(band / 15), linewidth=1, markersize=4)
            axis.annotate(str(band), (vctrl[-1], ghz[-1]), xytext=(3, 0), fontsize=6,
                          textcoords="offset points", va="center")
        axis.axhspan(*RANGE_GHZ, color="tab:red", alpha=0.1)
        axis.set_title(f"{corner} (run {folder.parents[2].name})", fontsize=8)
        axis.set_xlabel("VCTRL (V)")
        axis.set_xlim(0.18, 0.55)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    figure.suptitle("Bands 0 to 15, schematic, tuning bench; straight lines join the simulated"
                    " points, shading 3.2 to 4.8 GHz", fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
