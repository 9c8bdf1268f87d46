"""CPU time of a sign-off run by bench, corner and group, from the cpu_minutes each bench prints."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes\s*=\s*(\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# the sign-off's groups and their budgets in CPU-minutes (the architecture, section 5)
BUDGETS = {"spec": 180.0, "faults": 30.0}


class CpuTimeError(Exception):
    pass


def log_minutes(path):
    """The last cpu_minutes figure of one bench log."""
    text = Path(path).read_text(errors="replace")
    found = FIGURE.findall(text)
    if not found:
        raise CpuTimeError(f"{path}: no cpu_minutes line")
    if not NUMBER.fullmatch(found[-1]) or float(found[-1]) < 0:
        raise CpuTimeError(f"{path}: cpu_minutes is not a time ({found[-1]})")
    return float(found[-1])


def collect(run_folder):
    """Rows of (group, run, bench, corner, minutes) for every bench log of a sign-off run.

    The specification's group is spec/BENCH/CORNER/command.log. Each planted fault reruns its
    row in faults/NAME/run, and a clean rerun, where the sign-off makes one, lies beside it.
    """
    run_folder = Path(run_folder)
    rows = []
    for log in sorted((run_folder / "spec").glob("**/command.log")):
        parts = log.relative_to(run_folder / "spec").parts[:-1]
        rows.append(("spec", "", parts[0], "/".join(parts[1:]) or "-", log_minutes(log)))
    for log in sorted((run_folder / "faults").glob("*/run/spec/**/command.log")):
        parts = log.relative_to(run_folder / "faults").parts
        bench_parts = parts[3:-1]
        rows.append(("faults", parts[0], bench_parts[0], "/".join(bench_parts[1:]) or "-",
                     log_minutes(log)))
    if not any(group == "spec" for group, *_ in rows):
        raise CpuTimeError(f"{run_folder}: no bench log under spec/")
    return rows


def totals(rows):
    """CPU-minutes by group."""
    sums = {}
    for group, _, _, _, minutes in rows:
        sums[group] = sums.get(group, 0.0) + minutes
    return sums


def report(rows):
    lines = ["group   run                                    bench       corner   CPU-minutes"]
    for group, run, bench, corner, minutes in rows:
        lines.append(f"{group:<7} {run or '-':<38} {bench:<11} {corner:<8} {minutes:8.2f}")
    for group, minutes in totals(rows).items():
        budget = BUDGETS.get(group)
        against = f" (budget {budget:.0f})" if budget is not None else ""
        lines.append(f"total {group}: {minutes:.1f} CPU-minutes{against}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m brimdll.cputime RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(collect(argv[0])))
    except (CpuTimeError, OSError) as problem:
        print(f"cputime: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
