"""Start of a transistor top run in lock: band, control voltage and REF on the ring's own edge."""

import numpy as np

import fit

# INJEN rises at ENABLE_AT; the window run's one REF edge comes LATE_REF after it
ENABLE_AT = 4e-9
LATE_REF = 4.5e-9

# largest step of the top's runs; at ff 2 and 1.5 ps stop with "Timestep too small" on NSEL0
TOP_STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1e-12}

# INJEN that rises inside a window opens a short one, which holds the ring with REF low, so a
# later INJEN edge is tried, a few ring periods on
ENABLE_TRIES = 3
ENABLE_STEP_PERIODS = 2.5


class StartError(Exception):
    pass


def lock_row(bench, committed, target_ghz):
    """The band that holds the target nearest its middle by the committed table, and its fresh row.

    Moves one band up or down while the fresh row misses the target.
    """
    table = np.array(committed["LINE_FREQ_GHZ"], dtype=float).reshape(fit.BANDS, -1)
    band, _ = fit.lock_point(table, target_ghz)
    tried = set()
    while band not in tried:
        tried.add(band)
        row = np.array(fit.line_band(bench, band)[0])
        if row[0] <= target_ghz <= row[-1]:
            return band, row
        band = min(max(band + (1 if target_ghz > row[-1] else -1), 0), fit.BANDS - 1)
    raise StartError(f"no band near the committed one reaches {target_ghz} GHz")


def start_vctrl(row, target_ghz):
    return float(np.interp(target_ghz, row, fit.LINE_VCTRL_V))


def first_window(window_run, enable, period):
    """INJEN edge, the ring's own FB edge in the first window and the reference buffer's delay.

    ``window_run(enable)`` runs the top with INJEN rising at ``enable`` and one late REFIN edge,
    and returns its edges as {signal: {"rise": times, "fall": times}} for refin, ref, fb and sel.
    """
    for _ in range(ENABLE_TRIES):
        edges = window_run(enable)
        opening = edges["sel"]["rise"][edges["sel"]["rise"] > enable]
        if not len(opening):
            raise StartError("no select window opened after injection was enabled")
        own = edges["fb"]["rise"][edges["fb"]["rise"] > opening[0]][0]
        if opening[0] - enable > period / 2 and own - opening[0] < period / 2:
            break
        enable += ENABLE_STEP_PERIODS * period
    else:
        raise StartError("every INJEN edge tried fell inside a select window")
    refin_rise = edges["refin"]["rise"][0]
    delay = edges["ref"]["rise"][edges["ref"]["rise"] > refin_rise][0] - refin_rise
    return enable, own, delay
