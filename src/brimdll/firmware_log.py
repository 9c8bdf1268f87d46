"""Reading the firmware harness's output: calls, checks and results of each bring-up case."""

import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORD = r"[A-Za-z0-9_.()\-, ]+?"
DONE = "RUN_DONE"

CASE = re.compile(r"^CASE (\S+) (\S+)$")
CALL = re.compile(rf"^CALL (\S+) (\S+) ({WORD}) (\w+) expected (\w+)$")
FAIL = re.compile(r"^FAIL (\S+) (\S+): (.+)$")
STATUS = re.compile(r"^STATUS (\S+) (\S+) ([0-9a-f]{2})$")
CASE_END = re.compile(
    rf"^CASE_END (\S+) (\S+) (pass|fail) sim_us=({NUMBER}) wall_s=({NUMBER}) lock_us=({NUMBER})"
    r" band=(\d+)$")
TOTAL = re.compile(r"^(cases|failures) = (\d+)$")
SIMULATOR = re.compile(r"^(?:\[\d+\] )?%(Error|Warning|Fatal)\b")
# Verilator's note that an $error did not stop the run, printed under the error itself
STOP_IGNORED = re.compile(r"^-Info: .*\$stop, ignored due to \+verilator\+error\+limit$")


class FirmwareLogError(Exception):
    pass


@dataclass
class Case:
    name: str
    calls: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    status: int | None = None
    passed: bool = False
    sim_us: float = 0.0
    wall_s: float = 0.0
    lock_us: float | None = None
    band: int = -1


@dataclass
class Run:
    set_name: str
    cases: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def parse_run(text, set_name):
    """One harness run of one parameter set. A line that is none of the harness's own, a run
    that did not reach RUN_DONE, a case left open or totals that disagree raise FirmwareLogError.
    Simulator errors and warnings count as failures."""
    run = Run(set_name)
    current = None
    totals = {}
    done = False

    def fail(number, why):
        raise FirmwareLogError(f"{set_name} line {number}: {why}")

    def in_case(number, found):
        if found.group(1) != set_name:
            fail(number, f"set {found.group(1)}, expected {set_name}")
        if current is None or found.group(2) != current.name:
            fail(number, f"{found.group(0)!r} outside its case")

    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if done:
            fail(number, f"text after {DONE}: {line!r}")
        if line.startswith("ERROR "):
            fail(number, f"the harness stopped: {line[6:]}")
        if SIMULATOR.match(line):
            run.failures.append(f"simulator: {line}")
            continue
        if STOP_IGNORED.match(line):
            continue
        if line == DONE:
            done = True
            continue
        if found := CASE.match(line):
            if found.group(1) != set_name:
                fail(number, f"set {found.group(1)}, expected {set_name}")
            if current is not None:
                fail(number, f"case {found.group(2)} began inside {current.name}")
            if totals:
                fail(number, "a case after the totals")
            current = Case(found.group(2))
        elif found := CALL.match(line):
            in_case(number, found)
            current.calls.append((found.group(3), found.group(4), found.group(5)))
        elif found := FAIL.match(line):
            if found.group(1) != set_name:
                fail(number, f"set {found.group(1)}, expected {set_name}")
            if current is not None and found.group(2) == current.name:
                current.failures.append(found.group(3))
            elif current is None and found.group(2) == "model":
                pass
            else:
                fail(number, f"{line!r} outside its case")
            run.failures.append(f"{found.group(2)}: {found.group(3)}")
        elif found := STATUS.match(line):
            in_case(number, found)
            current.status = int(found.group(3), 16)
        elif found := CASE_END.match(line):
            in_case(number, found)
            current.passed = found.group(3) == "pass"
            current.sim_us = float(found.group(4))
            current.wall_s = float(found.group(5))
            lock_us = float(found.group(6))
            current.lock_us = lock_us if lock_us >= 0.0 else None
            current.band = int(found.group(7))
            wrong_calls = [call for call in current.calls if call[1] != call[2]]
            if current.passed == bool(current.failures or wrong_calls):
                fail(number, f"case {current.name} reads {found.group(3)} against its checks")
            run.cases.append(current)
            current = None
        elif found := TOTAL.match(line):
            if current is not None:
                fail(number, f"totals inside case {current.name}")
            if found.group(1) in totals:
                fail(number, f"{found.group(1)} given twice")
            totals[found.group(1)] = int(found.group(2))
        else:
            fail(number, f"unreadable line {line!r}")

    if not done:
        raise FirmwareLogError(f"{set_name}: the run did not reach its end")
    if current is not None:
        raise FirmwareLogError(f"{set_name}: case {current.name} did not finish")
    if set(totals) != {"cases", "failures"}:
        raise FirmwareLogError(f"{set_name}: totals missing")
    checked = sum(1 for line in run.failures if not line.startswith("simulator: "))
    if totals["cases"] != len(run.cases) or totals["failures"] != checked:
        raise FirmwareLogError(f"{set_name}: totals disagree with the lines printed")
    return run
