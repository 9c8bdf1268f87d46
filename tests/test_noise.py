import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "noise", Path(__file__).resolve().parents[1] / "model" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

PS = 1e-12
FS = 1e-15
T = 250 * PS
N = noise.N


# ISF from kicks

def ring_edges(kicks, steps, count=120, drift=0.0):
    """FB rises and falls of a ring that moves by steps[k] after kicks[k], with a slow drift."""
    rises = 1e-9 + np.arange(count) * T
    falls = rises + 0.48 * T
    span = rises[-1] - rises[0]
    edges = []
    for times in (rises, falls):
        moved = times + drift * ((times - rises[0]) / span) ** 2
        for kick, step in zip(kicks, steps):
            moved = moved + step * (times > kick)
        edges.append(moved)
    return edges


KICKS = 1e-9 + np.array([6.3, 8.6, 10.9, 13.2, 15.5]) * T
STEPS = np.array([0.61, -0.35, 0.02, -1.40, 0.33]) * PS


def test_steps_from_kicks():
    rises, falls = ring_edges(KICKS, STEPS)
    steps, residual = noise.kick_steps(rises, falls, KICKS, T)
    np.testing.assert_allclose(steps, STEPS, atol=0.01 * FS)
    assert residual < 0.01 * FS


def test_steps_survive_a_settling_drift():
    rises, falls = ring_edges(KICKS, STEPS, drift=3 * PS)
    steps, _ = noise.kick_steps(rises, falls, KICKS, T)
    np.testing.assert_allclose(steps, STEPS, atol=0.02 * PS)


def test_sensitivity_keeps_the_sign_of_the_charge():
    rises, falls = ring_edges(KICKS, STEPS)
    steps, _ = noise.kick_steps(rises, falls, KICKS, T)
    charges = np.array([1, -1, 1, -1, 1]) * 0.3e-15
    sensitivity = steps / charges
    assert sensitivity[0] > 0 and sensitivity[1] > 0 and sensitivity[3] > 0
    assert sensitivity[0] == pytest.approx(0.61 * PS / 0.3e-15, rel=1e-6)


def test_kicks_too_close_fail():
    kicks = np.array([KICKS[0], KICKS[0] + 0.3 * T])
    rises, falls = ring_edges(kicks, [0.1 * PS, 0.1 * PS])
    with pytest.raises(noise.NoiseError, match="no clean edge"):
        noise.kick_steps(rises, falls, kicks, T)


def test_kick_before_the_edges_fails():
    rises, falls = ring_edges(KICKS, STEPS)
    with pytest.raises(noise.NoiseError, match="before the first kick"):
        noise.kick_steps(rises[rises > KICKS[0]], falls[falls > KICKS[0]], KICKS, T)


def test_kick_phase_is_taken_from_the_nodes_own_rise():
    rises = 0.4e-9 + np.arange(10) * T
    phases = noise.kick_phases([rises[3] + 0.25 * T, rises[5] + 0.9 * T], rises, T)
    np.testing.assert_allclose(phases, [0.25, 0.9])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases([rises[0] - 1 * PS], rises, T)


def test_a_kick_bending_an_edge_back_counts_once():
    rises = np.array([100, 350, 352.5, 600]) * PS
    falls = np.array([225, 351, 475]) * PS
    kept_rises, kept_falls = noise.without_glitches(rises, falls, 20 * PS)
    assert np.allclose(kept_rises, np.array([100, 352.5, 600]) * PS)
    assert np.allclose(kept_falls, np.array([225, 475]) * PS)
    same_rises, same_falls = noise.without_glitches(falls[[0, 2]] - 125 * PS, falls[[0, 2]], 20 * PS)
    assert len(same_rises) == 2 and len(same_falls) == 2


def test_interpolation_wraps_around_the_cycle():
    values = noise.periodic_interpolate([0.1, 0.9], [1.0, 3.0], [0.0, 0.5, 0.95])
    np.testing.assert_allclose(values, [2.0, 2.0, 2.5])


def test_pooled_nodes_share_one_shape():
    phases = np.arange(12) / 12
    nodes = np.array(["a", "b", "c"] * 4)
    values = np.arange(12.0)
    table = noise.pooled_sensitivity(phases, values, nodes, ["a", "b"])
    np.testing.assert_array_equal(table["a"][1], table["b"][1])
    assert len(table["a"][1]) == 8
    np.testing.assert_array_equal(table["c"][1], [2.0, 5.0, 8.0, 11.0])


