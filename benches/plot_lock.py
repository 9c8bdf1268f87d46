#!/usr/bin/env python3
"""Lock transient plot from a lock bench run folder."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import waveform  # noqa: E402


def main(run_folder, picture):
    run_folder = pathlib.Path(run_folder)
    errors = np.loadtxt(run_folder / "errors.csv", delimiter=",", skiprows=1, ndmin=2)
    if errors.shape[0] < 2:
        raise SystemExit(f"{run_folder}/errors.csv holds no lock transient")
    waves = waveform.load_wrdata(run_folder / "run" / "lock.txt",
                                 ["refin", "ref", "fb", "sel", "vctrl", "clkout", "err"])
    time, vctrl = waves["vctrl"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(errors[:, 0], errors[:, 1], ".-", markersize=3)
    top.axhspan(-3, 3, color="tab:green", alpha=0.15, label="3 ps")
    top.set_ylabel("detector error (ps)")
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    step = max(1, len(time) // 4000)
    bottom.plot(time[::step] * 1e9, vctrl[::step] * 1e3)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    corner = run_folder.name
    figure.suptitle(f"Lock from a preset start, {corner} corner (schematic, lock bench)")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
