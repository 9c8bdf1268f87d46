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
DECKS = ROOT / "model" / "decks"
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
STAGES = {"x1": "injmux", "x2": "csinv", "x3": "csinv", "x4": "csinv", "x5": "csinv"}

# kicks: 18 on the mux output, 8 on each inverter output, 2.2 periods apart
KICKS = {"n1": 18, "n2": 8, "n3": 8, "n4": 8, "fb": 8}
KICK_CHARGE = 0.3e-15
KICK_SPACING = 2.2
KICK_SKIP = 0.6
RING_SETTLE = 4e-9
POINTS = 64
MAXSTEP = 2e-12

# the held points' inner nets: cycles of the ring replayed, the last one sampled
TRACE_CYCLES = 3
TRACE_RAMP = 20e-12

# a held stage carries about 0.35 mA at most
HELD_CURRENT = 10e-3

# crossings of one node closer than this are a kick bending an edge, not two edges
GLITCH = 20e-12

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


def _library(text):
    """Every .subckt of a netlist: {name: (ports, lines)}."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            cells[current] = ([word.upper() for word in words[2:]], [])
        elif head.startswith(".ends"):
            current = None
        elif current is not None and not head.startswith("*") and not head.startswith("."):
            cells[current][1].append(words)
    return cells


def subcircuit(text, cell, _library_cache=None, _depth=0):
    """Ports and devices of one .subckt, instances inside it expanded: (ports, [(name, nets, rest)]).

    Transistor nets are drain, gate, source and bulk; two-terminal elements give their two
    nets. A device inside an instance is named by its path (``x1.Nps1``) and its inner nets
    by the instance (``X1.P1``). A missing cell or a device line that can't be read raises
    NoiseError.
    """
    library = _library(text) if _library_cache is None else _library_cache
    if cell.lower() not in library or _depth > 8:
        raise NoiseError(f"no complete .subckt {cell} in the netlist")
    ports, lines = library[cell.lower()]
    devices = []
    for words in lines:
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NoiseError(f"{cell}: instance line not understood: {' '.join(words)}")
            inner_ports, inner = subcircuit(text, plain[-1], library, _depth + 1)
            if len(inner_ports) != len(plain) - 1:
                raise NoiseError(f"{cell}: {words[0]} joins {len(plain) - 1} nets to {len(inner_ports)} ports")
            joined = dict(zip(inner_ports, (net.upper() for net in plain[:-1])))
            for name, nets, rest in inner:
                mapped = [joined.get(net, f"{words[0].upper()}.{net}") for net in nets]
                devices.append((f"{words[0]}.{name}", mapped, rest))
            continue
        count = {"n": 4, "m": 4, "r": 2, "c": 2}.get(kind)
        if count is None or len(words) < count + 2:
            raise NoiseError(f"{cell}: device line not understood: {' '.join(words)}")
        nets = [word.upper() for word in words[1:count + 1]]
        devices.append((words[0], nets, " ".join(words[count + 1:])))
    return ports, devices


def noise_name(instance, device):
    """ngspice's name of a device inside an instance, as in its .noise vectors."""
    last = device.split(".")[-1]
    return f"{last[0]}.{instance}.{device}".lower()


def flat_name(prefix, device):
    last = device.split(".")[-1]
    return f"{last[0]}{prefix}_{device.replace('.', '_')}"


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
                mapping[net] = f"{prefix}_{net.lower().replace('.', '_')}"
            joined.append(mapping[net])
        lines.append(f"{flat_name(prefix, name)} {' '.join(joined)} {rest}")
    held = [(net, deck) for net, deck in mapping.items() if net not in RAILS + BIAS]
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


def write_raw(path, vectors, title="bias points"):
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


def pooled_sensitivity(phases, values, nodes, pooled):
    """Sensitivity of each node as a function of its own phase: {node: (phases, values)}.

    Nodes in ``pooled`` are outputs of identical stages and share one shape, fitted to all
    their kicks together. Every other node keeps its own kicks.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    nodes = np.asarray(nodes)
    table = {}
    for node in sorted(set(nodes.tolist()) - set(pooled)):
        chosen = nodes == node
        table[node] = (phases[chosen], values[chosen])
    shared = np.isin(nodes, list(pooled))
    for node in pooled:
        if np.any(nodes == node):
            table[node] = (phases[shared], values[shared])
    return table


def kick_plan(counts, crossings, pooled=(), window=(-0.12, 0.12)):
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


# simulations

class Runs:
    """Run folder, bench and the netlist text that the decks draw on."""

    def __init__(self, bench):
        self.bench = bench
        self.folder = Path(bench.folder) / "noise"
        runner.prepare(self.folder, bench.pdk)
        self.netlist = Path(bench.netlist).read_text()

    def run(self, name, template, params=None, csparams=None, lines=(), includes=(), results=()):
        deck = runner.fill(BENCHES / template, self.bench.includes(*includes), params, csparams, lines)
        return runner.run(self.folder, name, deck, results)

    def log(self, name):
        return (self.folder / f"{name}.log").read_text(errors="replace")

    def generated(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return str(path)


def band_params(band):
    if not 0 <= band < BANDS:
        raise NoiseError(f"band {band} is outside 0 to {BANDS - 1}")
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def free_run(runs, name, band, vctrl, stop, lines=()):
    """Waveforms of the free-running ring; kicks come in as extra lines."""
    params = {"vctrl": vctrl, **band_params(band)}
    runs.run(name, "noise_ring.sp", params, {"stop": stop, "maxstep": MAXSTEP}, lines,
             includes=("ring.spice",))
    path = runs.folder / f"{name}.txt"
    (runs.folder / "ring.txt").replace(path)
    return waveform.load_wrdata(path, ["n1", "n2", "n3", "n4", "fb", "vbn", "vbp", "sel", "selb", "ref"])


def crossings(waves, node, level, edge):
    time, value = waves[node]
    return waveform.crossings(time, value, level, edge)


def ring_frequency(runs, band, vctrl, tag, settle=2.0e-9, stop=3.6e-9, lines=()):
    """Free-running frequency in Hz, from FB's rises after the bias has nearly settled."""
    waves = free_run(runs, f"tune_b{band}_{tag}", band, vctrl, stop, lines)
    rises = crossings(waves, "fb", runs.bench.vdd / 2, "rise")
    rises = rises[rises > settle]
    if len(rises) < 3:
        raise NoiseError(f"band {band} at {vctrl:.3f} V: the ring gave {len(rises)} rises after settling")
    return (len(rises) - 1) / (rises[-1] - rises[0]), waves


