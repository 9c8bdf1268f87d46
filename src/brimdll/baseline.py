"""A locked run's own cycles before a change, in place of a second run without the change."""

import numpy as np

from brimdll.waveform import check_times, check_trace


def step_deviation(wave, refin, lead, after, offset, shift=0.0, baseline_cycles=4):
    """Deviation of a trace after a reference step from its mean over the cycles before it.

    ``refin`` holds the reference edges, ``lead`` of them before the step and at least ``after``
    from it on. The trace is sampled ``offset`` after each edge from the step on. Before the step
    it is sampled ``shift + offset`` after the last ``baseline_cycles`` edges, where ``shift`` is
    the step itself, so the baseline is read at the same time of its cycle as a run without the
    step would be read beside the stepped one. Returns the deviations, the baseline and the
    baseline's drift per reference cycle (a straight-line fit over its cycles).
    """
    times, values = check_trace(*wave)
    edges = check_times(refin, "reference edges")
    lead, after, baseline_cycles = int(lead), int(after), int(baseline_cycles)
    if baseline_cycles < 2:
        raise ValueError(f"at least two baseline cycles are needed, not {baseline_cycles}")
    if lead < baseline_cycles:
        raise ValueError(f"{lead} cycles before the step, the baseline needs {baseline_cycles}")
    if after < 1 or len(edges) < lead + after:
        raise ValueError(f"{len(edges)} reference edges, {lead} before the step and {after} "
                         f"after it are needed")
    base_times = edges[lead - baseline_cycles:lead] + shift + offset
    step_times = edges[lead:lead + after] + offset
    if base_times[0] < times[0] or step_times[-1] > times[-1]:
        raise ValueError("the trace does not cover every sampled cycle")

    base = np.interp(base_times, times, values)
    samples = np.interp(step_times, times, values)
    drift = float(np.polyfit(np.arange(baseline_cycles), base, 1)[0])
    baseline = float(base.mean())
    return samples - baseline, baseline, drift