def test_kick_plan_places_every_kick_once():
    crossings = {node: (0.0, 0.48) for node in noise.KICKS}
    plan = noise.kick_plan(noise.KICKS, crossings, pooled=["n2", "n3", "n4", "fb"])
    assert len(plan) == sum(noise.KICKS.values())
    for node, count in noise.KICKS.items():
        phases = [phase for name, phase in plan if name == node]
        assert len(phases) == count
        near = [p for p in phases if min(abs(p - 0.48), p, 1 - p) < 0.15]
        assert len(near) >= 0.7 * count


# device noise to timing noise

def test_white_variance_of_a_constant_density():
    density = 3e-20
    assert noise.white_variance(np.full(64, density), T / 64) == pytest.approx(density / 2 * T)


def test_flicker_gain_adds_amplitudes():
    assert noise.flicker_gain(np.full(10, 4e-6), T / 10) == pytest.approx(2e-3 * T)


def test_free_running_phase_noise_of_a_known_jitter():
    # 1 ps per period at 4 GHz: L = sigma^2 f0^3 / f^2 = 1e-24 * 6.4e28 / 1e12
    assert noise.free_running(1e6, (1 * PS) ** 2, 0.0, T) == pytest.approx(6.4e-8, rel=1e-9)


# integration of a known spectrum

def test_integral_of_a_flat_spectrum():
    frequency = np.geomspace(1e5, 1e8, 200)
    assert noise.integrate(frequency, np.full(200, 2e-30), 1e5, 1e8) == pytest.approx(
        2e-30 * (1e8 - 1e5), rel=1e-3)


def test_integral_of_a_falling_spectrum():
    frequency = np.geomspace(1e5, 1e8, 400)
    density = 1e-20 / frequency ** 2
    assert noise.integrate(frequency, density, 1e5, 1e8) == pytest.approx(
        1e-20 * (1 / 1e5 - 1 / 1e8), rel=1e-3)


def test_integral_over_a_part_of_the_spectrum():
    frequency = np.geomspace(1e4, 1e9, 501)
    density = np.full(501, 1.0)
    assert noise.integrate(frequency, density, 1e5, 1e8) == pytest.approx(1e8 - 1e5, rel=1e-3)


def test_band_outside_the_spectrum_fails():
    frequency = np.geomspace(1e5, 1e8, 10)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.integrate(frequency, np.ones(10), 1e4, 1e8)


def test_garbled_spectrum_fails():
    frequency = np.geomspace(1e5, 1e8, 10)
    density = np.ones(10)
    density[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density, 1e5, 1e8)


# the MDLL's transfer at its limits

def output_variance(gain, points=4001, **sources):
    nu = (np.arange(points) + 0.5) / points / 2
    return np.mean([noise.output_psd(value, gain, **sources) for value in nu])


def detector_variance(gain, points=2001, **sources):
    phi = (np.arange(points) + 0.5) / points / 2
    return np.mean([noise.detector_psd(value, gain, **sources) for value in phi])


def test_ring_error_accumulates_over_the_free_periods():
    # edges 0 to N-1 after injection carry 0 to N-1 periods of error: mean (N-1)/2 variances
    sigma = 0.3 * PS
    variance = output_variance(1e-6, ring=noise.white(sigma ** 2))
    assert variance == pytest.approx((N - 1) / 2 * sigma ** 2, rel=0.01)


def test_reference_jitter_reaches_every_edge():
    sigma = 0.2 * PS
    variance = output_variance(1e-6, ref=noise.white(sigma ** 2))
    assert variance == pytest.approx(sigma ** 2, rel=0.01)


def test_edge_jitter_adds_directly():
    sigma = 50 * FS
    assert noise.output_psd(0.1, 0.1, edge=noise.white(sigma ** 2)) == pytest.approx(sigma ** 2)