def tune(runs, band=None, vctrl=None, span=0.015):
    """Band and VCTRL for 4.0 GHz, and the gain around that point.

    Without a caller's point, two bands at mid VCTRL give the band step, the nearer of the
    predicted band and its neighbour is kept, and a secant on VCTRL finds 4.0 GHz.
    """
    middle = (VCTRL_LOW + VCTRL_HIGH) / 2
    if band is None or vctrl is None:
        low_band, high_band = 3, 11
        f_low = ring_frequency(runs, low_band, middle, "mid")[0]
        f_high = ring_frequency(runs, high_band, middle, "mid")[0]
        step = (f_high - f_low) / (high_band - low_band)
        if not step > 0:
            raise NoiseError("the ring does not speed up with the band code")
        band = int(np.clip(round(low_band + (FOUT - f_low) / step), 0, BANDS - 1))
        f_band = ring_frequency(runs, band, middle, "mid")[0]
        neighbour = band + (1 if f_band < FOUT else -1)
        if 0 <= neighbour < BANDS:
            f_other = ring_frequency(runs, neighbour, middle, "mid")[0]
            if abs(f_other - FOUT) < abs(f_band - FOUT):
                band, f_band = neighbour, f_other

        # about 2.4 band steps over the fine range
        gain = 2.4 * step / (VCTRL_HIGH - VCTRL_LOW)
        points = [(middle, f_band)]
        vctrl = middle
        for attempt in range(4):
            if len(points) == 1:
                vctrl = middle + (FOUT - f_band) / gain
            else:
                (v1, f1), (v2, f2) = points[-2:]
                vctrl = v2 + (FOUT - f2) * (v2 - v1) / (f2 - f1)
            vctrl = float(np.clip(vctrl, VCTRL_LOW, VCTRL_HIGH))
            frequency = ring_frequency(runs, band, vctrl, f"s{attempt}")[0]
            points.append((vctrl, frequency))
            if abs(frequency - FOUT) < 2e-3 * FOUT:
                break
        else:
            raise NoiseError(f"VCTRL search in band {band} ended {frequency / 1e9:.3f} GHz from the target")

    below, low_waves = ring_frequency(runs, band, vctrl - span, "below")
    above, high_waves = ring_frequency(runs, band, vctrl + span, "above")
    kvco = (above - below) / (2 * span)
    if not kvco > 0:
        raise NoiseError(f"band {band}: the ring does not speed up with VCTRL near {vctrl:.3f} V")
    levels = tuple(np.mean([bias_level(waves, net, 2.5e-9) for waves in (low_waves, high_waves)])
                   for net in ("vbn", "vbp"))
    return band, vctrl, kvco, levels


def bias_level(waves, net, after):
    time, value = waves[net]
    chosen = time > after
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def kick_lines(kicks, charge):
    """One current source per node, a 2 ps triangle of the given charge at each kick time."""
    lines = []
    for node in sorted({node for node, _, _ in kicks}):
        points = ["0 0"]
        for name, time, sign in kicks:
            if name != node:
                continue
            peak = sign * charge / 1e-12
            points.append(f"{time - 1e-12:.6e} 0 {time:.6e} {peak:.6e} {time + 1e-12:.6e} 0")
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def node_crossings(waves, node, level, after, glitch=GLITCH):
    rises = crossings(waves, node, level, "rise")
    falls = crossings(waves, node, level, "fall")
    rises, falls = without_glitches(rises, falls, glitch)
    return rises[rises > after], falls[falls > after]


def without_glitches(rises, falls, gap):
    """Crossings with every pair of opposite crossings closer than ``gap`` left out.

    A kick that lands on a node's own crossing can bend it back over the threshold for a
    picosecond, which adds a rise and a fall. We keep the last crossing of such a group, where
    the edge leaves the threshold for good.
    """
    edges = sorted([(time, 1) for time in rises] + [(time, -1) for time in falls])
    kept = []
    for time, direction in edges:
        if kept and kept[-1][1] != direction and time - kept[-1][0] < gap:
            kept.pop()
            continue
        kept.append((time, direction))
    return (np.array([time for time, direction in kept if direction > 0]),
            np.array([time for time, direction in kept if direction < 0]))


