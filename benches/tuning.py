#!/usr/bin/env python3
"""Tuning bench: the free-running ring with its band DAC over every band at both VCTRL ends."""

import os
import re
import subprocess
import sys
from pathlib import Path

BANDS = 16
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
TARGET_GHZ = 4.0
EDGE_GHZ = (3.2, 4.8)
KVCO_SPAN = 0.03
SETTLE_NS = 0.8
STOP_NS = 3.6
PERIODS = 3

DECK = """\
* tuning band {band} vctrl {vctrl:.4f}
.include {header}
.include {netlist}
.include {ring}

.param vctrl={vctrl:.4f}

* ring and band DAC on their own supply, bench drivers and loads on another
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}

* control voltage through the loop filter's source resistance
vctrl ctrlsrc 0 {{vctrl}}
rctrl ctrlsrc vctrl 10k

* band code, select and reference through inverters
{drivers}
xband vdd 0 vctrl b0 b1 b2 b3 vbn vbp biasgen
xring vdd 0 ref sel selb vbn vbp n1 n2 n3 n4 fb ring

* wires between blocks
{wires}

* next stages: mux, detector and buffer on FB, window gate on N2, divider on N3, retiming on N4
xload1 vddl 0 fb lfb1 loadinv
xload2 vddl 0 fb lfb2 loadinv
xload3 vddl 0 n2 ln2 loadinv
xload4 vddl 0 n3 ln3 loadinv
xload5 vddl 0 n4 ln4 loadinv

.subckt loadinv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
c1 OUT VSS '0.15f*wscale*cspread'
.ends

* kick the ring out of its balanced operating point
.ic v(n1)=0 v(n2)=0 v(n3)={{vdd}} v(n4)=0 v(fb)={{vdd}}

.options method=trap
.tran 1p {stop}n

.meas tran tper trig v(fb) val='vdd/2' rise=1 td={settle}n targ v(fb) val='vdd/2' rise={last} td={settle}n
.meas tran trise when v(fb)='vdd/2' rise=2 td={settle}n
.meas tran tfall when v(fb)='vdd/2' fall=2 td={settle}n
.meas tran tfall3 when v(fb)='vdd/2' fall=3 td={settle}n
.meas tran ivdd avg i(vdd) from={settle}n to={stop}n
.meas tran vend find v(fb) at={end}n
.meas tran vbn avg v(vbn) from={settle}n to={stop}n
.meas tran vbp avg v(vbp) from={settle}n to={stop}n
.end
"""

DRIVER = """\
v{name} {name}src 0 {level}
r{name} {name}src {name}in 1k
x{name} vddl 0 {name}in {name} loadinv"""

MEASURES = ("tper", "trise", "tfall", "tfall3", "ivdd", "vend", "vbn", "vbp")


class BenchError(Exception):
    pass


def wires():
    nets = ("vctrl", "vbn", "vbp", "ref", "sel", "selb", "b0", "b1", "b2", "b3")
    return "\n".join(f"cw{net} {net} 0 '1f*wscale*cspread'" for net in nets)


def drivers(band):
    """Source levels ahead of each inverting driver."""
    levels = {"sel": "{vdd}", "selb": "0", "ref": "{vdd}"}
    for bit in range(4):
        levels[f"b{bit}"] = "0" if band >> bit & 1 else "{vdd}"
    return "\n".join(DRIVER.format(name=name, level=level) for name, level in levels.items())


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in MEASURES:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise BenchError("missing measures: " + " ".join(missing))
    return values


def simulate(workdir, paths, band, vctrl, vdd):
    name = f"band{band:02d}_v{round(vctrl * 1000):03d}"
    deck = DECK.format(band=band, vctrl=vctrl, drivers=drivers(band), wires=wires(),
                       settle=SETTLE_NS, stop=STOP_NS, end=STOP_NS - 0.001,
                       last=PERIODS + 1, **paths)
    (workdir / f"{name}.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}")
    if re.search(r"aborted|timestep too small|fatal", log, re.IGNORECASE):
        raise BenchError(f"{name}: run ended early")
    try:
        values = parse_measures(result.stdout)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None

    period = values["tper"] / PERIODS
    if period <= 0:
        raise BenchError(f"{name}: no oscillation")
    high = values["tfall"] - values["trise"]
    if high < 0:
        high = values["tfall3"] - values["trise"]
    return {
        "f_ghz": 1e-9 / period,
        "period_ps": period * 1e12,
        "duty_pct": 100 * high / period,
        "power_mw": -values["ivdd"] * vdd * 1e3,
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


def local_gain(workdir, paths, vdd, low, high, target):
    """Band nearest the target and the gain around the VCTRL that reaches it."""
    band = nearest_band(low, high, target)
    slope = (high[band] - low[band]) / (VCTRL_HIGH - VCTRL_LOW)
    vctrl = VCTRL_LOW + (target - low[band]) / slope
    vctrl = min(max(vctrl, VCTRL_LOW + KVCO_SPAN), VCTRL_HIGH - KVCO_SPAN)
    below = simulate(workdir, paths, band, vctrl - KVCO_SPAN, vdd)
    above = simulate(workdir, paths, band, vctrl + KVCO_SPAN, vdd)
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

    for bad in ("tper = 1e-9\n", "tper = 1e-9\ntrise = x\n"):
        try:
            parse_measures(bad)
        except BenchError:
            continue
        raise AssertionError("a garbled log was accepted")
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

    root = Path.cwd()
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        paths = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "ring": str((root / "spice" / "ring.spice").resolve()),
        }
        pdk = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"tuning: environment not set: {error}", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    try:
        low = []
        high = []
        for band in range(BANDS):
            low.append(simulate(workdir, paths, band, VCTRL_LOW, vdd)["f_ghz"])
            high.append(simulate(workdir, paths, band, VCTRL_HIGH, vdd)["f_ghz"])
            print(f"# band {band:2d}: {low[-1]:.3f} to {high[-1]:.3f} GHz", file=sys.stderr)
        overlap, fine_steps = band_figures(low, high)

        band, vctrl, kvco, _ = local_gain(workdir, paths, vdd, low, high, TARGET_GHZ)
        point = simulate(workdir, paths, band, vctrl, vdd)
        edges = [local_gain(workdir, paths, vdd, low, high, target) for target in EDGE_GHZ]
    except BenchError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    print(f"# 4.0 GHz point: band {band}, vctrl {vctrl:.3f} V, f {point['f_ghz']:.3f} GHz,"
          f" stage delay {point['period_ps'] / 10:.2f} ps, FB duty {point['duty_pct']:.1f} %,"
          f" VBN {point['vbn']:.3f} V, VBP {point['vbp']:.3f} V,"
          f" ring and band DAC {point['power_mw']:.3f} mW", file=sys.stderr)
    for target, (edge_band, edge_vctrl, edge_kvco, _) in zip(EDGE_GHZ, edges):
        print(f"# {target:.1f} GHz: band {edge_band}, vctrl {edge_vctrl:.3f} V,"
              f" kvco {edge_kvco:.3f} GHz/V", file=sys.stderr)
    print(f"f_low_ghz = {low[0]:.4f}")
    print(f"f_high_ghz = {high[-1]:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"fine_steps = {fine_steps:.3f}")
    print(f"kvco_ghz_per_v = {kvco:.3f}")
    print(f"kvco_low_ghz_per_v = {edges[0][2]:.3f}")
    print(f"kvco_high_ghz_per_v = {edges[1][2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
