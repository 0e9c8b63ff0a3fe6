import numpy as np
import pytest

from benches.pllbench.phase import MeasurementError
from benches.pllbench.refspur import (check_balance, divider_lags, pwl_square, read_log,
                                      ripple_amplitudes, sideband_dbc, worst_spur)

F_REF = 96e6
T_REF = 1 / F_REF
KVCO = 75e6
UV = 1e-6


def trace(tones, cycles=48, step=20e-12, drift=None, jitter=False):
    """vtune over cycles reference periods: 0.7 V plus tones given as (harmonic, peak V, phase),
    sampled every step or, with jitter, at uneven steps up to step as ngspice takes them."""
    if jitter:
        rng = np.random.default_rng(7)
        t = np.cumsum(np.concatenate(([0.0], rng.uniform(0.2, 1.0, int(cycles * T_REF / step * 1.7)) * step)))
        t = t[t <= cycles * T_REF]
    else:
        t = np.arange(0, cycles * T_REF, step)
    v = 0.7 + sum(a * np.cos(2 * np.pi * k * F_REF * t + p) for k, a, p in tones)
    if drift is not None:
        v = v + drift(t)
    return t, v


def level(amplitude, k=1):
    return 20 * np.log10(KVCO * amplitude / (2 * k * F_REF))


# KNOWN RIPPLE

@pytest.mark.parametrize("amplitude, start_phase", [(500 * UV, 0.0), (40 * UV, 1.1), (3e-3, -2.0)])
def test_sinusoidal_ripple_gives_its_spur(amplitude, start_phase):
    t, v = trace([(1, amplitude, start_phase)])
    amplitudes = ripple_amplitudes(t, v, 10 * T_REF + 1.3e-9, 32)
    assert amplitudes[0] == pytest.approx(amplitude, rel=0.01)
    levels, worst, k = worst_spur(KVCO, amplitudes)
    assert k == 1
    assert worst == pytest.approx(level(amplitude), abs=0.5)


def test_sideband_is_narrow_band_fm():
    # 1 mV at 96 MHz on 75 MHz/V: a peak deviation of 0.78 mrad, sidebands of half that
    assert sideband_dbc(KVCO, 1e-3, F_REF) == pytest.approx(20 * np.log10(75e6 * 1e-3 / 192e6), abs=1e-9)
    assert sideband_dbc(2 * KVCO, 1e-3, F_REF) - sideband_dbc(KVCO, 1e-3, F_REF) == pytest.approx(6.02, abs=0.01)
    assert sideband_dbc(KVCO, 1e-3, 2 * F_REF) - sideband_dbc(KVCO, 1e-3, F_REF) == pytest.approx(-6.02, abs=0.01)


def test_uneven_ngspice_steps_read_the_same():
    t, v = trace([(1, 200 * UV, 0.4), (2, 80 * UV, 2.0)], jitter=True)
    amplitudes = ripple_amplitudes(t, v, 12 * T_REF, 32)
    assert amplitudes[0] == pytest.approx(200 * UV, rel=0.01)
    assert amplitudes[1] == pytest.approx(80 * UV, rel=0.01)


def test_sawtooth_gives_its_fourier_series():
    # a falling sawtooth of 10 mV peak to peak has harmonics of 10 mV / (pi k)
    t = np.arange(0, 48 * T_REF, 10e-12)
    v = 0.7 + 0.01 * (0.5 - (t * F_REF) % 1)
    amplitudes = ripple_amplitudes(t, v, 8 * T_REF + 2e-9, 32)
    for k in (1, 2, 3):
        assert amplitudes[k - 1] == pytest.approx(0.01 / (np.pi * k), rel=0.02)


# DRIFT

@pytest.mark.parametrize("drift", [
    lambda t: 5e4 * t,                                        # 50 mV a microsecond
    lambda t: -0.02 * np.exp(-t / 95e-9),                     # the cp node's R1 C2 relaxation
    lambda t: 1e-3 * np.sin(2 * np.pi * 1.3e6 * t),           # a slow wander
])
def test_slow_drift_plus_ripple_still_gives_the_ripple(drift):
    t, v = trace([(1, 300 * UV, 0.7)], drift=drift)
    amplitudes = ripple_amplitudes(t, v, 14 * T_REF + 4e-9, 32)
    assert amplitudes[0] == pytest.approx(300 * UV, rel=0.03)
    assert worst_spur(KVCO, amplitudes)[1] == pytest.approx(level(300 * UV), abs=0.5)


def test_ramp_alone_reads_no_ripple():
    t, v = trace([], drift=lambda t: 5e3 * t)
    assert np.all(ripple_amplitudes(t, v, 10 * T_REF, 32) < 0.01 * UV)


# WORST HARMONIC

