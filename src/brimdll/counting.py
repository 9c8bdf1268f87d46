"""Counting clock edges between marks, for the injection counter."""

import numpy as np

from brimdll.waveform import check_times


def cycles_between(clock_edges, marks):
    """Clock edges after each mark up to and including the next one, for each pair of marks.

    A divider that counts right gives its ratio for every pair. Fewer than two marks give an
    empty list.
    """
    edges = check_times(clock_edges, "clock edges")
    marks = check_times(marks, "marks")
    positions = np.searchsorted(edges, marks, side="right")
    return [int(count) for count in np.diff(positions)]


def counts_right(counts, ratio, least):
    """True when at least ``least`` counts are given and every one equals ``ratio``."""
    return len(counts) >= least and all(count == ratio for count in counts)
