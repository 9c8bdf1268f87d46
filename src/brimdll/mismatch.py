"""Threshold mismatch draws written into a netlist in which every instance has its own devices."""

import math
import re
import zlib
from dataclasses import dataclass, field

import numpy as np

SHIFT = "delvtrand"


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    header: str
    lines: list = field(default_factory=list)


@dataclass
class Draw:
    path: str
    nfin: int
    sigma: float
    shift: float


def threshold_sigma(sigvt1, nfin):
    """Threshold sigma of an ``nfin``-fin device, given that of a one-fin device."""
    if not nfin >= 1:
        raise NetlistError(f"a device needs at least one fin, not {nfin}")
    if not sigvt1 >= 0 or not math.isfinite(sigvt1):
        raise NetlistError(f"the one-fin sigma must be finite and not negative, not {sigvt1}")
    return sigvt1 / math.sqrt(nfin)


def standard_normal(seed, path):
    """One standard normal number that depends on the seed and the device's path alone.

    Each device gets its own generator, so adding or reordering devices leaves every other
    device's draw as it was.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise NetlistError(f"a seed is a whole number from 0 up, not {seed!r}")
    key = zlib.crc32(path.lower().encode())
    return float(np.random.default_rng([int(seed), key]).standard_normal())


def logical_lines(text):
    """Netlist lines with continuations joined and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has no line to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subcircuits(text):
    """Subcircuits of a netlist by lower-case name; text outside them is ignored."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} is defined inside {current.name}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports, line)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            if current.name in subcircuits:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def instance_target(line):
    """Subcircuit name of an instance line: its last word that sets no parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance line without nodes or subcircuit: {line}")
    return words[-1].lower()


def fin_count(line):
    """Fins of a device line; a multiplier other than 1 is refused, since it would hide devices."""
    multiplier = re.search(r"\bm\s*=\s*(\S+)", line, re.IGNORECASE)
    if multiplier and multiplier.group(1) != "1":
        raise NetlistError(f"device with m={multiplier.group(1)}: {line}")
    match = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE)
    if not match:
        raise NetlistError(f"device without nfin: {line}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise NetlistError(f"device with a garbled fin count: {line}") from None
    if value != int(value) or value < 1:
        raise NetlistError(f"device with a fin count of {value}: {line}")
    return int(value)


def with_draws(text, tops, seed, sigvt1):
    """Netlist in which every device under the ``tops`` has its own threshold shift.

    The subcircuits named in ``tops`` keep their names, so a deck that instantiates each of them
    once needs no change. Every instance below them points at a copy of its subcircuit named
    after its place in the hierarchy (the ring's second stage becomes csinv__ring_xinv2). Each
    device (an N line, BSIM-CMG) gets ``delvtrand`` drawn with sigma = sigvt1 / sqrt(nfin); a
    seed of None writes the nominal netlist with every shift at zero. Returns the netlist text
    and the list of draws.
    """
    library = parse_subcircuits(text)
    tops = [top.lower() for top in tops]
    if len(set(tops)) != len(tops):
        raise NetlistError(f"a top subcircuit repeats: {tops}")
    written = []
    draws = []

    def copy(name, new_name, path):
        if name not in library:
            raise NetlistError(f"subcircuit {name} is not in the netlist ({'/'.join(path)})")
        subcircuit = library[name]
        header = subcircuit.header.split()
        body = [" ".join([header[0], new_name] + header[2:])]
        for line in subcircuit.lines:
            kind = line[0].lower()
            if kind == "x":
                target = instance_target(line)
                child_path = path + [line.split()[0].lower()]
                child_name = f"{target}__{'_'.join(child_path)}"
                copy(target, child_name, child_path)
                words = line.split()
                index = max(i for i, word in enumerate(words) if word.lower() == target)
                words[index] = child_name
                body.append(" ".join(words))
            elif kind == "n":
                if re.search(rf"\b{SHIFT}\s*=", line, re.IGNORECASE):
                    raise NetlistError(f"device already carries {SHIFT}: {line}")
                device_path = "/".join(path + [line.split()[0].lower()])
                nfin = fin_count(line)
                sigma = threshold_sigma(sigvt1, nfin)
                shift = 0.0 if seed is None else sigma * standard_normal(seed, device_path)
                draws.append(Draw(device_path, nfin, sigma, shift))
                body.append(f"{line} {SHIFT}={shift:.6e}")
            elif kind == "m":
                raise NetlistError(f"M device in an ASAP7 netlist, which must use N: {line}")
            else:
                body.append(line)
        body.append(f".ends {new_name}")
        written.append("\n".join(body))

    for top in tops:
        copy(top, top, [top])
    return "\n\n".join(written) + "\n", draws
