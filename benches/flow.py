#!/usr/bin/env python3
"""Flow bench: brimdll_logic through Yosys and the stock ORFS flow on ASAP7, timed by OpenSTA."""

import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import runner  # noqa: E402
from brimdll.flowreports import (FlowReportError, final_metrics,  # noqa: E402
                                 router_violations, worst_slacks_ns)

DESIGN = "brimdll_logic"
PLATFORM = "asap7"
CORNER_LIBS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
PICTURE = "logic_layout.png"
PICTURE_PIXELS = 600
PICTURE_LIMIT_BYTES = 150_000


# The flow's make must not join the job server of a make that runs this bench (make -j
# datasheet), because its steps are written to run one after another.
MAKE_ENV = {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


class BenchError(Exception):
    pass


def run(command, log, **options):
    """Run one step with its output in ``log``; a non-zero exit fails the bench."""
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise BenchError(f"no {path}")
    return path.read_text()


def flow_variable(make_args, name):
    """The words of one variable as the flow's make sees it, after the platform's config."""
    done = subprocess.run(make_args + [f"print-{name}"], capture_output=True, text=True,
                          env=MAKE_ENV)
    prefix = f"{name}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    if done.returncode != 0 or len(lines) != 1:
        raise BenchError(f"the flow's make gives no {name}: {done.stderr.strip()[-300:]}")
    value = lines[0][len(prefix):].split()
    if not value:
        raise BenchError(f"the flow's {name} is empty")
    return value


def time_corner(work, corner, libs, results):
    out = work / f"timing_{corner}.log"
    env = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBS=" ".join(libs),
               TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"no {results / name}")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(ROOT / "flow" / "timing.tcl")], out, env=env, cwd=work)
    return worst_slacks_ns(read(out))


def draw_layout(gds, picture, work):
    """The routed layout as a PNG, drawn by the klayout module of $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise BenchError("PYTHON_EXE is not set, so there is no klayout module to draw with")
    picture.unlink(missing_ok=True)
    script = f"""
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout({str(gds)!r}, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image({str(picture)!r}, {PICTURE_PIXELS}, {PICTURE_PIXELS})
"""
    run([python, "-c", script], work / "picture.log")
    if not picture.is_file():
        raise BenchError(f"klayout wrote no {picture}")
    size = picture.stat().st_size
    if size > PICTURE_LIMIT_BYTES:
        raise BenchError(f"{picture} has {size} bytes, over {PICTURE_LIMIT_BYTES}")


def main():
    started = time.monotonic()
    runner.print_cpu_at_exit()
    work = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not work.is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder; run the bench through signoff")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the ORFS flow")

    # A folder left by an earlier run would let make skip every step, so the flow starts afresh.
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)

    # stock flow, synthesis to the final report
    make_args = ["make", "--no-print-directory", "-C", flow_home,
                 f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={orfs}",
                 f"NUM_CORES={runner.processes()}"]
    run(make_args + ["finish"], work / "flow.log", env=MAKE_ENV)
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"

    violations = router_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    metrics = final_metrics(read(logs / "6_report.json"))

    # one corner at a time, side by side
    libs = {corner: flow_variable(make_args, name) for corner, name in CORNER_LIBS.items()}
    with ThreadPoolExecutor(min(len(libs), runner.processes())) as pool:
        jobs = {corner: pool.submit(time_corner, work, corner, libs[corner], results)
                for corner in libs}
        slacks = {corner: job.result() for corner, job in jobs.items()}

    draw_layout(results / "6_final.gds", work / PICTURE, work)

    for corner, (setup, hold) in slacks.items():
        print(f"# {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", file=sys.stderr)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# wall {wall / 60:.2f} minutes, CPU {cpu / 60:.2f} minutes", file=sys.stderr)

    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"cells = {metrics['cells']}")
    print(f"core_area_um2 = {metrics['core_area_um2']:.2f}")
    print(f"utilization_pct = {metrics['utilization_pct']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
