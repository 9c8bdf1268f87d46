#!/usr/bin/env python3
"""Random-jitter budget of the MDLL from the ring's impulse sensitivity and .noise."""

import argparse
import math
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from brimdll import runner, waveform  # noqa: E402

BENCHES = ROOT / "benches"
FREF = 250e6
N = 16
FOUT = N * FREF
BAND = (100e3, 125e6)
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
BANDS = 16
RAILS = ("VDD", "VSS")
BIAS = ("VBN", "VBP")
CELLS = ("refbuf", "injmux", "csinv", "biasgen", "selpd", "cpump", "tspc23", "retime", "outbuf")
RING_NODES = ("n1", "n2", "n3", "n4", "fb")

# kicks: 18 on the mux output, 8 on each inverter output, 2.2 periods apart
KICKS = {"n1": 18, "n2": 8, "n3": 8, "n4": 8, "fb": 8}
KICK_CHARGE = 0.3e-15
KICK_SPACING = 2.2
KICK_SKIP = 0.6
RING_SETTLE = 4e-9
POINTS = 64
MAXSTEP = 2e-12

# frequencies read from .noise: flicker at the lower, thermal at the upper
FLICKER_AT = 1e6
WHITE_AT = 1e9


class NoiseError(Exception):
    pass


# netlists

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Ports and devices of one .subckt: (ports, [(name, nets, rest)]).

    Transistor nets are drain, gate, source and bulk; two-terminal elements give their two
    nets. A missing cell or a device line that can't be read raises NoiseError.
    """
    ports = None
    devices = []
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.upper() for word in words[2:]]
            continue
        if head.startswith(".ends"):
            return ports, devices
        if head.startswith("*") or head.startswith("."):
            continue
        kind = head[0]
        count = {"n": 4, "m": 4, "r": 2, "c": 2}.get(kind)
        if count is None or len(words) < count + 2:
            raise NoiseError(f"{cell}: device line not understood: {line}")
        nets = [word.upper() for word in words[1:count + 1]]
        devices.append((words[0], nets, " ".join(words[count + 1:])))
    raise NoiseError(f"no complete .subckt {cell} in the netlist")


def wrapper(text, cell, name, ports):
    """A subcircuit ``name`` with fixed ports around ``cell``, joined by port name.

    A port of the cell that the wrapper does not know raises NoiseError, so a cell that
    gains a port stops the budget rather than being left floating.
    """
    cell_ports, _ = subcircuit(text, cell)
    known = [port.upper() for port in ports]
    unknown = [port for port in cell_ports if port not in known]
    if unknown:
        raise NoiseError(f"{cell} has ports the noise budget does not know: {' '.join(unknown)}")
    return "\n".join([f".subckt {name} {' '.join(known)}",
                      f"x{cell} {' '.join(cell_ports)} {cell}",
                      f".ends {name}", ""])


def fan_in(devices, target, stop=()):
    """Nets whose charge moves the target's edge, target first.

    These are the nets joined to the target through a channel, and, through the gates of
    those devices, the nets that drive them, back to the rails and the ``stop`` nets.
    """
    barrier = set(RAILS) | {net.upper() for net in stop}
    cone = [target.upper()]
    for net in cone:
        for _, nets, _ in devices:
            if len(nets) != 4:
                continue
            drain, gate, source, _ = nets
            if net not in (drain, source):
                continue
            for other in (drain, source, gate):
                if other not in barrier and other not in cone:
                    cone.append(other)
    return cone


def flatten(text, cell, nets, prefix):
    """The cell's devices at the top level, ports joined to ``nets`` and inner nets prefixed.

    Returns the SPICE lines and every net that is not a rail, as (cell net, deck net).
    """
    ports, devices = subcircuit(text, cell)
    mapping = {}
    for port in ports:
        if port not in nets:
            raise NoiseError(f"{cell}: no net given for port {port}")
        mapping[port] = nets[port]
    lines = []
    for name, device_nets, rest in devices:
        joined = []
        for net in device_nets:
            if net not in mapping:
                mapping[net] = f"{prefix}_{net.lower()}"
            joined.append(mapping[net])
        lines.append(f"{name[0]}{prefix}_{name} {' '.join(joined)} {rest}")
    held = [(net, deck) for net, deck in mapping.items() if net not in RAILS]
    return lines, held


# ngspice files

def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, as {name: array}.

    A repeated name keeps its first vector. A missing, complex, cut or garbled file raises
    NoiseError.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    header = {}
    names = []
    row = 0
    while row < len(lines) and not lines[row].startswith("Values:"):
        line = lines[row]
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for offset in range(1, count + 1):
                fields = lines[row + offset].split()
                if len(fields) < 2 or fields[0] != str(offset - 1):
                    raise NoiseError(f"{path}: variable list is garbled at line {row + offset + 1}")
                names.append(fields[1])
            row += count
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        row += 1
    if row >= len(lines) or not names:
        raise NoiseError(f"{path}: no variables or no values")
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex data is not read here")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: point count missing") from None
    numbers = []
    for line in lines[row + 1:]:
        for field in line.split():
            numbers.append(field)
    width = len(names) + 1
    if len(numbers) != points * width:
        raise NoiseError(f"{path}: {len(numbers)} numbers where {points} points need {points * width}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, width)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: values are garbled")
    vectors = {}
    for column, name in enumerate(names, start=1):
        vectors.setdefault(name, table[:, column])
    return vectors


def write_raw(path, vectors, title="noise budget points"):
    """Write equal-length real vectors as an ngspice ASCII raw file that `load` reads."""
    names = list(vectors)
    length = {len(vectors[name]) for name in names}
    if len(length) != 1:
        raise NoiseError("raw vectors differ in length")
    points = length.pop()
    lines = [f"Title: {title}", "Date: none", f"Plotname: {title}", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tindex\tnotype"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point}")
        lines += [f"\t{float(vectors[name][point]):.15e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def log_values(text, tag, columns):
    """Rows ``tag <index> value...`` of a run log, as an array indexed by the row index."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != columns + 2 or words[0] != tag:
            continue
        try:
            rows[int(words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise NoiseError(f"garbled '{tag}' line: {line.strip()}") from None
    if not rows or sorted(rows) != list(range(len(rows))):
        raise NoiseError(f"'{tag}' lines are missing from the run log")
    return np.array([rows[index] for index in range(len(rows))])


def device_noise(vectors, devices, low=FLICKER_AT, high=WHITE_AT):
    """Thermal density and flicker strength of each device from one .noise plot.

    ``devices`` are ngspice device names as in the noise vectors (``n.x2.nps1``). The
    thermal part is the device's density at ``high`` less its 1/f part there; the flicker
    strength is the 1/f part's density times frequency (units of the output squared).
    """
    try:
        frequency = vectors["frequency"]
    except KeyError:
        raise NoiseError("noise plot has no frequency vector") from None
    index = {}
    for mark in (low, high):
        hits = np.flatnonzero(np.isclose(frequency, mark, rtol=1e-6))
        if not len(hits):
            raise NoiseError(f"noise plot has no point at {mark:g} Hz")
        index[mark] = hits[0]
    white = {}
    flicker = {}
    for device in devices:
        total = vectors.get(f"onoise_{device}")
        pink = vectors.get(f"onoise_{device}_1overf")
        if total is None or pink is None:
            raise NoiseError(f"noise plot has no vectors for {device}")
        white[device] = max(total[index[high]] ** 2 - pink[index[high]] ** 2, 0.0)
        flicker[device] = pink[index[low]] ** 2 * low
    return white, flicker


# impulse sensitivity from kicks

def kick_steps(rises, falls, kicks, period, skip=KICK_SKIP, degree=3):
    """Phase step after each kick (s, later edges positive) from one node's edges.

    Every edge is a fixed offset for its direction, a whole number of periods, a slow
    polynomial drift (the bias still settling) and the sum of the steps of the kicks before
    it. Edges within ``skip`` periods after a kick are left out while the ring recovers its
    amplitude. There must be clean edges before the first kick and between every two
    kicks, or NoiseError is raised.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) == 0 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be finite and increasing")
    if not period > 0:
        raise NoiseError("period must be positive")
    edges = []
    for kind, times in enumerate((rises, falls)):
        times = np.asarray(times, dtype=float)
        if len(times) < 2:
            raise NoiseError("too few edges to read kicks from")
        for time in times:
            if np.any((time > kicks) & (time < kicks + skip * period)):
                continue
            edges.append((time, kind))
    edges.sort()
    times = np.array([time for time, _ in edges])
    kinds = np.array([kind for _, kind in edges])

    clean = np.searchsorted(kicks, times)
    if np.count_nonzero(clean == 0) < 4:
        raise NoiseError("fewer than four clean edges before the first kick")
    missing = sorted(set(range(1, len(kicks) + 1)) - set(clean.tolist()))
    if missing:
        raise NoiseError(f"no clean edge after kick {missing[0] - 1}")

    start = times[0]
    span = times[-1] - start
    columns = [kinds == 0, kinds == 1]
    counts = np.zeros(len(times))
    for kind in (0, 1):
        chosen = kinds == kind
        counts[chosen] = np.round((times[chosen] - times[chosen][0]) / period)
    columns.append(counts)
    scaled = (times - start) / span
    columns += [scaled ** power for power in range(2, degree + 1)]
    columns += [times > kick for kick in kicks]
    design = np.column_stack(columns).astype(float)
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    residual = times - design @ solution
    return solution[-len(kicks):], float(np.std(residual))


def kick_phases(kicks, node_rises, period):
    """Phase of each kick in its node's cycle, from the node's last rise before it (0 to 1)."""
    rises = np.asarray(node_rises, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rises[rises <= kick]
        if not len(before):
            raise NoiseError(f"no rise of the node before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_interpolate(x, y, query):
    """Piecewise-linear interpolation of samples of a function of period 1."""
    x = np.asarray(x, dtype=float) % 1.0
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise NoiseError("need at least two samples of the sensitivity")
    order = np.argsort(x)
    x = x[order]
    y = y[order]
    x = np.concatenate(([x[-1] - 1.0], x, [x[0] + 1.0]))
    y = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.asarray(query, dtype=float) % 1.0, x, y)


def pooled_sensitivity(phases, values, nodes, pooled, rounds=3):
    """Sensitivity of each node as a function of its own phase.

    Nodes in ``pooled`` are outputs of identical stages, so they share one shape, fitted to
    all their kicks together, scaled for each node by a least-squares factor against the
    shape of the other nodes. Every other node keeps its own kicks. Returns
    {node: (phases, values)} ready for periodic_interpolate.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    nodes = np.asarray(nodes)
    table = {}
    for node in sorted(set(nodes.tolist()) - set(pooled)):
        chosen = nodes == node
        table[node] = (phases[chosen], values[chosen])

    members = [node for node in pooled if np.any(nodes == node)]
    if not members:
        return table
    scale = {node: 1.0 for node in members}
    for _ in range(rounds):
        for node in members:
            mine = nodes == node
            others = np.isin(nodes, [other for other in members if other != node])
            if np.count_nonzero(others) < 2:
                continue
            shape = periodic_interpolate(
                phases[others], values[others] / np.array([scale[n] for n in nodes[others]]),
                phases[mine])
            denominator = float(np.sum(shape ** 2))
            if denominator > 0:
                scale[node] = float(np.sum(shape * values[mine]) / denominator)
        mean = np.mean(list(scale.values()))
        if not mean > 0:
            raise NoiseError("pooled sensitivities have no common shape")
        scale = {node: value / mean for node, value in scale.items()}
    chosen = np.isin(nodes, members)
    shape_x = phases[chosen]
    shape_y = values[chosen] / np.array([scale[n] for n in nodes[chosen]])
    for node in members:
        table[node] = (shape_x, shape_y * scale[node])
    return table


def kick_plan(counts, crossings, pooled=(), window=(-0.14, 0.06)):
    """Node and phase of every kick, interleaved in time.

    ``crossings`` gives each node's rise and fall as phases of its own cycle (rise at 0).
    Two fifths of a node's kicks land near each crossing, where the sensitivity is large
    and changes fast, and the rest are spread over the cycle. Kicks on ``pooled`` nodes
    are staggered so that together they sample their shared shape finely.
    """
    plan = {}
    for node, count in counts.items():
        near = max(1, round(0.4 * count))
        spread = count - 2 * near
        if spread < 0:
            raise NoiseError(f"too few kicks for node {node}")
        share = (pooled.index(node) + 0.5) / len(pooled) if node in pooled else 0.5
        rise, fall = crossings[node]
        fall = rise + (fall - rise) % 1.0
        phases = []
        for crossing in (rise, fall):
            for i in range(near):
                phases.append(crossing + window[0] + (i + share) / near * (window[1] - window[0]))
        gaps = [(rise + window[1], fall + window[0]), (fall + window[1], rise + 1 + window[0])]
        length = sum(high - low for low, high in gaps)
        if length <= 0:
            raise NoiseError(f"node {node}: rise and fall are too close to place kicks")
        for i in range(spread):
            position = (i + share) / spread * length
            for low, high in gaps:
                if position <= high - low:
                    phases.append(low + position)
                    break
                position -= high - low
        plan[node] = [phase % 1.0 for phase in phases]

    # each node's kicks spread evenly over the run
    keys = [((i + 0.5) / count, node, i) for node, count in counts.items() for i in range(count)]
    return [(node, plan[node][i]) for _, node, i in sorted(keys)]


# device noise to timing noise

def white_variance(densities, step):
    """Timing variance from the thermal density of a rate of timing error, sampled at ``step``.

    The density is one-sided, so its two-sided level is half of it and the variance over the
    samples is the sum of half the density times the step.
    """
    return float(np.sum(np.asarray(densities, dtype=float)) * step / 2)


def flicker_gain(strengths, step):
    """Timing error per unit of a device's 1/f process, from its strengths over the samples.

    One device's 1/f noise is slow against the cycle, so its samples add in amplitude. The
    sign is lost in .noise, and a device carries current in one crossing of its node only,
    so the amplitudes add with one sign.
    """
    return float(np.sum(np.sqrt(np.asarray(strengths, dtype=float))) * step)


def integrate(frequency, density, low, high):
    """Integral of a one-sided density between two frequencies, trapezoidal in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a spectrum needs increasing frequencies and finite values")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not high > low:
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the spectrum")
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    frequency = frequency[chosen]
    density = density[chosen]
    return float(np.trapezoid(density * frequency, np.log(frequency)))


# the MDLL's transfer

def _lifted_input(psd, phi, n):
    """Cross-spectrum of the n polyphase parts of a stationary sequence at the output rate."""
    nu = (phi + np.arange(n)) / n
    values = np.array([psd(_wrap(value)) for value in nu])
    lags = np.arange(n)[:, None] - np.arange(n)[None, :]
    return (values[None, None, :] * np.exp(2j * np.pi * nu[None, None, :] * lags[:, :, None])
            ).sum(axis=2) / n


def _wrap(nu):
    return abs(nu - round(nu))


def transfer(phi, loop_gain, n=N):
    """Transfers at reference-rate frequency ``phi`` of the lifted loop.

    Returns the output edges' (n vector or n x n matrix) and the detector's responses to
    the ring's period errors, the reference edge and the pump's correction.
    """
    z = np.exp(2j * np.pi * phi)
    pole = z - 1 + loop_gain
    count = np.arange(n, dtype=float)
    ones = np.ones(n)
    ramp = np.tril(np.ones((n, n)), -1)
    return {
        "ring": ramp - np.outer(count, ones) * loop_gain / n / pole,
        "ref": ones - count * loop_gain / n * (1 - z) / pole,
        "pump": count / pole,
        "detector_ring": ones * (z - 1) / pole,
        "detector_ref": (1 - z) * (z - 1) / pole,
        "detector_pump": n / pole + 0j,
    }


def output_psd(nu, loop_gain, ring=None, ref=None, pump=None, edge=None, n=N):
    """Time-averaged two-sided PSD of the output edges' timing error at output-rate ``nu``.

    Each source is a two-sided PSD function of its own normalised frequency: ``ring`` the
    period errors of the free ring and ``edge`` an error added to every output edge (both
    at the output rate), ``ref`` the reference edge and ``pump`` the pump's correction of
    the period (both at the reference rate).
    """
    phi = n * nu
    responses = transfer(phi, loop_gain, n)
    steering = np.exp(2j * np.pi * nu * np.arange(n))
    total = 0.0
    if ring is not None:
        matrix = responses["ring"]
        lifted = matrix @ _lifted_input(ring, phi % 1.0, n) @ matrix.conj().T
        total += np.real(steering.conj() @ lifted @ steering) / n
    for source, key in ((ref, "ref"), (pump, "pump")):
        if source is not None:
            response = steering.conj() @ responses[key]
            total += abs(response) ** 2 * source(_wrap(phi)) / n
    if edge is not None:
        total += edge(_wrap(nu))
    return float(total)


def detector_psd(phi, loop_gain, ring=None, ref=None, pump=None, n=N):
    """Two-sided PSD of the detector's error at reference-rate frequency ``phi``."""
    responses = transfer(phi, loop_gain, n)
    total = 0.0
    if ring is not None:
        row = responses["detector_ring"]
        total += np.real(row.conj() @ _lifted_input(ring, phi % 1.0, n) @ row)
    if ref is not None:
        total += abs(responses["detector_ref"]) ** 2 * ref(_wrap(phi))
    if pump is not None:
        total += abs(responses["detector_pump"]) ** 2 * pump(_wrap(phi))
    return float(total)


def output_spectrum(frequency, loop_gain, **sources):
    """One-sided density of output timing error (s^2/Hz) at the given offsets."""
    return np.array([2 * output_psd(f / FOUT, loop_gain, **sources) / FOUT for f in frequency])


def detector_jitter(loop_gain, low=BAND[0], points=200, **sources):
    """Rms error at the detector from ``low`` up to half the reference frequency."""
    frequency = np.geomspace(low, FREF / 2, points)
    density = np.array([2 * detector_psd(f / FREF, loop_gain, **sources) / FREF for f in frequency])
    return math.sqrt(integrate(frequency, density, low, FREF / 2))


def white(variance):
    """Two-sided PSD of a white sequence of the given variance."""
    return lambda nu: variance


def pink(gain_squared, floor=1e-9):
    """Two-sided PSD of a sampled 1/f process whose one-sided density is gain^2 / f."""
    return lambda nu: gain_squared / (2 * max(nu, floor))


def combined(*parts):
    parts = [part for part in parts if part is not None]
    return lambda nu: sum(part(nu) for part in parts)
