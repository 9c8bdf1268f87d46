"""Fin count and capacitance of a SPICE hierarchy, for the datasheet's area table."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = r"(\d+(?:\.\d*)?|\.\d+)([fpnum]?)"

# a wire load scales with wscale, a designed capacitor only with cspread
WIRE_VALUE = re.compile(rf"'?{NUMBER}\*wscale\*cspread'?", re.IGNORECASE)
DESIGN_VALUE = re.compile(rf"'?{NUMBER}\*cspread'?", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Cell:
    name: str
    source: str
    fins: int = 0
    devices: int = 0
    capacitance: float = 0.0
    wire_capacitance: float = 0.0
    resistors: int = 0
    instances: list = field(default_factory=list)


@dataclass
class Total:
    fins: int = 0
    devices: int = 0
    capacitance: float = 0.0
    wire_capacitance: float = 0.0
    resistors: int = 0

    def add(self, other):
        self.fins += other.fins
        self.devices += other.devices
        self.capacitance += other.capacitance
        self.wire_capacitance += other.wire_capacitance
        self.resistors += other.resistors


def logical_lines(text):
    """Lines with their continuations joined and comments dropped, with the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def capacitor_value(text, where):
    for pattern, wire in ((WIRE_VALUE, True), (DESIGN_VALUE, False)):
        match = pattern.fullmatch(text)
        if match:
            return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0), wire
    raise NetlistError(f"{where}: capacitor value {text!r} is neither a wire load nor a"
                       " designed capacitor scaled by cspread")


def read_cells(text, source):
    """Every .subckt of one netlist, by lower-case name."""
    cells = {}
    cell = None
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside {cell.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            cell = Cell(tokens[1].lower(), source)
        elif head == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if cell.name in cells:
                raise NetlistError(f"{where}: subcircuit {cell.name} is defined twice")
            cells[cell.name] = cell
            cell = None
        elif head.startswith("."):
            continue
        elif cell is None:
            raise NetlistError(f"{where}: element {tokens[0]} outside a subcircuit")
        else:
            add_element(cell, tokens, where)
    if cell is not None:
        raise NetlistError(f"{source}: subcircuit {cell.name} has no .ends")
    return cells


def add_element(cell, tokens, where):
    kind = tokens[0][0].lower()
    if kind in "nm":
        sizes = [token for token in tokens[1:] if token.lower().startswith("nfin=")]
        if len(sizes) != 1 or len(tokens) < 6:
            raise NetlistError(f"{where}: device {tokens[0]} needs four nodes, a model and one nfin")
        value = sizes[0].split("=", 1)[1]
        if not value.isdigit() or int(value) < 1:
            raise NetlistError(f"{where}: device {tokens[0]} has nfin={value}")
        if any(token.lower().startswith("m=") and token[2:] != "1" for token in tokens):
            raise NetlistError(f"{where}: device {tokens[0]} has a multiplier")
        cell.fins += int(value)
        cell.devices += 1
    elif kind == "x":
        nodes = [token for token in tokens[1:] if "=" not in token]
        if len(nodes) < 2:
            raise NetlistError(f"{where}: instance {tokens[0]} names no subcircuit")
        if any("=" in token and token.lower().startswith("m=") for token in tokens):
            raise NetlistError(f"{where}: instance {tokens[0]} has a multiplier")
        cell.instances.append((tokens[0], nodes[-1].lower()))
    elif kind == "c":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: capacitor {tokens[0]} has no value")
        farads, wire = capacitor_value(tokens[3], where)
        if wire:
            cell.wire_capacitance += farads
        else:
            cell.capacitance += farads
    elif kind == "r":
        cell.resistors += 1
    else:
        raise NetlistError(f"{where}: element {tokens[0]} is not counted")


def read_netlists(paths):
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        for name, cell in read_cells(path.read_text(), str(path)).items():
            if name in cells:
                raise NetlistError(f"subcircuit {name} is defined in {cells[name].source}"
                                   f" and in {path}")
            cells[name] = cell
    return cells


def total(cells, name, trail=()):
    """The cell's own devices and capacitors plus those of every instance below it."""
    if name not in cells:
        raise NetlistError(f"subcircuit {name} is used but not defined")
    if name in trail:
        raise NetlistError(f"subcircuit {name} contains itself")
    cell = cells[name]
    result = Total(cell.fins, cell.devices, cell.capacitance, cell.wire_capacitance,
                   cell.resistors)
    for _, child in cell.instances:
        result.add(total(cells, child, trail + (name,)))
    return result


def placements(cells, name, trail=()):
    """How many times each cell is placed under a cell, the cell itself once."""
    if name not in cells:
        raise NetlistError(f"subcircuit {name} is used but not defined")
    if name in trail:
        raise NetlistError(f"subcircuit {name} contains itself")
    counts = {name: 1}
    for _, child in cells[name].instances:
        for inner, count in placements(cells, child, trail + (name,)).items():
            counts[inner] = counts.get(inner, 0) + count
    return counts