def ring_isf(runs, band, vctrl, levels):
    """Kicks on every ring node in one transient; the sensitivity of each node in s/C.

    VBN and VBP start at their running levels (``levels``), since from the operating point
    of the stopped ring they take several nanoseconds to settle and move the period by
    picoseconds while the kicks are read.
    """
    level = runs.bench.vdd / 2
    start_bias = [f".ic v(vbn)={levels[0]:.5f} v(vbp)={levels[1]:.5f}"]

    # the unkicked run of the same deck gives the grid the kicks are placed on
    _, plain = ring_frequency(runs, band, vctrl, "grid", settle=RING_SETTLE - 1.5e-9,
                              stop=RING_SETTLE + 1e-9, lines=start_bias)
    fb_rises, _ = node_crossings(plain, "fb", level, RING_SETTLE - 1.5e-9)
    if len(fb_rises) < 5:
        raise NoiseError("the unkicked ring gave too few edges")
    period = float(np.mean(np.diff(fb_rises)))
    anchor = fb_rises[-3]
    offsets = {}
    phases = {}
    for node in RING_NODES:
        rises, falls = node_crossings(plain, node, level, anchor - period)
        offsets[node] = (rises[0] - anchor) % period
        phases[node] = (0.0, ((falls[falls > rises[0]][0] - rises[0]) / period) % 1.0)

    plan = kick_plan(KICKS, phases, pooled=["n2", "n3", "n4", "fb"])
    start = anchor + 2 * period
    kicks = []
    for k, (node, phase) in enumerate(plan):
        earliest = start + k * KICK_SPACING * period
        base = anchor + offsets[node] + phase * period
        cycles = math.ceil((earliest - base) / period)
        kicks.append((node, base + cycles * period, 1 if k % 2 == 0 else -1))
    kicks.sort(key=lambda kick: kick[1])
    stop = kicks[-1][1] + 2 * period

    waves = free_run(runs, "isf", band, vctrl, stop, start_bias + kick_lines(kicks, KICK_CHARGE))
    times = np.array([time for _, time, _ in kicks])
    signs = np.array([sign for _, _, sign in kicks])
    names = np.array([node for node, _, _ in kicks])
    fb_rises, fb_falls = node_crossings(waves, "fb", level, anchor - 4 * period)
    steps, residual = kick_steps(fb_rises, fb_falls, times, period)
    sensitivity = steps / (signs * KICK_CHARGE)

    measured = np.empty(len(times))
    for node in RING_NODES:
        chosen = names == node
        rises, _ = node_crossings(waves, node, level, 0)
        measured[chosen] = kick_phases(times[chosen], rises, period)
    table = pooled_sensitivity(measured, sensitivity, names, ["n2", "n3", "n4", "fb"])
    with open(runs.folder / "isf.csv", "w") as out:
        out.write("node,time_s,charge_c,phase,sensitivity_s_per_c\n")
        for node, time, sign, phase, value in zip(names, times, signs, measured, sensitivity):
            out.write(f"{node},{time:.6e},{sign * KICK_CHARGE:.3e},{phase:.5f},{value:.6e}\n")
    return {"waves": waves, "period": period, "first_kick": times[0], "table": table,
            "residual": residual, "peak": float(np.max(np.abs(steps)))}


def sample_cycle(isf, vdd, count=POINTS):
    """Node voltages, bias and sensitivity weights at ``count`` points of one unkicked cycle."""
    waves = isf["waves"]
    period = isf["period"]
    level = vdd / 2
    fb_rises, _ = node_crossings(waves, "fb", level, 0)
    before = fb_rises[fb_rises < isf["first_kick"] - period - 2e-12]
    if len(before) < 2:
        raise NoiseError("no unkicked cycle before the first kick")
    start = before[-1]
    times = start + np.arange(count) * period / count
    points = {}
    for node in RING_NODES + ("vbn", "vbp"):
        time, value = waves[node]
        points[node] = np.interp(times, time, value)
    for k, node in enumerate(RING_NODES, start=1):
        rises, _ = node_crossings(waves, node, level, 0)
        phase = kick_phases(times, rises, period)
        x, y = isf["table"][node]
        points[f"w{k}"] = periodic_interpolate(x, y, phase)
        points[f"phase{k}"] = phase
    return times, points


def inner_nets(netlist, instances):
    """Every net inside the held instances that is not a port, as ngspice names it (``x1.fbinv``)."""
    nets = []
    for instance, cell in instances.items():
        ports, devices = subcircuit(netlist, cell)
        for _, device_nets, _ in devices:
            for net in device_nets:
                name = f"{instance}.{net.lower()}"
                if net not in ports and name not in nets:
                    nets.append(name)
    return nets


def replay_lines(waves, nets, start, stop, ramp):
    """A PWL source on each net that replays its waveform from ``start`` to ``stop``.

    The source rises from 0 V at time 0 to the waveform's value at ``start`` in ``ramp``, so
    the replay's time is the waveform's time less ``start`` plus ``ramp``.
    """
    lines = []
    for net in nets:
        time, value = waves[net]
        inside = time[(time > start) & (time < stop)]
        times = np.concatenate([[start], inside, [stop]])
        values = np.interp(times, time, value)
        pairs = ["0 0"] + [f"{ramp + t - start:.6e} {v:.6f}" for t, v in zip(times, values)]
        lines.append(f"v{net} {net} 0 pwl(")
        lines += ["+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        lines.append("+ )")
    return lines


