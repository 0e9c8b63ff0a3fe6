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


# VCO GAIN AT THE LOCK POINT

def load_spur_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "spur.py"
    spec = importlib.util.spec_from_file_location("spur_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line(v, slope=66e6):
    return 2.48e9 + slope * (v - 0.4674)


def test_lock_gain_takes_the_secants_last_step_as_its_chord():
    bench = load_spur_bench()
    runs = []
    points = {v: line(v) for v in (0.6, 0.4507, 0.4674)}
    gain, pair = bench.lock_gain(0.4674, points, lambda v: runs.append(v) or line(v), centre=0.6)
    assert gain == pytest.approx(66e6) and pair == (0.4507, 0.4674)
    assert runs == []


@pytest.mark.parametrize("points, expected", [({0.6: None}, 0.625), ({0.6: None, 0.66: None}, 0.625),
                                              ({0.6: None, 0.592: None}, 0.625)])
def test_lock_gain_runs_one_point_toward_the_centre_without_a_near_step(points, expected):
    bench = load_spur_bench()
    runs = []
    points = {v: line(v, 70e6) for v in points}
    gain, pair = bench.lock_gain(0.6, points, lambda v: runs.append(v) or line(v, 70e6), centre=0.6)
    assert runs == [pytest.approx(expected)]
    assert gain == pytest.approx(70e6) and pair == (0.6, pytest.approx(expected))
    bench.lock_gain(0.7, {0.7: 2.48e9}, lambda v: runs.append(v) or 2.47e9, centre=0.6)
    assert runs[-1] == pytest.approx(0.675)


def test_lock_gain_fails_without_the_lock_run_or_with_a_falling_band():
    bench = load_spur_bench()
    with pytest.raises(bench.vco.MeasurementError, match="no run at the lock point"):
        bench.lock_gain(0.5, {0.6: 2.48e9}, line)
    with pytest.raises(bench.vco.MeasurementError, match="gain"):
        bench.lock_gain(0.6, {0.6: line(0.6), 0.58: line(0.6) + 1e6}, line)