def test_pump_noise_through_the_integral_path():
    # c[k+1] = (1 - G) c[k] + p[k]: var(c) = var(p) / (1 - (1 - G)^2), edge n carries n c
    gain = 0.1
    sigma = 1 * FS
    expected = sigma ** 2 / (1 - (1 - gain) ** 2) * np.mean(np.arange(N) ** 2)
    variance = output_variance(gain, points=8001, pump=noise.white(sigma ** 2))
    assert variance == pytest.approx(expected, rel=0.02)


def test_loop_high_passes_a_slow_period_error():
    # below G fref / 2 pi the integral path takes out the ring's slow error, as (f / corner)^2
    gain = 0.1
    offset = 10e3

    def slow(nu):
        return (1 * FS) ** 2 if nu < 1e-4 else 0.0

    closed = noise.output_psd(offset / noise.FOUT, gain, ring=slow)
    open_loop = noise.output_psd(offset / noise.FOUT, 1e-9, ring=slow)
    corner = gain * noise.FREF / (2 * math.pi)
    assert closed / open_loop == pytest.approx((offset / corner) ** 2, rel=0.05)


def test_detector_sees_sixteen_periods_of_ring_error():
    sigma = 0.3 * PS
    variance = detector_variance(1e-6, ring=noise.white(sigma ** 2))
    assert variance == pytest.approx(N * sigma ** 2, rel=0.01)


def test_detector_sees_two_reference_edges():
    sigma = 0.2 * PS
    variance = detector_variance(1e-6, ref=noise.white(sigma ** 2))
    assert variance == pytest.approx(2 * sigma ** 2, rel=0.01)


def test_detector_error_grows_faster_than_the_output_error():
    # the ring's error after N periods against its mean over the output edges: sqrt(16 / 7.5)
    sigma = 0.3 * PS
    ratio = math.sqrt(detector_variance(1e-6, ring=noise.white(sigma ** 2))
                      / output_variance(1e-6, ring=noise.white(sigma ** 2)))
    assert ratio == pytest.approx(math.sqrt(16 / 7.5), rel=0.01)


# netlists and ngspice files

CHAIN = """\
.subckt chain VDD VSS IN MID OUT VBN
Np1 MID IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 MID IN s1 VSS nmos_lvt l=20n nfin=2
Nb1 s1 VBN VSS VSS nmos_lvt l=20n nfin=4
Np2 OUT MID VDD VDD pmos_lvt l=20n nfin=4
Nn2 OUT MID VSS VSS nmos_lvt
+ l=20n nfin=4
C1 MID VSS 0.15f
.ends chain
"""


def test_subcircuit_reads_ports_and_continued_lines():
    ports, devices = noise.subcircuit(CHAIN, "chain")
    assert ports == ["VDD", "VSS", "IN", "MID", "OUT", "VBN"]
    assert [name for name, _, _ in devices] == ["Np1", "Nn1", "Nb1", "Np2", "Nn2", "C1"]
    assert devices[4][1] == ["OUT", "MID", "VSS", "VSS"]


def test_instances_inside_a_cell_are_expanded():
    text = CHAIN + ".subckt outer VDD VSS A Y VB\nxin VDD VSS A mid Y VB chain\n.ends outer\n"
    ports, devices = noise.subcircuit(text, "outer")
    assert ports == ["VDD", "VSS", "A", "Y", "VB"]
    assert devices[1] == ("xin.Nn1", ["MID", "A", "XIN.S1", "VSS"], "nmos_lvt l=20n nfin=2")
    assert noise.noise_name("x3", devices[1][0]) == "n.x3.xin.nn1"
    assert noise.flat_name("out", devices[1][0]) == "Nout_xin_Nn1"


def test_fan_in_follows_gates_and_stacks():
    _, devices = noise.subcircuit(CHAIN, "chain")
    assert noise.fan_in(devices, "OUT", stop=("IN", "VBN")) == ["OUT", "MID", "S1"]


def test_flatten_prefixes_inner_nets():
    nets = {"VDD": "vdd", "VSS": "0", "IN": "a", "MID": "m", "OUT": "y", "VBN": "vbn"}
    lines, held = noise.flatten(CHAIN, "chain", nets, "ch")
    assert lines[1] == "Nch_Nn1 m a ch_s1 0 nmos_lvt l=20n nfin=2"
    assert ("S1", "ch_s1") in held and ("VBN", "vbn") not in held