@pytest.mark.parametrize("first, second, expected", [(100 * UV, 300 * UV, 2), (300 * UV, 100 * UV, 1)])
def test_worst_of_unequal_harmonics_in_both_orders(first, second, expected):
    t, v = trace([(1, first, 0.0), (2, second, 1.0), (3, 20 * UV, 0.5)])
    levels, worst, k = worst_spur(KVCO, ripple_amplitudes(t, v, 10 * T_REF, 32))
    assert k == expected
    assert worst == pytest.approx(level(max(first, second / 2) if expected == 1 else second, expected), abs=0.5)
    assert worst == max(levels)


def test_third_harmonic_can_be_the_worst():
    t, v = trace([(1, 10 * UV, 0.0), (2, 10 * UV, 0.0), (3, 200 * UV, 0.0)])
    levels, worst, k = worst_spur(KVCO, ripple_amplitudes(t, v, 10 * T_REF, 32))
    assert k == 3
    assert worst == pytest.approx(level(200 * UV, 3), abs=0.5)


# DIVIDER EDGES

def test_divider_lags_follow_the_accumulated_error():
    # ratios 25, 26, 26, 25 about 25.5: each edge moves by (N - 25.5) VCO periods of T/25.5
    lags = divider_lags([25, 26, 26, 25], 25.5, T_REF, 1e-9)
    vco = T_REF / 25.5
    assert lags == pytest.approx([1e-9, 1e-9 - 0.5 * vco, 1e-9, 1e-9 + 0.5 * vco])


def test_square_wave_crosses_half_supply_at_its_edges():
    edges = np.array([5e-9, 5e-9 + T_REF + 0.3e-9])
    points = np.array(pwl_square(edges, 1.2, T_REF, 100e-12).split(), dtype=float).reshape(-1, 2)
    rising = np.interp(0.6, points[1:3, 1], points[1:3, 0])
    assert rising == pytest.approx(edges[0], abs=1e-15)
    assert np.all(np.diff(points[:, 0]) > 0)
    with pytest.raises(MeasurementError):
        pwl_square(edges[::-1], 1.2, T_REF, 100e-12)


# LOCK POINT

SWING = (-0.47e-9, 0.47e-9)


def test_balance_inside_the_lock_window_passes():
    check_balance(76e-6, 0.93e-9, SWING, 2.5e-9)
    check_balance(76e-6, -1.5e-9, SWING, 2.5e-9)


@pytest.mark.parametrize("slope, balance", [
    (-76e-6, 0.93e-9),      # up switches of the wrong polarity
    (0.0, 0.93e-9),         # no answer
    (76e-6, 2.2e-9),        # the modulator's swing reaches the lag side of the window
    (76e-6, -2.2e-9),       # and the lead side
    (76e-6, 10.4e-9),       # a bleed as large as the pump
    (76e-6, np.nan),
])
def test_pump_without_a_lock_point_fails(slope, balance):
    with pytest.raises(MeasurementError):
        check_balance(slope, balance, SWING, 2.5e-9)


# MISSING OR GARBLED INPUTS

LOG = """Circuit: piafrac reference spur
Transient analysis time = 41.25
start_current        =  -6.99201e-06
"""


def test_log_values_are_read():
    values = read_log(LOG, ["Transient analysis time", "start_current"])
    assert values == {"Transient analysis time": 41.25, "start_current": -6.99201e-06}


@pytest.mark.parametrize("log", [
    "Circuit: piafrac reference spur\nTransient analysis time = 41.25\n",
    LOG.replace("-6.99201e-06", "failed"),
    LOG.replace("-6.99201e-06", "nan"),
    LOG + "start_current = -7e-06\n",
    "",
])
def test_log_without_its_lines_or_with_a_garbled_value_fails(log):
    with pytest.raises(MeasurementError):
        read_log(log, ["Transient analysis time", "start_current"])


@pytest.mark.parametrize("case", ["short window", "fractional cycles", "outside", "not finite",
                                  "unequal", "backwards", "coarse", "too few harmonics"])
def test_garbled_trace_fails(case):
    t, v = trace([(1, 300 * UV, 0.0)])
    start, cycles = 10 * T_REF, 32
    if case == "short window":
        cycles = 4
    elif case == "fractional cycles":
        cycles = 31.5
    elif case == "outside":
        start = 20 * T_REF
    elif case == "not finite":
        v[500] = np.nan
    elif case == "unequal":
        v = v[:-1]
    elif case == "backwards":
        t[100], t[101] = t[101], t[100]
    elif case == "coarse":
        t, v = t[::40], v[::40]
    if case == "too few harmonics":
        with pytest.raises(MeasurementError):
            worst_spur(KVCO, ripple_amplitudes(t, v, start, cycles, harmonics=2))
        return
    with pytest.raises(MeasurementError):
        ripple_amplitudes(t, v, start, cycles)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (np.nan, 1e-3), (KVCO, 0.0), (KVCO, -1e-3)])
def test_gain_or_amplitude_out_of_range_fails(kvco, amplitude):
    with pytest.raises(MeasurementError):
        sideband_dbc(kvco, amplitude, F_REF)
