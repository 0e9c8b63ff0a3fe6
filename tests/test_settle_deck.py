import re

import numpy as np
import pytest

from benches.pllbench import settle
from benches.pllbench.loopdeck import T_REF

COEFFICIENTS = (2440e6 - 0.7 * 56e6, 56e6, 0.0)


def settle_deck(cycles=8, max_step=50e-12):
    return settle.deck("header.spice", "cells.spice", 1.2, COEFFICIENTS, 0.7, 0.33e-9, 19, cycles,
                       1.6e-9, "settle.raw", max_step)


def grid_times(text):
    body = re.search(r"^vgrid grid 0 pwl\((.*?)\)$", text, re.MULTILINE | re.DOTALL).group(1)
    values = [float(v) for v in body.replace("\n+", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_grid_lies_about_every_divider_and_reference_edge():
    text = settle_deck()
    times, levels = grid_times(text)
    assert np.all(levels == 0)
    assert np.all(np.diff(times) > 0.5e-12)
    f_start = COEFFICIENTS[0] + 0.7 * COEFFICIENTS[1]
    edges, _ = settle.divider_edges(19, 8, settle.first_divider_edge(f_start, 0.33e-9)[0], 0.33e-9 * f_start)
    for edge in edges[:8] / f_start:
        near = times[(times > edge + settle.DIVIDER_WINDOW[0] - 1e-12) &
                     (times < edge + settle.DIVIDER_WINDOW[1] + 1e-12)]
        # one breakpoint every 20 ps over the window
        assert near.size == pytest.approx(21, abs=1)
        assert np.max(np.diff(near)) <= settle.EDGE_GRID + 1e-12
    source = float(re.search(r"pulse\(0 1.2 (\S+)", text).group(1))
    for k in range(8):
        start = source + k * T_REF
        near = times[(times >= start + settle.REFERENCE_WINDOW[0] - 1e-12) &
                     (times <= start + settle.REFERENCE_WINDOW[1] + 1e-12)]
        assert near.size >= 15


def test_grid_leaves_the_quiet_stretches_to_the_maximum_step():
    times, _ = grid_times(settle_deck())
    gaps = np.diff(times)
    # most of each reference period has no breakpoint
    assert np.sum(gaps[gaps > 1e-9]) > 0.8 * (times[-1] - times[0]) - 8 * 0.8e-9
    assert ".tran 5.000e-11" in settle_deck()


def test_grid_ends_before_the_run_does():
    text = settle_deck(cycles=4)
    times, _ = grid_times(text)
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.MULTILINE).group(1))
    assert times[-1] < stop
    assert times[0] == 0 and times[1] > 0


def test_settling_deck_solves_with_klu_and_runs_no_noise():
    text = settle_deck()
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap rshunt=1e10 klu"]
    assert not [line for line in text.lower().splitlines() if line.split()[:1] in ([".noise"], ["noise"])]