def held_states(runs, waves, times, period, nets, cycles=TRACE_CYCLES, ramp=TRACE_RAMP):
    """Inner-net voltages of the held cells at ``times`` in the running ring, and the largest
    change of any of them from the cycle before.

    The five stages are driven through the ring's node and bias waveforms over ``cycles``
    cycles that end one period after ``times[0]``, which is the last of them, so every inner
    net carries the charge that the running ring leaves on it.
    """
    start = times[0] - (cycles - 1) * period
    stop = times[0] + period
    lines = replay_lines(waves, RING_NODES + ("vbn", "vbp"), start, stop, ramp)
    lines.append(".save " + " ".join(f"v({net})" for net in nets))
    runs.run("trace", DECKS / "noise_trace.sp", csparams={"stop": ramp + stop - start, "maxstep": MAXSTEP},
             lines=lines)
    trace = read_raw(runs.folder / "trace.raw")
    replayed = ramp + np.asarray(times) - start
    states = {}
    change = 0.0
    for net in nets:
        vector = trace.get(f"v({net})")
        if vector is None:
            raise NoiseError(f"the trace run saved no v({net})")
        states[net] = np.interp(replayed, trace["time"], vector)
        before = np.interp(replayed - period, trace["time"], vector)
        change = max(change, float(np.max(np.abs(states[net] - before))))
    return states, change


def nodeset_line(states, point):
    """A .nodeset of every inner net at its voltage in the running ring at one held point."""
    return ".nodeset " + " ".join(f"v({net})={values[point]:.5f}" for net, values in states.items())


def stepped(log):
    """Whether an operating point of a run needed gmin or source stepping."""
    return re.search(r"(gmin|source) stepping", log, re.IGNORECASE) is not None


def read_point(log, point, limit=HELD_CURRENT):
    """Gains, node currents and whether stepping was needed, from one held point's run log.

    A node current above ``limit`` is no operating point of the stages but one that Newton
    settled on far from the circuit's, and raises NoiseError.
    """
    gain = log_values(log, "gain", 2)[0]
    current = log_values(log, "current", 5)[0]
    if np.max(np.abs(current)) > limit:
        raise NoiseError(f"held point {point}: a node current of {np.max(np.abs(current)):.3g} A")
    return gain, current, stepped(log)


def stage_noise(runs, isf, times, points):
    """Thermal variance per period and flicker gains of the ring's devices, by device.

    Returns per-device thermal variance (s^2 per period), flicker gain (s), the period's
    sensitivity to VBN and VBP (s/V), each node's charge per rise (C), the points whose
    operating point needed stepping and the inner nets' change over the last traced cycle (V).
    """
    period = isf["period"]
    nets = inner_nets(runs.netlist, STAGES)
    states, change = held_states(runs, isf["waves"], times, period, nets)

    # One run a point, because a .nodeset can't be changed between analyses of one ngspice run
    # and each point needs the inner nets of its own instant.
    names = RING_NODES + ("vbn", "vbp") + tuple(f"w{k}" for k in range(1, 6))
    count = len(times)
    gains = []
    currents = []
    needed_stepping = []
    for j in range(count):
        runs.run(f"stage{j}", DECKS / "noise_point.sp", {name: float(points[name][j]) for name in names},
                 lines=[nodeset_line(states, j)])
        (runs.folder / "point").replace(runs.folder / f"point{j}")
        gain, current, needed = read_point(runs.log(f"stage{j}"), j)
        gains.append(gain)
        currents.append(current)
        if needed:
            needed_stepping.append(j)
    gains = np.array(gains)
    currents = np.array(currents)
    step = period / count

    devices = {}
    for k, (instance, cell) in enumerate(STAGES.items(), start=1):
        _, members = subcircuit(runs.netlist, cell)
        for name, nets, _ in members:
            if len(nets) == 4:
                devices[noise_name(instance, name)] = (k, name, nets[1] in BIAS)

    thermal = {device: [] for device in devices}
    flicker = {device: [] for device in devices}
    for j in range(count):
        densities, strengths = device_noise(read_raw(runs.folder / f"point{j}"), devices)
        for device in devices:
            thermal[device].append(densities[device])
            flicker[device].append(strengths[device])

    # charge into each node while its own stage pulls it up
    charge = np.sum(np.clip(currents, 0, None), axis=0) * step

    result = {}
    for device, (stage, name, starve) in devices.items():
        result[device] = {
            "stage": stage,
            "name": name,
            "starve": starve,
            "thermal": white_variance(thermal[device], step),
            "flicker": flicker_gain(flicker[device], step),
        }
    return {
        "devices": result,
        "dt_dvbn": float(np.sum(gains[:, 0]) * step),
        "dt_dvbp": float(np.sum(gains[:, 1]) * step),
        "charge": charge,
        "stepped": needed_stepping,
        "trace_change": change,
    }


def held_include(lines, held):
    """Flattened devices plus a source on every net and the weighted sum of their currents."""
    text = list(lines)
    previous = "0"
    for k, (_, deck) in enumerate(held, start=1):
        total = "rate" if k == len(held) else f"sum{k}"
        text += [f"vh{k} {deck} 0 0",
                 f"hh{k} current{k} 0 vh{k} 1",
                 f"ew{k} {total} {previous} current{k} 0 0"]
        previous = total
    return "\n".join(text) + "\n"


