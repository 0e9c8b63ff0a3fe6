import numpy as np
import pytest

from benches.pllbench.phase import MeasurementError
from benches.pllbench.spur import frac_spur_dbc

F_REF = 96e6
CARRIER = 2440e6


def fm_trace(tones, cycles=20000, offset_hz=0.0):
    """Mean VCO frequency over each reference cycle for a carrier with sinusoidal FM, each tone
    given as (modulation frequency, peak phase deviation in rad, phase)."""
    t = np.arange(cycles + 1) / F_REF
    phase = sum(beta * np.sin(2 * np.pi * fm * t + start) for fm, beta, start in tones)
    return CARRIER + offset_hz + np.diff(phase) * F_REF / (2 * np.pi)


@pytest.mark.parametrize("fm, beta", [(750e3, 0.02), (123.456e3, 0.002), (2.0417e6, 0.1)])
def test_sinusoidal_fm_reads_beta_over_two(fm, beta):
    trace = fm_trace([(fm, beta, 0.3)])
    assert frac_spur_dbc(trace, CARRIER, fm) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_tone_is_read_beside_a_larger_one_and_a_carrier_offset():
    trace = fm_trace([(750e3, 0.002, 1.0), (3e6, 0.05, 0.0)], offset_hz=3e3)
    assert frac_spur_dbc(trace, CARRIER, 750e3) == pytest.approx(-60, abs=0.5)
    assert frac_spur_dbc(trace, CARRIER, 3e6) == pytest.approx(20 * np.log10(0.025), abs=0.5)
    assert frac_spur_dbc(trace, CARRIER, 1.3e6) < -90


def test_doubled_deviation_reads_6_db_higher():
    low = frac_spur_dbc(fm_trace([(500e3, 0.01, 0.0)]), CARRIER, 500e3)
    high = frac_spur_dbc(fm_trace([(500e3, 0.02, 0.0)]), CARRIER, 500e3)
    assert high - low == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("case", ["empty", "not finite", "two columns", "short", "wrong carrier",
                                  "offset above nyquist", "offset not finite"])
def test_missing_or_garbled_trace_fails(case):
    trace, carrier, offset = fm_trace([(750e3, 0.02, 0.0)]), CARRIER, 750e3
    if case == "empty":
        trace = np.array([])
    elif case == "not finite":
        trace[100] = np.nan
    elif case == "two columns":
        trace = np.stack([trace, trace])
    elif case == "short":
        trace = trace[:500]
    elif case == "wrong carrier":
        carrier = 2.0e9
    elif case == "offset above nyquist":
        offset = 50e6
    elif case == "offset not finite":
        offset = np.inf
    with pytest.raises(MeasurementError):
        frac_spur_dbc(trace, carrier, offset)


def test_missing_trace_fails():
    with pytest.raises(MeasurementError):
        frac_spur_dbc(None, CARRIER, 750e3)
