import functools
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from benches.pllbench.phase import (MeasurementError, accumulated_quantization, average_power,
                                    corrected_phase_error, cycle_charges, lock_decision, pump_answer,
                                    rising_edges)
from benches.pllbench.raw import RawFileError, read_raw

CASES = Path(__file__).resolve().parent / "cases"


@functools.cache
def rc_step():
    """Folder holding the binary and ASCII raw files that ngspice writes from tests/cases/rc_step.sp."""
    folder = Path(tempfile.mkdtemp(prefix="rc_step_"))
    shutil.copyfile(CASES / "rc_step.sp", folder / "rc_step.sp")
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder
REF_PERIOD = 1 / 96e6
FRACTION = 436907                      # channel 19 in 20 bits
N_AVG = 25 + FRACTION / 2**20          # 25.416667
PS = 1e-12


# SYNTHETIC LOOP

def mash111(count, seed=19):
    modulus = 2**20
    accumulators = np.random.default_rng(seed).integers(0, modulus, 3)
    carries = np.zeros((count, 3), dtype=int)
    for k in range(count):
        carry_in = FRACTION
        for stage in range(3):
            accumulators[stage] += carry_in
            carries[k, stage] = accumulators[stage] >= modulus
            accumulators[stage] %= modulus
            carry_in = accumulators[stage]
    c1, c2, c3 = carries.T
    return 25 + c1 + np.diff(c2, prepend=0) + np.diff(c3, n=2, prepend=[0, 0])


def loop_trace(ratios, n_avg, lag=1e-9, delay=0.3e-9):
    vco_period = REF_PERIOD / n_avg
    t_ref = 20e-9 + REF_PERIOD * np.arange(len(ratios) + 1)
    counts = 40 + np.concatenate(([0], np.cumsum(ratios)))
    t_vco = t_ref[0] + lag - delay + vco_period * (np.arange(counts[-1] + 40) - 40)
    return t_ref, t_vco[counts] + delay, t_vco


# PHASE ERROR

def test_settled_trace_reads_its_lag_and_locks():
    ratios = mash111(192)
    assert ratios.min() >= 22 and ratios.max() <= 29

    result = corrected_phase_error(*loop_trace(ratios, N_AVG), N_AVG)
    assert np.array_equal(result.ratio, ratios)
    assert np.array_equal(result.cycle, np.arange(192))
    assert np.max(np.abs(result.corrected - 1e-9)) < 0.1 * PS

    decision = lock_decision(result.corrected)
    assert decision.locked
    assert decision.mean == pytest.approx(1e-9, abs=0.1 * PS)


@pytest.mark.parametrize("drift, locked", [(1 * PS, True), (3 * PS, False)])
def test_drift_between_windows(drift, locked):
    t_ref, t_div, t_vco = loop_trace(mash111(192), N_AVG)
    t_div = t_div + drift / 32 * np.arange(t_div.size)

    decision = lock_decision(corrected_phase_error(t_ref, t_div, t_vco, N_AVG).corrected)
    assert decision.locked is locked
    assert decision.drift == pytest.approx(drift, abs=0.01 * PS)
    assert decision.spread < 2 * PS


def test_swapped_edges_flip_the_sign():
    t_ref, t_div, t_vco = loop_trace(np.full(100, 25), 25)

    forward = corrected_phase_error(t_ref, t_div, t_vco, 25)
    swapped = corrected_phase_error(t_div, t_ref, t_vco, 25)
    assert forward.corrected == pytest.approx(np.full(100, 1e-9), abs=0.1 * PS)
    assert swapped.corrected == pytest.approx(np.full(100, -1e-9), abs=0.1 * PS)


def test_divider_step_moves_the_error_by_its_own_size():
    t_ref, t_div, t_vco = loop_trace(mash111(100), N_AVG)
    t_div[11:] += 10 * PS

    result = corrected_phase_error(t_ref, t_div, t_vco, N_AVG)
    expected = 1e-9 + np.where(result.cycle > 10, 10 * PS, 0.0)
    assert np.max(np.abs(result.corrected - expected)) < 0.01 * PS