def buffer_jitter(runs, cell, template, nets, target, inputs, bias, cycle=500e-12,
                  per_net=10, samples=40):
    """Edge jitter of a driven buffer at its ``target`` rise: thermal variance and flicker gains.

    The buffer is flattened into the deck so that kicks and holds reach its inner nets.
    Every kicked edge carries one kick, and every fourth edge none, for the baseline.
    """
    vdd = runs.bench.vdd
    level = vdd / 2
    lines, held = flatten(runs.netlist, cell, nets, cell[:3])
    _, devices = subcircuit(runs.netlist, cell)
    deck_net = dict(held)
    cone = [deck_net[net] for net in fan_in(devices, target, stop=inputs + BIAS)]
    flat = runs.generated(f"{cell}_flat.spice", "\n".join(lines) + "\n")
    delay = 200e-12
    timing = {"delay": delay, "width": cycle / 2 - 25e-12, "cycle": cycle}
    stimulus = {"vbn": bias[0], "vbp": bias[1], **timing}

    def transient(name, edges, kicks=()):
        runs.run(name, template, stimulus, {"stop": delay + edges * cycle}, kick_lines(kicks, KICK_CHARGE),
                 includes=(flat,))
        path = runs.folder / f"{name}.raw"
        (runs.folder / "buffer").replace(path)
        vectors = read_raw(path)
        rises = waveform.crossings(vectors["time"], vectors[f"v({nets[target]})"], level, "rise")
        return vectors, rises

    plain, rises = transient(f"{cell}_plain", 4)
    # each target rise belongs to the source edge that starts before it
    fall_delay = delay + 25e-12 + timing["width"]
    starts = sorted([(delay + k * cycle, delay) for k in range(5)]
                    + [(fall_delay + k * cycle, fall_delay) for k in range(5)])
    found = []
    for rise in rises[rises > delay + cycle]:
        start, first = [item for item in starts if item[0] < rise][-1]
        found.append((rise - start, first))
    if not found or len({first for _, first in found}) != 1:
        raise NoiseError(f"{cell}: the rises of {target} do not follow one source edge")
    lag = float(np.median([lag for lag, _ in found]))
    first_start = found[0][1]
    window = (-10e-12, lag + 15e-12)

    plan = []
    for n, net in enumerate(cone):
        for i in range(per_net):
            plan.append((net, window[0] + (i + 0.5 + n / len(cone)) / per_net * (window[1] - window[0])))
    plan = plan[::2] + plan[1::2]
    edges = []
    kicks = []
    index = 2
    for k, (net, offset) in enumerate(plan):
        if k % 3 == 0:
            index += 1
        edges.append(index)
        kicks.append((net, first_start + index * cycle + offset, 1 if k % 2 == 0 else -1))
        index += 1
    kicked, rises = transient(f"{cell}_kicks", index + 2, kicks)

    delays = {}
    for rise in rises:
        edge = int(round((rise - lag - first_start) / cycle))
        delays[edge] = rise - first_start - edge * cycle
    quiet = [delays[edge] for edge in range(2, index + 1) if edge not in edges and edge in delays]
    if len(quiet) < 3:
        raise NoiseError(f"{cell}: too few unkicked edges for a baseline")
    baseline = float(np.median(quiet))
    table = {net: ([], []) for net in cone}
    for edge, (net, time, sign) in zip(edges, kicks):
        if edge not in delays:
            raise NoiseError(f"{cell}: the edge kicked at {time:.4g} s gave no {target} rise")
        table[net][0].append(time - first_start - edge * cycle)
        table[net][1].append((delays[edge] - baseline) / (sign * KICK_CHARGE))

    # bias points over one unkicked edge of the plain run
    edge_start = first_start + 2 * cycle
    step = (window[1] - window[0]) / samples
    offsets = window[0] + (np.arange(samples) + 0.5) * step
    times = edge_start + offsets
    points = {"vbn": np.full(samples, bias[0]), "vbp": np.full(samples, bias[1])}
    for k, (_, net) in enumerate(held, start=1):
        points[f"level{k}"] = np.interp(times, plain["time"], plain[f"v({net})"])
        if net in table:
            x, y = (np.array(values) for values in table[net])
            order = np.argsort(x)
            points[f"weight{k}"] = np.interp(offsets, x[order], y[order], left=0.0, right=0.0)
        else:
            points[f"weight{k}"] = np.zeros(samples)
    write_raw(runs.folder / "points.raw", points)
    include = runs.generated(f"{cell}_held.spice", held_include(lines, held))
    runs.run(f"{cell}_held", "noise_buffer.sp", csparams={"nets": len(held)}, includes=(include,))

    names = [flat_name(cell[:3], name).lower() for name, device_nets, _ in devices if len(device_nets) == 4]
    result = {name: {"thermal": [], "flicker": []} for name in names}
    for j in range(samples):
        densities, strengths = device_noise(read_raw(runs.folder / f"point{j}"), names)
        for name in names:
            result[name]["thermal"].append(densities[name])
            result[name]["flicker"].append(strengths[name])
    thermal = sum(white_variance(item["thermal"], step) for item in result.values())
    flicker = {name: flicker_gain(item["flicker"], step) for name, item in result.items()}
    return {"thermal": thermal, "flicker": flicker, "lag": lag, "cone": cone,
            "table": {net: (list(x), list(y)) for net, (x, y) in table.items()}}


def nodesets(netlist, instances, vdd):
    """A .nodeset line for the inner nets of cells held at static logic levels (the band DAC's
    load): near VDD under p devices, else near 0.

    Without it every operating point of a stage with both stacks off needs source stepping,
    which costs ten times the noise analysis itself.
    """
    guesses = []
    for instance, cell in instances.items():
        ports, devices = subcircuit(netlist, cell)
        sides = {}
        for _, nets, rest in devices:
            if len(nets) != 4:
                continue
            for net in (nets[0], nets[2]):
                if net not in ports:
                    sides.setdefault(net, set()).add("pmos" in rest.lower())
        # a net that both a p and an n device drive is a gate's output (the mux's inner
        # inverters), whose level follows its input, so it gets no guess
        for net, side in sides.items():
            if len(side) == 1:
                level = vdd - 0.02 if True in side else 0.02
                guesses.append(f"v({instance}.{net.lower()})={level:.3f}")
    return [".nodeset " + " ".join(guesses)] if guesses else []