def test_missing_cell_and_unknown_port_fail():
    with pytest.raises(noise.NoiseError, match="no complete"):
        noise.subcircuit(CHAIN, "other")
    with pytest.raises(noise.NoiseError, match="VBN"):
        noise.wrapper(CHAIN, "chain", "chain_bench", ["VDD", "VSS", "IN", "MID", "OUT"])
    with pytest.raises(noise.NoiseError, match="not understood"):
        noise.subcircuit(".subckt bad A B\nNx A B\n.ends\n", "bad")


def test_wrapper_joins_ports_by_name():
    text = noise.wrapper(CHAIN, "chain", "chain_bench", ["VBN", "VDD", "VSS", "IN", "OUT", "MID", "X"])
    assert text.splitlines()[1] == "xchain VDD VSS IN MID OUT VBN chain"


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "points.raw"
    noise.write_raw(path, {"n1": [0.1, 0.2, 0.3], "w1": [1e3, -2e3, 0.0]})
    vectors = noise.read_raw(path)
    np.testing.assert_allclose(vectors["w1"], [1e3, -2e3, 0.0])
    np.testing.assert_allclose(vectors["index"], [0, 1, 2])


def test_cut_or_missing_raw_file_fails(tmp_path):
    path = tmp_path / "points.raw"
    noise.write_raw(path, {"n1": [0.1, 0.2, 0.3]})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(noise.NoiseError, match="numbers"):
        noise.read_raw(path)
    lines[-2] = "\tzero"
    path.write_text("\n".join(lines))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_raw(tmp_path / "absent.raw")


def test_device_noise_splits_thermal_and_flicker():
    vectors = {"frequency": np.array([1e6, 1e9]),
               "onoise_n.x2.nps1": np.array([math.sqrt(5e-20 + 4e-14 / 1e6), math.sqrt(5e-20 + 4e-14 / 1e9)]),
               "onoise_n.x2.nps1_1overf": np.sqrt(4e-14 / np.array([1e6, 1e9]))}
    thermal, flicker = noise.device_noise(vectors, ["n.x2.nps1"])
    assert thermal["n.x2.nps1"] == pytest.approx(5e-20, rel=1e-6)
    assert flicker["n.x2.nps1"] == pytest.approx(4e-14, rel=1e-6)
    with pytest.raises(noise.NoiseError, match="no vectors"):
        noise.device_noise(vectors, ["n.x3.nps1"])
    with pytest.raises(noise.NoiseError, match="no point"):
        noise.device_noise({**vectors, "frequency": np.array([1e5, 1e9])}, ["n.x2.nps1"])


def test_log_values_need_every_row():
    log = "gain 0 -4.8 12.9\nnoise text\ngain 1 -6.4 9.9\n"
    np.testing.assert_allclose(noise.log_values(log, "gain", 2), [[-4.8, 12.9], [-6.4, 9.9]])
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.log_values("gain 1 -6.4 9.9\n", "gain", 2)
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.log_values("gain 0 -4.8 x\n", "gain", 2)


# operating points of the held stages

def test_inner_nets_are_named_as_ngspice_names_them():
    text = CHAIN + ".subckt outer VDD VSS A Y VB\nxin VDD VSS A mid Y VB chain\n.ends outer\n"
    assert noise.inner_nets(text, {"x1": "chain", "x2": "outer"}) == ["x1.s1", "x2.mid", "x2.xin.s1"]


def pwl_pairs(lines):
    """Times and values of each PWL source in replay lines, by source name."""
    sources = {}
    name = None
    for line in lines:
        if line.startswith("v"):
            name = line.split()[0]
            sources[name] = []
        elif line.startswith("+ ") and line != "+ )":
            numbers = [float(word) for word in line[2:].split()]
            sources[name] += list(zip(numbers[0::2], numbers[1::2]))
    return {name: np.array(pairs) for name, pairs in sources.items()}