def test_correction_removes_the_modulator_swing():
    result = corrected_phase_error(*loop_trace(mash111(100), N_AVG), N_AVG)
    assert np.ptp(result.raw) > 300 * PS
    assert np.ptp(result.corrected) < 0.1 * PS


def test_ratio_survives_a_divider_delay_of_one_vco_period():
    ratios = mash111(100)
    t_ref, t_div, t_vco = loop_trace(ratios, N_AVG)
    edge_count = np.diff(np.searchsorted(t_vco, t_div, side="right"))
    assert np.array_equal(edge_count, ratios)

    # a delay of one VCO period with 0.5 ps of jitter puts every divider edge on a VCO edge
    t_ref, t_div, t_vco = loop_trace(ratios, N_AVG, delay=REF_PERIOD / N_AVG)
    t_div = t_div + 0.5 * PS * (-1.0) ** np.arange(t_div.size)
    edge_count = np.diff(np.searchsorted(t_vco, t_div, side="right"))
    assert not np.array_equal(edge_count, ratios)

    result = corrected_phase_error(t_ref, t_div, t_vco, N_AVG)
    assert np.array_equal(result.ratio, ratios)
    assert np.max(np.abs(result.corrected - 1e-9)) < 0.6 * PS


@pytest.mark.parametrize("fault", ["missing divider", "extra divider", "missing reference"])
def test_missing_or_extra_edge_fails(fault):
    t_ref, t_div, t_vco = loop_trace(mash111(100), N_AVG)
    if fault == "missing divider":
        t_div = np.delete(t_div, 50)
    elif fault == "extra divider":
        t_div = np.insert(t_div, 51, t_div[50] + 2e-9)
    else:
        t_ref = np.delete(t_ref, 50)

    with pytest.raises(MeasurementError, match="missing or extra"):
        corrected_phase_error(t_ref, t_div, t_vco, N_AVG)


def test_cycle_slip_fails():
    t_ref, t_div, t_vco = loop_trace(mash111(100), N_AVG)
    t_div = t_div + 60 * PS * np.arange(t_div.size)

    with pytest.raises(MeasurementError, match="slipped a cycle"):
        corrected_phase_error(t_ref, t_div, t_vco, N_AVG)


# LOCK DECISION

def settled_error():
    e = np.full(100, 1e-9)
    e[:36] += 200 * PS
    return e


def test_spread_is_taken_from_the_last_window():
    early = settled_error()
    early[50] += 15 * PS
    decision = lock_decision(early)
    assert decision.locked
    assert decision.spread == pytest.approx(0, abs=1e-6 * PS)
    assert decision.drift == pytest.approx(-15 * PS / 32)

    late = settled_error()
    late[90] += 15 * PS
    decision = lock_decision(late)
    assert not decision.locked
    assert decision.spread == pytest.approx(15 * PS * 31 / 32)
    assert decision.drift == pytest.approx(15 * PS / 32)


@pytest.mark.parametrize("step", [1.5 * PS, -1.5 * PS, 2.5 * PS, -2.5 * PS])
def test_drift_sign_and_limit(step):
    e = settled_error()
    e[-32:] += step

    decision = lock_decision(e)
    assert decision.locked is (abs(step) < 2 * PS)
    assert decision.drift == pytest.approx(step)
    assert decision.mean == pytest.approx(1e-9 + step)


def test_lock_needs_64_cycles():
    with pytest.raises(MeasurementError):
        lock_decision(np.full(63, 1e-9))


# PUMP CHARGE A CYCLE

LEAD = 2e-9    # windows open this far ahead of each reference edge

def pump_current(lags, up=88e-6, bleed=8e-6, reset=0.15e-9, start=20e-9, step=2e-12):
    """Bleed all the time, plus an up pulse of lag + reset after each reference edge (a divider lag)
    or a down pulse of -lag + reset before it (a divider lead), with the overlap as both on."""
    t_ref = start + REF_PERIOD * np.arange(len(lags))
    t = np.arange(0, t_ref[-1] + REF_PERIOD, step)
    current = np.full(t.size, -bleed)
    for edge, lag in zip(t_ref, lags):
        if lag >= 0:
            current[(t >= edge) & (t < edge + lag + reset)] += up
            current[(t >= edge + lag) & (t < edge + lag + reset)] -= up
        else:
            current[(t >= edge + lag) & (t < edge + reset)] -= up
            current[(t >= edge) & (t < edge + reset)] += up
    return t, current, t_ref