def bias_noise(runs, band, vctrl, fvbn, fvbp):
    """Frequency noise of the ring from the band DAC, the VCTRL path and the mirrors.

    ``fvbn`` and ``fvbp`` are the ring's frequency sensitivities to VBN and VBP (Hz/V).
    Returns the spectrum in Hz^2/Hz, the bias levels, their slopes against VCTRL, and each
    device's share of the density at 1 MHz.
    """
    params = {"vctrl": vctrl, "fvbn": fvbn, "fvbp": fvbp, **band_params(band)}
    runs.run("bias", "noise_bias.sp", params, lines=nodesets(runs.netlist, STAGES, runs.bench.vdd))
    log = runs.log("bias")
    levels = log_values(log, "bias", 2)[0]
    slopes = log_values(log, "slope", 2)[0]
    vectors = read_raw(runs.folder / "bias")
    frequency = vectors["frequency"]
    density = vectors["onoise_spectrum"] ** 2
    at = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    shares = {}
    for name, values in vectors.items():
        if name.startswith("onoise_") and name.count("_") == 1 and name != "onoise_spectrum":
            shares[name[len("onoise_"):]] = values[at] ** 2 / density[at]
    return {"frequency": frequency, "density": density, "vbn": levels[0], "vbp": levels[1],
            "dvbn": slopes[0], "dvbp": slopes[1], "shares": shares}


def pump_noise(runs, vctrl, vbn, vbp):
    """Pump current and the noise it puts into C1 while both switches are on."""
    vdd = runs.bench.vdd
    ports = ("VDD", "VSS", "UP", "UPB", "DN", "DNB", "TRIM0", "TRIM1", "CPEN", "PRESET", "VBN", "VBP",
             "VCTRL")
    include = runs.generated("cpump_bench.spice", wrapper(runs.netlist, "cpump", "cpump_bench", ports))
    runs.run("pump", "noise_pump.sp", {"vctrl": vctrl, "vbn": vbn, "vbp": vbp},
             {"supply": vdd, "half": vdd / 2}, includes=(include,))
    log = runs.log("pump")
    widths = log_values(log, "width", 2)[0]
    none, up, _, down = log_values(log, "current", 1)[:, 0]
    if not np.all(widths > 0):
        raise NoiseError(f"the detector gave no UP or DN pulse at zero error ({widths})")
    vectors = read_raw(runs.folder / "pump")
    frequency = vectors["frequency"]
    density = vectors["onoise_spectrum"] ** 2
    low, high = density[0], density[-1]
    f_low, f_high = frequency[0], frequency[-1]
    pink_part = max((low - high) / (1 / f_low - 1 / f_high), 0.0)
    return {
        "width": float(np.mean(widths)),
        "current": (abs(up - none) + abs(down - none)) / 2,
        "thermal": max(high - pink_part / f_high, 0.0),
        "flicker": pink_part,
    }


def loop_capacitor(cspread):
    """C1 from the top level: its value times cspread (F)."""
    text = (ROOT / "spice" / "brimdll.spice").read_text()
    match = re.search(r"^\s*c1\s+vctrl\s+vss\s+'?([0-9.]+)([fpn])\*cspread'?", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NoiseError("C1 between VCTRL and VSS is not found in spice/brimdll.spice")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2)] * cspread


def spectrum(frequency, density):
    """A one-sided density given on a grid, as a function, flat beyond its ends."""
    log_f = np.log(frequency)
    log_s = np.log(np.maximum(density, 1e-300))
    return lambda f: float(np.exp(np.interp(np.log(max(f, frequency[0])), log_f, log_s)))


# the budget

def free_running(offset, thermal, flicker, period):
    """Phase noise L (1/Hz) of the free ring from its period variance and flicker gain."""
    f0 = 1 / period
    return thermal * f0 ** 3 / offset ** 2 + flicker * f0 ** 4 / (2 * offset ** 3)


def phase_noise(density):
    """Phase noise L (1/Hz) of the 4.0 GHz clock from a one-sided timing density (s^2/Hz)."""
    return (2 * math.pi * FOUT) ** 2 * density / 2



