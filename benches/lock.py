#!/usr/bin/env python3
"""Lock bench: the whole transistor top at 4.0 GHz, pulled in from a preset start."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from brimdll import lockmeas, spur, waveform  # noqa: E402

FREF = 250e6
NDIV = 16
TREF = 1 / FREF
FOUT = NDIV * FREF
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
START_OUTSIDE = 100e-12
ENABLE_AT = 4e-9
HOLD_CYCLES = 32


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "pdk": os.environ.get("PDK_ROOT", "/opt/pdk"),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")


def deck(env, body, title):
    includes = [env["header"], env["netlist"]]
    includes += [str(ROOT / "spice" / name) for name in ("ring.spice", "divider.spice", "brimdll.spice")]
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        # The top's operating point converges only with a shunt on every node; 1 Gohm leaks
        # 0.35 nA from VCTRL, a static error of 0.04 ps at 33 uA.
        ".options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9 itl1=500 gminsteps=50",
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
    ]
    lines += body
    return "\n".join(lines) + "\n"


def controls(band, injen_at, cpen, preset, trim=(1, 1), nsel=(0, 0)):
    """Control pins through 1 kohm, as the logic would drive them."""
    levels = {
        "nsel0": nsel[0], "nsel1": nsel[1],
        "b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1, "b3": (band >> 3) & 1,
        "trim0": trim[0], "trim1": trim[1], "cpen": cpen, "preset": preset,
    }
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} s{name} 0 {'{vdd}' if level else '0'}")
        lines.append(f"r{name} s{name} {name} 1k")
    if injen_at is None:
        lines.append("vinjen sinjen 0 0")
    else:
        lines.append(f"vinjen sinjen 0 pwl(0 0 {injen_at:.4e} 0 {injen_at + 25e-12:.4e} {{vdd}})")
    lines.append("rinjen sinjen injen 1k")
    return lines


def top_instance():
    return [
        "xtop vdd 0 refin clkout refclk divclk err nsel0 nsel1 b0 b1 b2 b3 trim0 trim1 injen cpen preset brimdll",
        "cload clkout 0 100f",
        "* the logic's inputs: one small inverter on each digital output",
        "nlp1 refclk_b refclk aux aux pmos_lvt l=20n nfin=1",
        "nln1 refclk_b refclk 0 0 nmos_lvt l=20n nfin=1",
        "nlp2 divclk_b divclk aux aux pmos_lvt l=20n nfin=1",
        "nln2 divclk_b divclk 0 0 nmos_lvt l=20n nfin=1",
        "nlp3 err_b err aux aux pmos_lvt l=20n nfin=1",
        "nln3 err_b err 0 0 nmos_lvt l=20n nfin=1",
    ]


def reference(first_edge):
    """250 MHz through 50 ohm with 25 ps edges; first_edge is the 50 % time of a rising edge."""
    if first_edge is None:
        return ["vref srefin 0 0", "rref srefin refin 50"]
    delay = (first_edge - 12.5e-12) % TREF
    return [
        f"vref srefin 0 pulse(0 {{vdd}} {delay:.5e} 25p 25p {TREF / 2 - 25e-12:.5e} {TREF:.5e})",
        "rref srefin refin 50",
    ]


def ring_start(vctrl, vdd):
    return [f".ic v(xtop.vctrl)={vctrl:.5f} v(xtop.n1)=0 v(xtop.n2)={vdd} v(xtop.n3)=0 v(xtop.n4)={vdd} v(xtop.fb)=0"]


def run(env, name, text, results=()):
    """Run one deck, check that it reached its end, and return its results."""
    path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=env["dir"],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}")
    if "BENCH_DONE" not in output:
        raise BenchError(f"{name}: the run did not reach its end (see {log})")
    for bad in ("Error", "aborted", "Timestep too small", "simulation interrupted"):
        if re.search(rf"^.*{bad}.*$", output, re.MULTILINE):
            raise BenchError(f"{name}: ngspice reported '{bad}' (see {log})")
    values = {}
    for item in results:
        match = re.search(rf"^RESULT {item} ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}: result {item} is missing (see {log})")
        values[item] = float(match.group(1))
    return values


def control_block(save, wrdata, tstop, measures=(), tstep="1p", tmax="2p"):
    """Transient with a waveform file; measures are (name, meas text) pairs printed as RESULT lines."""
    lines = [".control", "option numdgt=15", f"save {' '.join(save)}",
             f"tran {tstep} {tstop:.5e} 0 {tmax}"]
    voltages = [vector for vector in save if vector.startswith("v(")]
    lines.append(f"wrdata {wrdata} {' '.join(voltages)}")
    for name, text in measures:
        lines += [f"meas tran {name} {text}", f'echo "RESULT {name} $&{name}"']
    lines += ["echo BENCH_DONE", ".endc"]
    return lines


def edges(env, wrdata, names, name, edge="rise"):
    waves = waveform.load_wrdata(env["dir"] / wrdata, names)
    time, value = waves[name]
    return waveform.crossings(time, value, env["vdd"] / 2, edge)


def frequency(env, band, vctrl, tag):
    """Free-running frequency of the whole top with injection and pump off."""
    body = controls(band, None, cpen=0, preset=0) + reference(None) + top_instance()
    body += ring_start(vctrl, env["vdd"])
    # VBP settles for about 3 ns under the starve gates after the forced start
    body += control_block(["v(xtop.fb)"], f"tune_{tag}.txt", 6e-9)
    run(env, f"tune_{tag}", deck(env, body, f"brimdll tuning point {tag}"))
    rises = edges(env, f"tune_{tag}.txt", ["fb"], "fb")
    rises = rises[rises > 3.5e-9]
    if len(rises) < 4:
        raise BenchError(f"tuning point {tag}: the ring gave {len(rises)} edges after 3.5 ns")
    return (len(rises) - 1) / (rises[-1] - rises[0]) / 1e9


def tune(env):
    """Band nearest 4.0 GHz at mid control voltage, then the control voltage for 4.0 GHz."""
    middle = (VCTRL_LOW + VCTRL_HIGH) / 2
    low, high = 0, 15
    cache = {}

    def at_middle(band):
        if band not in cache:
            cache[band] = frequency(env, band, middle, f"b{band}_mid")
        return cache[band]

    while low < high:
        band = (low + high + 1) // 2
        if at_middle(band) <= FOUT / 1e9:
            low = band
        else:
            high = band - 1
    band = low
    if band < 15 and abs(at_middle(band + 1) - FOUT / 1e9) < abs(at_middle(band) - FOUT / 1e9):
        band += 1
    f_low = frequency(env, band, VCTRL_LOW, f"b{band}_low")
    f_high = frequency(env, band, VCTRL_HIGH, f"b{band}_high")
    if not f_low < FOUT / 1e9 < f_high:
        raise BenchError(f"4.0 GHz is outside band {band}: {f_low:.3f} to {f_high:.3f} GHz")

    # secant on the control voltage
    points = [(VCTRL_LOW, f_low), (middle, at_middle(band)), (VCTRL_HIGH, f_high)]
    points.sort(key=lambda point: abs(point[1] - FOUT / 1e9))
    (v1, f1), (v2, f2) = points[0], points[1]
    for step in range(3):
        vctrl = v1 + (FOUT / 1e9 - f1) * (v2 - v1) / (f2 - f1)
        vctrl = min(max(vctrl, VCTRL_LOW), VCTRL_HIGH)
        fnew = frequency(env, band, vctrl, f"b{band}_s{step}")
        v2, f2, v1, f1 = v1, f1, vctrl, fnew
        if abs(fnew - FOUT / 1e9) < 2e-3:
            break
    return band, v1, f1, f_low, f_high


def first_window(env, band, vctrl):
    """Opening time of the first window after injection is enabled, with the reference held off."""
    body = controls(band, ENABLE_AT, cpen=1, preset=0) + reference(None) + top_instance()
    body += ring_start(vctrl, env["vdd"])
    body += control_block(["v(xtop.sel)"], "window.txt", ENABLE_AT + 6e-9)
    run(env, "window", deck(env, body, "brimdll first window"))
    opens = edges(env, "window.txt", ["sel"], "sel")
    opens = opens[opens > ENABLE_AT]
    if not len(opens):
        raise BenchError("no select window opened after injection was enabled")
    return opens[0]


def refbuf_delay(env):
    """REFIN to REF delay of the reference buffer with its top-level loads."""
    body = controls(0, None, cpen=0, preset=0) + reference(1e-9) + top_instance()
    body += ring_start(0.35, env["vdd"])
    body += control_block(["v(refin)", "v(xtop.ref)"], "refbuf.txt", 1.6e-9)
    run(env, "refbuf", deck(env, body, "brimdll reference delay"))
    before = edges(env, "refbuf.txt", ["refin", "ref"], "refin")
    after = edges(env, "refbuf.txt", ["refin", "ref"], "ref")
    after = after[after > before[0]]
    if not len(after):
        raise BenchError("the reference buffer passed no edge")
    return after[0] - before[0]


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    (env["dir"] / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {env['pdk']}/asap7/models/osdi/bsimcmg.osdi\n")
    cycles = int(os.environ.get("LOCK_CYCLES", "90"))
    side = os.environ.get("LOCK_SIDE", "early")

    band, vctrl_lock, f_tuned, f_low, f_high = tune(env)
    fine = VCTRL_HIGH - VCTRL_LOW
    # slow ring with the reference early, or fast ring with the reference late
    if side == "early":
        vctrl_start = vctrl_lock - fine / 10
    else:
        vctrl_start = vctrl_lock + fine / 10
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"f_band_low_ghz = {f_low:.4f}")
    print(f"f_band_high_ghz = {f_high:.4f}")

    f_start = frequency(env, band, vctrl_start, f"b{band}_start")
    print(f"f_start_ghz = {f_start:.4f}")
    t_open = first_window(env, band, vctrl_start)
    delay = refbuf_delay(env)
    period = 1 / (f_tuned * 1e9)
    if side == "early":
        ref_edge = t_open - START_OUTSIDE
    else:
        ref_edge = t_open + period / 2 + START_OUTSIDE
    tstop = t_open + cycles * TREF
    hold_from = tstop - HOLD_CYCLES * TREF

    body = controls(band, ENABLE_AT, cpen=1, preset=0) + reference(ref_edge - delay) + top_instance()
    body += ring_start(vctrl_start, env["vdd"])
    probes = ["v(xtop.ref)", "v(xtop.fb)", "v(xtop.sel)", "v(xtop.vctrl)", "v(clkout)"]
    power = [("ivdd", f"avg i(vdd) from={hold_from:.5e} to={tstop:.5e}")]
    body += control_block(probes + ["i(vdd)"], "lock.txt", tstop, power)
    values = run(env, "lock", deck(env, body, "brimdll lock run"), ["ivdd"])

    names = ["ref", "fb", "sel", "vctrl", "clkout"]
    waves = waveform.load_wrdata(env["dir"] / "lock.txt", names)
    level = env["vdd"] / 2
    t_ref, v_ref = waves["ref"]
    t_fb, v_fb = waves["fb"]
    t_sel, v_sel = waves["sel"]
    ref_rises = waveform.crossings(t_ref, v_ref, level, "rise")
    ref_rises = ref_rises[ref_rises > t_open - TREF / 2]
    fb_rises = waveform.crossings(t_fb, v_fb, level, "rise")
    fb_falls = waveform.crossings(t_fb, v_fb, level, "fall")
    sel_rises = waveform.crossings(t_sel, v_sel, level, "rise")
    sel_falls = waveform.crossings(t_sel, v_sel, level, "fall")

    complete = sel_rises[(sel_rises > ENABLE_AT) & (sel_rises < tstop - 1e-9)]
    ref_times, errors = lockmeas.window_errors(complete, ref_rises, fb_rises, TREF)
    residual = lockmeas.residual(errors, HOLD_CYCLES)
    try:
        settle = lockmeas.settle_time(ref_times, errors, 3e-12, HOLD_CYCLES) - ref_times[0]
    except ValueError:
        settle = float("nan")

    t_out, v_out = waves["clkout"]
    keep = t_out >= hold_from
    spur_dbc = spur.spur_dbc(t_out[keep], v_out[keep], FREF, FOUT)
    power_mw = -values["ivdd"] * env["vdd"] * 1e3

    with open(env["dir"] / "errors.csv", "w") as table:
        table.write("time_ns,error_ps\n")
        for time, error in zip(ref_times, errors):
            table.write(f"{time * 1e9:.4f},{error * 1e12:.4f}\n")

    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"residual_ps = {residual * 1e12:.3f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    if math.isnan(settle):
        print("the error never stayed inside 3 ps for the held cycles; settle_ns is not printed",
              file=sys.stderr)
    else:
        print(f"settle_ns = {settle * 1e9:.1f}")

    # select window margins over the held cycles (DR1)
    margins = {"sel_rise_after_fb_fall_ps": [], "sel_rise_before_edge_ps": [],
               "sel_fall_after_edge_ps": [], "sel_fall_before_fb_fall_ps": []}
    window_edges = []
    for rise in sel_rises[sel_rises > hold_from]:
        later = sel_falls[sel_falls > rise]
        if not len(later):
            break
        fall = later[0]
        inside_fb = fb_rises[(fb_rises > rise) & (fb_rises < fall)]
        inside_ref = ref_rises[(ref_rises > rise) & (ref_rises < fall)]
        if not len(inside_fb) or not len(inside_ref):
            print(f"the window at {rise * 1e9:.3f} ns holds no FB or no REF edge, so the loop is "
                  "not in lock; the window margins are not printed", file=sys.stderr)
            return 0
        before = fb_falls[fb_falls < rise]
        after = fb_falls[fb_falls > fall]
        if not len(before) or not len(after):
            continue
        margins["sel_rise_after_fb_fall_ps"].append(rise - before[-1])
        margins["sel_rise_before_edge_ps"].append(min(inside_fb[0], inside_ref[0]) - rise)
        margins["sel_fall_after_edge_ps"].append(fall - max(inside_fb[0], inside_ref[0]))
        margins["sel_fall_before_fb_fall_ps"].append(after[0] - fall)
        window_edges.append(inside_fb[0])
    if not window_edges:
        raise BenchError("no complete select window in the held cycles")
    stretch = lockmeas.period_stretch(fb_rises[fb_rises > hold_from - TREF], window_edges)
    for name, values_ps in margins.items():
        print(f"{name} = {min(values_ps) * 1e12:.2f}")
    print(f"stretch_ps = {stretch * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as problem:
        print(f"lock bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
