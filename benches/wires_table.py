#!/usr/bin/env python3
"""Doubled-wire study: every row's figure and margin at 1x and 2x wire loads, as a CSV table."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("tuning", "divider", "lock", "duty", "model", "compare", "offset", "selwindow", "ripple")
CORNERS = ("tt", "ss", "ff")
WSCALE = 2.0
MOVE_SHARE = 1 / 3
COLUMNS = ("row", "corner", "bench", "limit", "unit", "value_1x", "margin_1x", "run_1x",
           "value_2x", "margin_2x", "run_2x", "status_2x", "margin_moved")
GENERATOR = "# written by benches/wires_table.py from the doubled-wire runs; do not edit"

# benches that no wire load bears on, and why
NOT_REACHED = {
    "logic": "logic bench on the fitted model, not wire-dependent",
    "firmware": "bring-up code on the fitted model, not wire-dependent",
    "flow": "logic flow with its own Liberty timing, not wire-dependent",
}


class TableError(Exception):
    pass


def spec_rows(*configs):
    """Every [[spec]] row of the configurations, in order, with its bench and corners."""
    rows = []
    for config in configs:
        try:
            data = tomllib.loads(Path(config).read_text())
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise TableError(f"{config}: {problem}") from None
        for spec in data.get("spec", []):
            if "." not in spec.get("figure", ""):
                raise TableError(f"{config}: row {spec.get('name')!r} has no bench.figure")
            rows.append({
                "name": spec["name"],
                "bench": spec["figure"].split(".")[0],
                "min": spec.get("min"),
                "max": spec.get("max"),
                "unit": spec.get("unit", ""),
                "corners": tuple(spec.get("corners", CORNERS)),
                "stretch": bool(spec.get("stretch", False)),
                "about": spec.get("about", ""),
            })
    return rows


def read_values(path):
    """Figures of a sign-off run's values.csv, keyed by (row, corner)."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise TableError(f"{path}: {problem}") from None
    values = {}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise TableError(f"{path}: no row, where and value columns")
    for line in reader:
        # a run with --at names its corner "tt wscale=2.0"
        corner = line["where"].split()[0] if line["where"] else ""
        try:
            values[line["row"], corner] = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: garbled value {line['value']!r} of row {line['row']}") from None
    return values


def read_judgements(path, rows):
    """The Status column of a run's table.md (met, missed, ...), keyed by row name.

    The table names a row by its description, so the rows' descriptions map it back.
    """
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise TableError(f"{path}: {problem}") from None
    names = {row["about"]: row["name"] for row in rows if row["about"]}
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if not lines:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: no Row and Status columns")
    judgements = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: unreadable line {line!r}")
        row = cells[header.index("Row")]
        if row not in names:
            raise TableError(f"{path}: row {row!r} is not in the configuration")
        judgements[names[row]] = cells[header.index("Status")].split()[0]
    return judgements


def read_status(path):
    """Exit status and seconds that the make rule wrote for one run."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise TableError(f"{path}: the run has not been made") from None
    found = re.fullmatch(r"exit=(\d+) seconds=(\d+)\s*", text)
    if not found:
        raise TableError(f"{path}: garbled status {text.strip()!r}")
    return int(found[1]), int(found[2])


def check_wscale(folder, bench, corner):
    """The run's deck header must set wscale to 2; a run at other loads is not the study."""
    headers = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*/header.spice"))
    if not headers:
        raise TableError(f"{folder}: no header.spice for {bench} at {corner}")
    for header in headers:
        found = re.search(r"^\.param\s+wscale\s*=\s*([0-9.eE+-]+)\s*$", header.read_text(), re.M)
        if not found or float(found[1]) != WSCALE:
            raise TableError(f"{header}: wscale is not {WSCALE}")


def margin(row, value):
    """Distance from the limit on the passing side, in the row's unit; None without a limit."""
    if value is None:
        return None
    if row["max"] is not None:
        return row["max"] - value
    if row["min"] is not None:
        return value - row["min"]
    return None


def moved(first, second):
    """True when the margin moves by more than a third of the 1x margin."""
    if first is None or second is None:
        return None
    if first == 0:
        return second != 0
    return abs(second - first) > MOVE_SHARE * abs(first)


def limit_text(row):
    if row["max"] is not None:
        return f"<= {row['max']:g}"
    if row["min"] is not None:
        return f">= {row['min']:g}"
    return ""