def impulse_sensitivity(table, charge, period, points=200):
    """Gamma(x) of each ring node, normalised by the charge of its own rise (positive
    Gamma advances the edges)."""
    phase = (np.arange(points) + 0.5) / points
    result = {"phase": phase}
    for k, node in enumerate(RING_NODES):
        sensitivity = periodic_interpolate(*table[node], phase)
        result[node] = -2 * math.pi / period * charge[k] * sensitivity
    return result


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def budget(bench, band=None, vctrl=None, loop_gain=None):
    """Random jitter of the forwarded clock by source, an estimate from simulated
    sensitivities and device noise.

    ``bench`` is a brimdll.runner.Bench. Band and VCTRL for 4.0 GHz are found by a short
    tuning run unless given; the loop gain G comes from the measured gain, pump current and
    C1 unless given. Figures are rms over 100 kHz to 125 MHz at 4.0 GHz, in seconds.
    """
    started = cpu_seconds()
    runs = Runs(bench)
    band, vctrl, kvco, levels = tune(runs, band, vctrl)
    isf = ring_isf(runs, band, vctrl, levels)
    period = isf["period"]
    cycle, points = sample_cycle(isf, bench.vdd)
    stage = stage_noise(runs, isf, cycle, points)

    fvbn = -stage["dt_dvbn"] / period ** 2
    fvbp = -stage["dt_dvbp"] / period ** 2
    bias = bias_noise(runs, band, vctrl, fvbn, fvbp)
    kvco_isf = fvbn * bias["dvbn"] + fvbp * bias["dvbp"]
    if not kvco_isf > 0:
        raise NoiseError(f"the sensitivities give a gain of {kvco_isf / 1e9:.3f} GHz/V")
    calibration = kvco / kvco_isf

    pump = pump_noise(runs, vctrl, bias["vbn"], bias["vbp"])
    levels = (bias["vbn"], bias["vbp"])
    refbuf = buffer_jitter(runs, "refbuf", "noise_refbuf.sp",
                           {"VDD": "vdd", "VSS": "0", "IN": "refin", "REF": "ref", "REFCLK": "refclk",
                            "VBN": "vbn", "VBP": "vbp"}, "REF", ("IN",), levels)
    outbuf = buffer_jitter(runs, "outbuf", "noise_outbuf.sp",
                           {"VDD": "vdd", "VSS": "0", "IN": "fb", "OUT": "clkout"}, "OUT", ("IN",), levels)

    capacitor = loop_capacitor(bench.params.get("cspread", 1.0))
    per_coulomb = kvco / (capacitor * FOUT ** 2)
    if loop_gain is None:
        loop_gain = N * per_coulomb * pump["current"]
    if not 0 < loop_gain < 1:
        raise NoiseError(f"loop gain {loop_gain:.3f} is outside 0 to 1")

    devices = stage["devices"].values()
    thermal = sum(device["thermal"] for device in devices)
    starve = sum(device["flicker"] ** 2 for device in devices if device["starve"])
    switch = sum(device["flicker"] ** 2 for device in devices if not device["starve"])
    bias_period = spectrum(bias["frequency"], bias["density"] * calibration ** 2 * period ** 4)
    sources = {
        "ring_thermal": {"ring": white(thermal)},
        "ring_starve_flicker": {"ring": pink(starve)},
        "ring_switch_flicker": {"ring": pink(switch)},
        "bias": {"ring": lambda nu: FOUT / 2 * bias_period(nu * FOUT)},
        "pump": {"pump": combined(white(per_coulomb ** 2 * pump["thermal"] / 2 * pump["width"]),
                                  pink(per_coulomb ** 2 * pump["width"] ** 2 * pump["flicker"]))},
        "refbuf": {"ref": combined(white(refbuf["thermal"]),
                                   pink(sum(k ** 2 for k in refbuf["flicker"].values())))},
        "outbuf": {"edge": combined(white(outbuf["thermal"]),
                                    pink(sum(k ** 2 for k in outbuf["flicker"].values())))},
    }

    frequency = np.geomspace(BAND[0], BAND[1], 121)
    densities = {name: output_spectrum(frequency, loop_gain, **source) for name, source in sources.items()}
    jitter = {name: math.sqrt(integrate(frequency, density, *BAND)) for name, density in densities.items()}
    total = np.sum(list(densities.values()), axis=0)

    reaching = {"ring": combined(*(source.get("ring") for source in sources.values())),
                "ref": sources["refbuf"]["ref"], "pump": sources["pump"]["pump"]}
    detector = detector_jitter(loop_gain, **reaching)
    ring_only = combined(*(sources[name]["ring"] for name in sources if name.startswith("ring")))
    at_detector = {"ring": detector_jitter(loop_gain, ring=ring_only),
                   "bias": detector_jitter(loop_gain, ring=sources["bias"]["ring"]),
                   "refbuf": detector_jitter(loop_gain, ref=sources["refbuf"]["ref"]),
                   "pump": detector_jitter(loop_gain, pump=sources["pump"]["pump"])}

    ring = math.hypot(jitter["ring_thermal"], jitter["ring_starve_flicker"], jitter["ring_switch_flicker"])
    flicker = math.hypot(jitter["ring_starve_flicker"], jitter["ring_switch_flicker"])
    result = {
        "jitter_ps": math.sqrt(integrate(frequency, total, *BAND)) * 1e12,
        "detector_jitter_ps": detector * 1e12,
        **{f"detector_{name}_ps": value * 1e12 for name, value in at_detector.items()},
        "jitter_ring_ps": ring * 1e12,
        "jitter_ring_thermal_ps": jitter["ring_thermal"] * 1e12,
        "jitter_ring_flicker_ps": flicker * 1e12,
        "jitter_ring_starve_flicker_ps": jitter["ring_starve_flicker"] * 1e12,
        "jitter_refbuf_ps": jitter["refbuf"] * 1e12,
        "jitter_bias_ps": jitter["bias"] * 1e12,
        "jitter_pump_ps": jitter["pump"] * 1e12,
        "jitter_pump_bias_ps": math.hypot(jitter["bias"], jitter["pump"]) * 1e12,
        "jitter_outbuf_ps": jitter["outbuf"] * 1e12,
        "period_jitter_fs": math.sqrt(thermal) * 1e15,
        "ring_free_1mhz_dbc": 10 * math.log10(free_running(1e6, thermal, starve + switch, period)),
        "phase_noise_1mhz_dbc": 10 * math.log10(phase_noise(np.interp(1e6, frequency, total))),
        "loop_gain": loop_gain,
        "kvco_ghz_per_v": kvco / 1e9,
        "kvco_isf_ratio": kvco_isf / kvco,
        "band": band,
        "vctrl_v": vctrl,
        "noise_cpu_s": cpu_seconds() - started,
    }
    result["isf"] = impulse_sensitivity(isf["table"], stage["charge"], period)
    with open(runs.folder / "gamma.csv", "w") as out:
        grid = result["isf"]["phase"]
        out.write("phase," + ",".join(RING_NODES) + "\n")
        for j, phase in enumerate(grid):
            out.write(f"{phase:.4f}," + ",".join(f"{result['isf'][node][j]:.5f}" for node in RING_NODES) + "\n")
    result["spectra"] = {"frequency": frequency, **densities}
    result["details"] = {"isf": isf, "stage": stage, "bias": bias, "pump": pump, "refbuf": refbuf,
                         "outbuf": outbuf, "capacitor": capacitor, "cycle": cycle, "points": points}
    return result