def test_charge_a_cycle_of_known_pulses():
    lags = np.array([1.0, 0.5, -0.3, 0.0, 2.0]) * 1e-9
    t, current, t_ref = pump_current(lags)
    charge = cycle_charges(t, current, t_ref - LEAD, REF_PERIOD)
    # Steps of 2 ps put each pulse edge on the grid to within one step.
    assert charge == pytest.approx(88e-6 * lags - 8e-6 * REF_PERIOD, abs=88e-6 * 2e-12)
    assert charge[0] > 0 > charge[2]


def test_charge_windows_hold_the_pulse_whatever_the_sample_grid():
    t, current, t_ref = pump_current(np.full(4, 1.5e-9))
    fine = cycle_charges(t, current, t_ref - LEAD, REF_PERIOD)
    coarse = cycle_charges(t[::5], current[::5], t_ref - LEAD, REF_PERIOD)
    assert coarse == pytest.approx(fine, abs=88e-6 * 10e-12)


def test_pump_answer_reads_the_slope_and_balance():
    lags = np.linspace(-0.8, 1.8, 40) * 1e-9
    t, current, t_ref = pump_current(lags)
    answer = pump_answer(lags, cycle_charges(t, current, t_ref - LEAD, REF_PERIOD))
    assert answer.slope == pytest.approx(88e-6, rel=0.01)
    assert answer.balance == pytest.approx(8 / 88 * REF_PERIOD, abs=3e-12)
    reversed_answer = pump_answer(lags, -cycle_charges(t, current, t_ref - LEAD, REF_PERIOD))
    assert reversed_answer.slope == pytest.approx(-88e-6, rel=0.01)


def test_half_a_pump_answers_with_half_the_slope():
    lags = np.linspace(-0.8, 1.8, 40) * 1e-9
    t, current, t_ref = pump_current(lags, up=44e-6, bleed=4e-6)
    assert pump_answer(lags, cycle_charges(t, current, t_ref - LEAD, REF_PERIOD)).slope == \
        pytest.approx(44e-6, rel=0.01)


@pytest.mark.parametrize("case", ["outside", "nan", "short", "backwards"])
def test_garbled_charge_input_fails(case):
    t, current, t_ref = pump_current(np.full(4, 1e-9))
    if case == "outside":
        t_ref = t_ref + 10e-9
    elif case == "nan":
        current[100] = np.nan
    elif case == "short":
        current = current[:-1]
    else:
        t = t[::-1]
    with pytest.raises(MeasurementError):
        cycle_charges(t, current, t_ref - LEAD, REF_PERIOD)


def test_pump_answer_needs_a_spread_of_error():
    with pytest.raises(MeasurementError):
        pump_answer(np.full(10, 1e-9), np.linspace(0, 1e-15, 10))
    with pytest.raises(MeasurementError):
        pump_answer(np.array([1e-9, 2e-9]), np.array([1e-15, 2e-15]))


def test_accumulated_quantization_of_a_known_sequence():
    period = REF_PERIOD
    ratios = np.array([25, 26, 25, 26])
    expected = np.array([0, -0.5, 0, -0.5]) * period / 25.5
    assert accumulated_quantization(ratios, 25.5, period) == pytest.approx(expected)


# SUPPLY POWER

def test_constant_current_power_and_sign():
    t = np.linspace(0, 10e-9, 101)
    assert average_power(t, np.full(101, -5e-3), 1.2, 1.234e-9, 7.89e-9) == pytest.approx(6e-3, rel=1e-12)
    assert average_power(t, np.full(101, 5e-3), 1.2, 1.234e-9, 7.89e-9) == pytest.approx(-6e-3, rel=1e-12)


def test_square_wave_power_is_its_mean():
    corners = np.array([0, 0.95, 1.0, 1.95]) * 1e-9
    levels = np.array([-2e-3, -2e-3, -6e-3, -6e-3])
    t = np.concatenate([corners + 2e-9 * k for k in range(6)] + [[12e-9]])
    current = np.concatenate([levels] * 6 + [[-2e-3]])

    power = average_power(t, current, np.full(t.size, 1.2), 0.5e-9, 10.5e-9)
    assert power == pytest.approx(4.8e-3, rel=1e-12)