def test_replay_rises_from_zero_then_follows_the_window():
    time = np.linspace(0, 2e-9, 2001)
    waves = {"n1": (time, 0.35 + 0.3 * np.sin(2 * np.pi * time / T)), "vbn": (time, 0.4 + 0 * time)}
    start, stop, ramp = 1.0e-9 + 0.3 * PS, 1.5e-9, 20 * PS
    pairs = pwl_pairs(noise.replay_lines(waves, ("n1", "vbn"), start, stop, ramp))
    assert sorted(pairs) == ["vn1", "vvbn"]
    replay = pairs["vn1"]
    np.testing.assert_allclose(replay[0], [0, 0])
    assert replay[1, 0] == pytest.approx(ramp)
    assert replay[-1, 0] == pytest.approx(ramp + stop - start)
    assert np.all(np.diff(replay[:, 0]) > 0)
    original = replay[1:, 0] - ramp + start
    np.testing.assert_allclose(replay[1:, 1], 0.35 + 0.3 * np.sin(2 * np.pi * original / T), atol=2e-6)


class TraceRuns:
    """Stands in for Runs: records the trace run's lines and writes the given inner-net trace."""

    def __init__(self, folder, trace):
        self.folder = folder
        self.trace = trace
        self.calls = []

    def run(self, name, template, params=None, csparams=None, lines=(), includes=(), results=()):
        self.calls.append((name, Path(template).name, csparams, list(lines)))
        stop = csparams["stop"]
        time = np.linspace(0, stop, 4001)
        noise.write_raw(self.folder / "trace.raw",
                        {"time": time, **{f"v({net})": shape(time) for net, shape in self.trace.items()}})


def test_held_states_are_read_in_the_last_traced_cycle(tmp_path):
    time = np.linspace(0, 3e-9, 3001)
    waves = {node: (time, 0 * time) for node in noise.RING_NODES + ("vbn", "vbp")}
    times = 2e-9 + (np.arange(8) + 0.25) * T / 8
    ramp = noise.TRACE_RAMP
    start = times[0] - (noise.TRACE_CYCLES - 1) * T

    # a sawtooth in the ring's own time, rising by 3 mV a cycle
    def sawtooth(replayed):
        original = replayed - ramp + start
        return (original % T) / T * 0.7 + 3e-3 * original / T

    runs = TraceRuns(tmp_path, {"x1.a": sawtooth, "x2.b": lambda t: 0.1 + 0 * t})
    states, change = noise.held_states(runs, waves, times, T, ["x1.a", "x2.b"])
    name, template, csparams, lines = runs.calls[0]
    assert template == "noise_trace.sp"
    assert csparams["stop"] == pytest.approx(ramp + noise.TRACE_CYCLES * T)
    assert ".save v(x1.a) v(x2.b)" in lines
    assert sorted(pwl_pairs(lines)) == sorted(f"v{node}" for node in noise.RING_NODES + ("vbn", "vbp"))
    np.testing.assert_allclose(states["x1.a"], (np.arange(8) + 0.25) / 8 * 0.7 + 3e-3 * times / T, atol=1e-3)
    np.testing.assert_allclose(states["x2.b"], 0.1)
    assert change == pytest.approx(3e-3, abs=0.5e-3)

    runs = TraceRuns(tmp_path, {"x1.a": sawtooth})
    with pytest.raises(noise.NoiseError, match="x2.b"):
        noise.held_states(runs, waves, times, T, ["x1.a", "x2.b"])


def test_nodeset_of_one_point_names_every_inner_net():
    states = {"x1.fbinv": np.array([0.68, 0.02]), "x2.p2": np.array([0.699, 0.6012])}
    assert noise.nodeset_line(states, 1) == ".nodeset v(x1.fbinv)=0.02000 v(x2.p2)=0.60120"


def test_stepping_is_read_from_the_log():
    assert noise.stepped("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert noise.stepped("Warning: spice3 gmin stepping failed\nNote: Starting source stepping\n")
    assert not noise.stepped("Doing analysis at TEMP = 25.000000\ngain 0 -1.9 9.7\n")


def test_a_held_point_far_from_the_circuit_fails():
    log = "gain 0 -16.5 1.6\ncurrent 0 -0.000332 0.000204 3.57e-06 -0.00012 0.000199\n"
    gain, current, needed = noise.read_point(log, 7)
    np.testing.assert_allclose(gain, [-16.5, 1.6])
    assert current[0] == pytest.approx(-0.000332) and not needed
    with pytest.raises(noise.NoiseError, match="held point 7"):
        noise.read_point("gain 0 -1.2 -8.5e7\ncurrent 0 -7.4e6 0.000204 3.57e-06 -0.00012 0\n", 7)