# script

FIGURES = ("jitter_ps", "detector_jitter_ps", "detector_ring_ps", "detector_bias_ps",
           "detector_refbuf_ps", "detector_pump_ps", "jitter_ring_ps", "jitter_ring_thermal_ps",
           "jitter_ring_flicker_ps", "jitter_ring_starve_flicker_ps", "jitter_refbuf_ps",
           "jitter_bias_ps", "jitter_pump_ps", "jitter_pump_bias_ps", "jitter_outbuf_ps",
           "period_jitter_fs", "ring_free_1mhz_dbc", "phase_noise_1mhz_dbc", "loop_gain",
           "kvco_ghz_per_v", "kvco_isf_ratio", "noise_cpu_s")

LABELS = {"ring_thermal": "ring, thermal", "ring_starve_flicker": "ring, starve devices' flicker",
          "ring_switch_flicker": "ring, switches' flicker", "bias": "band DAC and VCTRL path",
          "pump": "charge pump", "refbuf": "reference buffer", "outbuf": "output buffer"}


def local_environment(corner):
    """The signoff environment of one corner for a run outside signoff: header and netlist
    made here from the locked corner table, the kit's models and the netlisted cells."""
    limits = tomllib.loads((ROOT / "signoff" / "brimdll.limits.toml").read_text())
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if corner not in corners:
        raise NoiseError(f"corner {corner} is not in signoff/brimdll.limits.toml")
    entry = corners[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = ROOT / "build" / "noise" / corner
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    header = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    header += [f".param {name}={value}" for name, value in entry["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        schematic = ROOT / "xschem" / f"{cell}.sch"
        if not path.exists() or path.stat().st_mtime < schematic.stat().st_mtime:
            raise NoiseError(f"{path} is missing or older than its schematic: run make netlist")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": corner,
               "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"]), "PDK_ROOT": pdk}
    environ.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in entry["params"].items()})
    return runner.bench_from_environment(environ)


def plot(result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spectra = result["spectra"]
    frequency = spectra["frequency"]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100)
    total = np.zeros(len(frequency))
    for name, label in LABELS.items():
        density = spectra[name]
        total += density
        axes.semilogx(frequency, 10 * np.log10(phase_noise(density)), label=label, linewidth=1.2)
    axes.semilogx(frequency, 10 * np.log10(phase_noise(total)), "k--", label="total", linewidth=1)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"brimdll schematic at {corner}: phase noise by source, "
                   f"{result['jitter_ps']:.2f} ps rms from 100 kHz to 125 MHz\n"
                   "estimate from simulated sensitivities and device noise (ngspice 45, ASAP7)",
                   fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=3, frameon=False)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="FILE", help="write the phase noise by source as a PNG")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--band", type=int, help="band code, with --vctrl, in place of the tuning")
    parser.add_argument("--vctrl", type=float, help="VCTRL in volts, with --band")
    arguments = parser.parse_args(argv)
    if (arguments.band is None) != (arguments.vctrl is None):
        parser.error("--band and --vctrl go together")

    try:
        if arguments.corner:
            bench = local_environment(arguments.corner)
        else:
            bench = runner.bench_from_environment()
        result = budget(bench, arguments.band, arguments.vctrl)
    except (NoiseError, runner.RunError, ValueError) as problem:
        print(f"noise budget failed: {problem}", file=sys.stderr)
        return 1

    details = result["details"]
    print(f"# {bench.corner}: band {result['band']}, VCTRL {result['vctrl_v']:.4f} V, "
          f"{1e-9 / details['isf']['period']:.4f} GHz free-running", file=sys.stderr)
    print(f"# kicks: largest step {details['isf']['peak'] * 1e12:.3f} ps, "
          f"fit residual {details['isf']['residual'] * 1e15:.1f} fs", file=sys.stderr)
    stage = details["stage"]
    print(f"# held points: inner nets moved {stage['trace_change'] * 1e3:.1f} mV at most over the last "
          f"traced cycle; {len(stage['stepped'])} of {len(details['cycle'])} needed gmin or source stepping"
          + (f" (points {' '.join(str(j) for j in stage['stepped'])})" if stage["stepped"] else ""),
          file=sys.stderr)
    print(f"# pump: {details['pump']['current'] * 1e6:.1f} uA, pulses {details['pump']['width'] * 1e12:.1f} ps; "
          f"C1 {details['capacitor'] * 1e12:.3f} pF", file=sys.stderr)
    shares = sorted(details["bias"]["shares"].items(), key=lambda item: -item[1])[:6]
    print("# band DAC shares at 1 MHz: " + ", ".join(f"{name} {100 * share:.0f} %" for name, share in shares),
          file=sys.stderr)
    for node in RING_NODES:
        gamma = result["isf"][node]
        print(f"# {node}: Gamma rms {np.sqrt(np.mean(gamma ** 2)):.3f}, Gamma dc {np.mean(gamma):+.3f}, "
              f"charge per rise {details['stage']['charge'][RING_NODES.index(node)] * 1e15:.1f} fC",
              file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {result[name]:.4g}")
    if arguments.plot:
        plot(result, arguments.plot, bench.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