def test_ngspice_supply_current_gives_positive_power():
    trace = read_raw(rc_step() / "rc_step_binary.raw", ["i(vdd)"])
    assert np.all(trace["i(vdd)"] < 0)
    assert average_power(trace["time"], trace["i(vdd)"], 1.2, 1e-9, 5e-9) == pytest.approx(0.72e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 2e-9), (3e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9)])
def test_power_window_must_lie_in_the_trace(start, stop):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        average_power(t, np.full(101, -1e-3), 1.2, start, stop)


# EDGES

def test_rising_edges_of_a_sine():
    t = 1.234e-12 + 5e-12 * np.arange(2000)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)

    edges = rising_edges(t, v, 0.85)
    assert edges == pytest.approx((np.arange(10) + 1 / 12) * 1e-9, abs=0.05 * PS)


# RAW FILES

def test_ngspice_binary_and_ascii_files_agree():
    binary = read_raw(rc_step() / "rc_step_binary.raw")
    ascii = read_raw(rc_step() / "rc_step_ascii.raw")
    assert set(binary) == {"time", "v(in)", "v(out)", "i(vdd)"}
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=0)

    assert binary["time"][0] == 0 and binary["time"][-1] == pytest.approx(6e-9)
    assert binary["v(in)"].max() == pytest.approx(1.2)
    assert binary["i(vdd)"] == pytest.approx(np.full(binary["time"].size, -0.6e-3))

    aliases = read_raw(rc_step() / "rc_step_binary.raw", ["vdd#branch", "out"])
    assert np.array_equal(aliases["vdd#branch"], binary["i(vdd)"])
    assert np.array_equal(aliases["out"], binary["v(out)"])


def test_raw_error_is_a_value_error_naming_the_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(ValueError, match="absent.raw: no such file"):
        read_raw(path)
    assert issubclass(RawFileError, ValueError)


def binary_text():
    return (rc_step() / "rc_step_binary.raw").read_bytes()


def ascii_text():
    return (rc_step() / "rc_step_ascii.raw").read_bytes()


GARBLED = {
    "empty": (lambda: b"", "empty"),
    "truncated data": (lambda: binary_text()[:-100], "truncated"),
    "truncated header": (lambda: binary_text()[:150], "header is truncated"),
    "bad count": (lambda: binary_text().replace(b"No. Variables: 4", b"No. Variables: x"), "not a count"),
    "wrong count": (lambda: binary_text().replace(b"No. Variables: 4", b"No. Variables: 5"), "declares 5"),
    "stray bytes": (lambda: binary_text() + b"\x00" * 16, "stray bytes"),
    "noise": (lambda: bytes(range(256)) * 4, "garbled"),
    "ascii truncated": (lambda: ascii_text()[:-200], "data is truncated"),
    "ascii extra point": (lambda: ascii_text() + b" 82\t0\n\t0\n\t0\n\t0\n", "longer than declared"),
    "ascii word": (lambda: ascii_text().replace(b"e-04", b"e-0x", 1), "not a number"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_raw_file_fails(tmp_path, case):
    make, message = GARBLED[case]
    path = tmp_path / "bad.raw"
    path.write_bytes(make())
    with pytest.raises(RawFileError, match=message) as failure:
        read_raw(path)
    assert "bad.raw" in str(failure.value)


def test_time_running_backwards_fails(tmp_path):
    data = bytearray(binary_text())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    values = np.frombuffer(bytes(data[start:]), dtype="<f8").reshape(-1, 4).copy()
    values[10, 0] = values[8, 0]
    path = tmp_path / "backwards.raw"
    path.write_bytes(bytes(data[:start]) + values.tobytes())

    with pytest.raises(RawFileError, match="time does not increase at point 10"):
        read_raw(path)


def test_missing_vector_fails():
    with pytest.raises(RawFileError, match="no vector v\\(tankp\\)"):
        read_raw(rc_step() / "rc_step_binary.raw", ["v(out)", "v(tankp)"])
