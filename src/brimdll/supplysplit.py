"""A copy of the SPICE levels above the leaf cells with each leaf instance on its own supply net."""

from dataclasses import dataclass, field

from brimdll.fins import NetlistError, logical_lines

SUFFIX = "_split"


@dataclass
class Level:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def read_levels(text, source):
    """Every .subckt of a level netlist as its ports and its element lines, by lower-case name."""
    levels = {}
    level = None
    for number, line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if level is not None or len(tokens) < 2:
                raise NetlistError(f"{source}:{number}: misplaced .subckt")
            level = Level(tokens[1].lower(), tokens[2:])
        elif head == ".ends":
            if level is None:
                raise NetlistError(f"{source}:{number}: .ends outside a subcircuit")
            levels[level.name] = level
            level = None
        elif level is not None:
            level.lines.append((f"{source}:{number}", tokens))
    if level is not None:
        raise NetlistError(f"{source}: subcircuit {level.name} has no .ends")
    return levels


def supply_paths(levels, name, supply="VDD"):
    """Leaf instances under a level in netlist order, as (path, leaf cell) pairs."""
    level = levels[name]
    if supply.lower() not in (port.lower() for port in level.ports):
        raise NetlistError(f"subcircuit {name} has no port {supply}")
    paths = []
    for where, tokens in level.lines:
        touches = any(token.lower() == supply.lower() for token in tokens[1:])
        if tokens[0][0].lower() != "x":
            if touches:
                raise NetlistError(f"{where}: {tokens[0]} on {supply} belongs to no instance")
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        cell = nodes[-1].lower()
        if not any(node.lower() == supply.lower() for node in nodes[:-1]):
            raise NetlistError(f"{where}: instance {tokens[0]} is not on {supply}")
        if cell in levels:
            paths += [(f"{tokens[0]}.{path}", leaf)
                      for path, leaf in supply_paths(levels, cell, supply)]
        else:
            paths.append((tokens[0], cell))
    return paths


def net(path, supply="VDD"):
    return f"{supply}_{path.replace('.', '_')}"


def split_text(levels, top, supply="VDD"):
    """Deck text of every level under ``top`` renamed NAME_split, each leaf on its own supply.

    The supply port of a level becomes one port for each leaf below it, named after the leaf's
    path (VDD_xring_xmux), in the order of supply_paths(), and the other ports keep their order.
    """
    written = []
    out = []

    def write(name):
        if name in written:
            return
        written.append(name)
        level = levels[name]
        paths = supply_paths(levels, name, supply)
        ports = []
        for port in level.ports:
            if port.lower() == supply.lower():
                ports += [net(path, supply) for path, _ in paths]
            else:
                ports.append(port)
        body = []
        for _, tokens in level.lines:
            if tokens[0][0].lower() != "x":
                body.append(" ".join(tokens))
                continue
            nodes = [token for token in tokens[1:] if "=" not in token]
            cell = nodes[-1].lower()
            if cell in levels:
                write(cell)
                inner = [net(f"{tokens[0]}.{path}", supply)
                         for path, _ in supply_paths(levels, cell, supply)]
                cell_name = cell + SUFFIX
            else:
                inner = [net(tokens[0], supply)]
                cell_name = nodes[-1]
            connected = []
            for node in nodes[:-1]:
                connected += inner if node.lower() == supply.lower() else [node]
            extra = [token for token in tokens[1:] if "=" in token]
            body.append(" ".join([tokens[0], *connected, cell_name, *extra]))
        out.append("\n".join([f".subckt {name}{SUFFIX} {' '.join(ports)}", *body,
                              f".ends {name}{SUFFIX}"]))

    if top not in levels:
        raise NetlistError(f"no level {top}")
    write(top)
    return "\n\n".join(out) + "\n"


def block_sum(block_amps, total_amps, tolerance):
    """Sum of the blocks' supply currents, checked against the total within a relative tolerance.

    Every block must draw current (a positive value) and so must the whole, so a swapped sign
    fails as well as a block left out.
    """
    if not block_amps:
        raise ValueError("no block currents")
    for name, amps in block_amps.items():
        if not amps > 0:
            raise ValueError(f"block {name} draws {amps} A from the supply")
    if not total_amps > 0:
        raise ValueError(f"the supply delivers {total_amps} A")
    summed = sum(block_amps.values())
    share = summed / total_amps - 1
    if abs(share) > tolerance:
        raise ValueError(f"the blocks draw {summed:.6g} A against {total_amps:.6g} A in all,"
                         f" {100 * share:+.2f} % against the {100 * tolerance:g} % allowed")
    return summed, share