def worst(rows_of_one_spec):
    """The table line of the worst 2x figure over corners: the least margin."""
    judged = [line for line in rows_of_one_spec if line["margin_2x"] != ""]
    if not judged:
        return None
    return min(judged, key=lambda line: float(line["margin_2x"]))


def number(value):
    return "" if value is None else f"{value:.6g}"


def build(rows, reference, runs):
    """Table lines, one per row and corner of the study's benches, and the not-reached rows.

    Met or missed at 2x is the run's own judgement from its table.md.
    """
    reference = Path(reference)
    runs = Path(runs)
    first = read_values(reference / "spec" / "values.csv")
    lines = []
    folders = {}
    for row in rows:
        if row["bench"] not in BENCHES:
            lines.append({"row": row["name"], "corner": "", "bench": row["bench"],
                          "limit": limit_text(row), "unit": row["unit"],
                          "status_2x": NOT_REACHED.get(row["bench"], "no transistor bench")})
            continue
        for corner in row["corners"]:
            key = (row["bench"], corner)
            if key not in folders:
                folder = runs / f"{row['bench']}-{corner}"
                status, seconds = read_status(runs / f"{row['bench']}-{corner}.status")
                values_file = folder / "spec" / "values.csv"
                if values_file.exists():
                    check_wscale(folder, row["bench"], corner)
                    second = read_values(values_file)
                    judged = read_judgements(folder / "spec" / "table.md", rows)
                else:
                    second, judged = {}, {}
                folders[key] = (folder.name, status, second, judged)
            run_name, status, second, judged = folders[key]

            value_1x = first.get((row["name"], corner))
            value_2x = second.get((row["name"], corner))
            if value_1x is None and not row["stretch"]:
                raise TableError(f"{reference}: no 1x figure of {row['name']} at {corner}")
            margin_1x = margin(row, value_1x)
            margin_2x = margin(row, value_2x)
            if value_2x is None:
                state = f"crashed (exit {status})" if status else "no figure"
            elif row["name"] not in judged:
                raise TableError(f"{runs / run_name}: table.md does not judge {row['name']}")
            else:
                state = judged[row["name"]]
            shifted = moved(margin_1x, margin_2x)
            lines.append({
                "row": row["name"], "corner": corner, "bench": row["bench"],
                "limit": limit_text(row), "unit": row["unit"],
                "value_1x": number(value_1x), "margin_1x": number(margin_1x),
                "run_1x": f"{reference.name}/spec/{row['bench']}/{corner}" if value_1x is not None else "",
                "value_2x": number(value_2x), "margin_2x": number(margin_2x),
                "run_2x": run_name, "status_2x": state,
                "margin_moved": "" if shifted is None else ("yes" if shifted else "no"),
            })
    return lines


def write(lines, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as stream:
        stream.write(GENERATOR + "\n")
        writer = csv.DictWriter(stream, COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", required=True,
                        help="folder of a whole sign-off run at 1x wire loads (make test)")
    parser.add_argument("--runs", default="build/wires", help="folder of the 2x runs")
    parser.add_argument("--out", default="doc/wire_loads.csv")
    parser.add_argument("--config", nargs="+",
                        default=[ROOT / "signoff/brimdll.limits.toml", ROOT / "signoff/brimdll.toml"])
    args = parser.parse_args(argv)
    try:
        rows = spec_rows(*args.config)
        lines = build(rows, args.reference, args.runs)
    except TableError as problem:
        print(f"wires_table: {problem}", file=sys.stderr)
        return 1
    write(lines, args.out)

    by_row = {}
    for line in lines:
        if line.get("corner"):
            by_row.setdefault(line["row"], []).append(line)
    for name, group in by_row.items():
        line = worst(group)
        figures = [item for item in group if item["value_2x"] != ""]
        if line is None and figures:
            spread = ", ".join(f"{item['value_2x']} at {item['corner']}" for item in figures)
            print(f"{name}: {spread} {group[0]['unit']} at 2x, no limit")
        elif line is None:
            states = ", ".join(f"{item['corner']} {item['status_2x']}" for item in group)
            print(f"{name}: no 2x figure ({states})")
        else:
            print(f"{name}: worst at 2x {line['value_2x']} {line['unit']} at {line['corner']},"
                  f" margin {line['margin_2x']} against {line['margin_1x']} at 1x")
    return 0


if __name__ == "__main__":
    sys.exit(main())
