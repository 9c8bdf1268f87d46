"""ngspice runs for the benches: plain decks filled in with parameters and includes."""

import atexit
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DONE = "RUN_DONE"
FAULTS = ("Error", "error:", "aborted", "Timestep too small", "simulation interrupted", "Fatal", "fatal")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


@dataclass
class Bench:
    """What signoff hands a command bench: corner, supply, netlists and a run folder."""

    folder: Path
    header: str
    netlist: str
    corner: str
    vdd: float
    temp: float
    pdk: str
    params: dict = field(default_factory=dict)

    def includes(self, *spice):
        """The corner's header and cell netlist, then levels from spice/ by name."""
        return [self.header, self.netlist] + [str(ROOT / "spice" / name) for name in spice]


def bench_from_environment(environ=None):
    """Read the signoff environment; a missing or garbled entry raises RunError."""
    environ = os.environ if environ is None else environ
    try:
        bench = Bench(
            folder=Path(environ["SIGNOFF_DIR"]),
            header=environ["SIGNOFF_HEADER"],
            netlist=environ["SIGNOFF_NETLIST"],
            corner=environ["SIGNOFF_CORNER"],
            vdd=float(environ["SIGNOFF_VDD"]),
            temp=float(environ["SIGNOFF_TEMP"]),
            pdk=environ.get("PDK_ROOT", "/opt/pdk"),
        )
        for name in ("rspread", "cspread", "wscale", "sigvt1"):
            key = f"SIGNOFF_{name.upper()}"
            if key in environ:
                bench.params[name] = float(environ[key])
    except KeyError as missing:
        raise RunError(f"environment variable {missing} is not set") from None
    except ValueError as garbled:
        raise RunError(f"garbled environment value: {garbled}") from None
    prepare(bench.folder, bench.pdk)
    return bench


def processes(environ=None):
    """How many simulations a bench may run at once: the cores the sign-off gives it.

    The sign-off hands each bench its cores through OMP_NUM_THREADS (one for a command bench),
    and a bench that starts more than that only makes the runs beside it slower.
    """
    environ = os.environ if environ is None else environ
    text = environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(text)
    except ValueError:
        raise RunError(f"OMP_NUM_THREADS is not a whole number ({text!r})") from None
    if count < 1:
        raise RunError(f"OMP_NUM_THREADS must be at least 1, not {count}")
    return count


def cpu_minutes():
    """User plus system time of this process and of its children that have ended, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_cpu_at_exit():
    """Print the bench's CPU time as its last figure, however it ends."""
    atexit.register(lambda: print(f"cpu_minutes = {cpu_minutes():.3f}", flush=True))


def prepare(folder, pdk):
    """Run folder with the .spiceinit that every ASAP7 run needs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def fill(template, includes=(), params=None, csparams=None, lines=()):
    """Deck text from a plain deck: its title line, then the includes, parameters and extra lines.

    ``csparams`` become both .param and .csparam, so the .control block can read them as
    ``$&name``. A template names every parameter it needs and defines none of them, so a value
    the script forgot stops ngspice instead of running with a stale default.
    """
    text = Path(template).read_text() if isinstance(template, (str, Path)) else template.read()
    title, _, body = text.partition("\n")
    if not title.strip():
        raise RunError(f"{template}: the deck has no title line")
    added = [f".include {path}" for path in includes]
    for name, value in (params or {}).items():
        added.append(f".param {name}={_spice_value(value)}")
    for name, value in (csparams or {}).items():
        added.append(f".param {name}={_spice_value(value)}")
        added.append(f".csparam {name}={_spice_value(value)}")
    added += list(lines)
    return "\n".join([title, *added, body])


def _spice_value(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, (int, float)):
        return f"{value:.9g}"
    return str(value)


def run(folder, name, deck, results=(), allow=()):
    """Run one deck in batch mode and return the named results as floats.

    The run fails when ngspice exits non-zero, when the log lacks the RUN_DONE line that every
    deck echoes last (an ASAP7 run can stop early and still exit 0), when a line reports an
    error or an abort (``allow`` lists patterns of lines that are expected), or when a result
    is missing or not a number.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    process = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    output += process.stdout
    if process.returncode != 0:
        raise RunError(f"{name}: ngspice exited {process.returncode} (see {log})")
    return check(output, name, results, allow)


def check(output, name, results=(), allow=()):
    """Judge a run's log text; see run()."""
    if not re.search(rf"^\s*{DONE}\s*$", output, re.MULTILINE):
        raise RunError(f"{name}: the run did not reach its end")
    for line in output.splitlines():
        if any(fault in line for fault in FAULTS):
            if not any(re.search(pattern, line) for pattern in allow):
                raise RunError(f"{name}: ngspice reported '{line.strip()}'")
    values = {}
    for item in results:
        matches = re.findall(rf"^\s*{re.escape(item)}\s*=\s*(\S+)", output,
                             re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise RunError(f"{name}: result {item} is missing")
        text = matches[-1]
        if not re.fullmatch(NUMBER, text):
            raise RunError(f"{name}: result {item} is not a number ({text})")
        values[item] = float(text)
    return values
