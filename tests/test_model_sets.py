import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "src"))

import fit  # noqa: E402


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def code_text(path):
    """SystemVerilog without its comments."""
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


# TRIM codes

def test_accepted_trims_are_the_registers_own():
    text = code_text(ROOT / "rtl" / "brimdll_registers.sv")
    match = re.search(r"TRIM_ACCEPTED\s*=\s*4'b([01]{4})", text)
    assert match, "no TRIM_ACCEPTED in rtl/brimdll_registers.sv"
    bits = match.group(1)
    accepted = tuple(code for code in range(4) if bits[3 - code] == "1")
    assert tuple(sorted(fit.ACCEPTED_TRIMS)) == accepted


def test_default_trim_is_accepted():
    assert fit.DEFAULT_TRIM in fit.ACCEPTED_TRIMS


# drift row

def test_drift_covers_every_parameter_the_systemverilog_reads():
    names = set(fit.read_svh(ROOT / "model" / "params" / "tt.svh")) - {"CORNER_NAME"}
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "benches" / "logic").glob("*.sv"))
    text = "\n".join(code_text(path) for path in sources)
    read = {name for name in names if re.search(rf"\b{name}\b", text)}
    assert read, "no parameter of the set is read"
    assert sorted(read - set(fit.DRIFT)) == []


def test_drift_names_only_parameters_of_the_set():
    names = set(fit.read_svh(ROOT / "model" / "params" / "tt.svh"))
    assert sorted(set(fit.DRIFT) - names) == []


def test_drift_of_the_leakage_counts_against_its_floor():
    committed = {name: 10.0 for name in fit.DRIFT}
    committed["PUMP_LEAK_NA"] = 0.02
    fresh = dict(committed, PUMP_LEAK_NA=0.07)
    assert fit.drift_pct(fresh, committed) == (pytest.approx(5.0), "PUMP_LEAK_NA")


# PRESET settling

def preset_wave(start, held, tau, start_at=1e-9, stop=300e-9):
    times = np.linspace(0, stop, 30001)
    volts = np.where(times < start_at, start,
                     held + (start - held) * np.exp(-(times - start_at) / tau))
    return times, volts


@pytest.mark.parametrize("start", [0.0, 0.7])
def test_preset_settling_of_an_exponential(start):
    times, volts = preset_wave(start, 0.33, 12e-9)
    settle, tau = fit.preset_settling(times, volts, 0.33, 1e-9)
    assert settle == pytest.approx(12e-9 * math.log(abs(start - 0.33) / 1e-3), rel=2e-3)
    assert tau == pytest.approx(12e-9, rel=1e-3)


def test_preset_time_constant_follows_the_slow_tail():
    times, fast = preset_wave(0.0, 0.33, 8e-9)
    _, slow = preset_wave(0.0, 0.33, 14e-9)
    # fast down to 10 mV, then the slow tail from there
    joined = np.where(np.abs(fast - 0.33) > 0.01, fast, np.nan)
    switch = np.flatnonzero(np.isnan(joined))[0]
    tail_at = np.flatnonzero(np.abs(slow - 0.33) <= 0.01)[0]
    tail = slow[tail_at:tail_at + len(times) - switch]
    joined[switch:switch + len(tail)] = tail
    joined[switch + len(tail):] = tail[-1]
    _, tau = fit.preset_settling(times, joined, 0.33, 1e-9)
    assert tau > 8.5e-9


def test_preset_that_never_settles_fails():
    times, volts = preset_wave(0.0, 0.33, 200e-9)
    with pytest.raises(fit.FitError, match="within 1 mV"):
        fit.preset_settling(times, volts, 0.33, 1e-9)


# model bench figures

def result(lock_time, fail=0.0, assertions=0.0):
    return {"lock_time_us": lock_time, "band": 5.0, "fail": fail, "residual_ps": 1.0,
            "assertions": assertions}


def test_worst_lock_time_names_its_run():
    bench = model_bench()
    results = [((1, "empty", 16, 200.0, 0), result(2.1)),
               ((1, "top", 17, 210.0, 3), result(2.4)),
               ((1, "empty", 18, 250.0, 1), result(2.2))]
    worst, key, problems = bench.summarise(results, "plan")
    assert worst == pytest.approx(2.4)
    assert key == (1, "top", 17, 210.0, 3)
    assert problems == []


def test_a_failed_run_makes_the_lock_time_infinite():
    bench = model_bench()
    results = [((1, "empty", 16, 200.0, 0), result(2.1)),
               ((1, "empty", 19, 252.6, 2), result(math.nan, fail=1.0)),
               ((1, "top", 16, 300.0, 1), result(2.9))]
    worst, key, problems = bench.summarise(results, "plan")
    assert worst == math.inf
    assert key == (1, "empty", 19, 252.6, 2)
    assert len(problems) == 1 and "C1 empty" in problems[0]


def test_worst_bandwidth_is_taken_over_every_accepted_code(monkeypatch):
    bench = model_bench()
    params = fit.read_svh(ROOT / "model" / "params" / "tt.svh")
    params["LINE_FREQ_GHZ"] = np.reshape(params["LINE_FREQ_GHZ"], (16, -1)).tolist()
    monkeypatch.setattr(fit, "ACCEPTED_TRIMS", (1, 3))
    bandwidth, (trim, n, fref), gains = bench.worst_bandwidth(params)
    assert trim == 3
    assert n in bench.N_VALUES and 200.0 <= fref <= 300.0
    monkeypatch.setattr(fit, "ACCEPTED_TRIMS", (1,))
    assert bench.worst_bandwidth(params)[0] < bandwidth
