"""Signal builders shared by the measurement tests."""

from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

FREF = 250e6
FOUT = 4.0e9
N = 16
TOUT = 1 / FOUT
TREF = 1 / FREF


def trapezoid(rises, high=0.5, edge=10e-12, swing=0.7):
    """Clock from 0 to ``swing`` with linear edges starting at each rise.

    The fall starts ``high`` of the way to the next rise, so the mid-level duty is ``high``.
    Only the corners are stored, which gives the uneven time step of a simulator.
    """
    rises = np.asarray(rises, dtype=float)
    falls = rises[:-1] + high * np.diff(rises)
    corners = np.stack(
        [rises[:-1], rises[:-1] + edge, falls, falls + edge], axis=1
    ).ravel()
    levels = np.tile([0.0, swing, swing, 0.0], len(falls))
    return corners, levels


def uneven_grid(stop, step, seed=1):
    """Time points from 0 to ``stop`` with steps spread between half and 1.5 times ``step``."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_wrdata(path, t, *values):
    """Write columns as ngspice's wrdata does with numdgt=15, one (time, value) pair per vector."""
    columns = []
    for v in values:
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns), fmt="% .15e")


@pytest.fixture
def cases():
    return CASES
