import numpy as np
import pytest

from brimdll.counting import counts_right, cycles_between

PERIOD = 1 / 6e9


@pytest.mark.parametrize("ratio", [16, 19])
def test_counts_a_divider_output(ratio):
    clock = np.arange(200) * PERIOD
    marks = clock[5::ratio] + PERIOD / 3
    counts = cycles_between(clock, marks)
    assert counts == [ratio] * (len(marks) - 1)
    assert counts_right(counts, ratio, 3)


def test_a_slipped_count_is_seen():
    clock = np.arange(100) * PERIOD
    marks = clock[[2, 18, 35, 51]] + PERIOD / 3
    counts = cycles_between(clock, marks)
    assert counts == [16, 17, 16]
    assert not counts_right(counts, 16, 3)
    assert not counts_right(counts[:2], 16, 3)


def test_edge_on_a_mark_counts_once():
    clock = np.arange(40) * PERIOD
    assert cycles_between(clock, clock[[3, 19]]) == [16]


def test_garbled_edges_fail():
    with pytest.raises(ValueError, match="clock edges"):
        cycles_between([1e-9, 0.5e-9], [0.0])
    with pytest.raises(ValueError, match="marks"):
        cycles_between([0.0, 1e-9], [np.nan])
