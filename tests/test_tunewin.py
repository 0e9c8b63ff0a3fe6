import numpy as np
import pytest

from benches.pllbench import tunewin
from benches.pllbench.raw import RawFileError
from benches.pllbench.tunewin import (MODEL_NAMES, MeasurementError, crossings, delay_results,
                                      kick_charge, mean_power, model_parameters, one_edge,
                                      ramp_results, ramp_schedule, step_schedule, threshold_error)
from test_loopbench import write_ascii_raw

VDD = 1.2
POINTS = {"lo_up": 0.3046, "lo_down": 0.2962, "hi_up": 0.9042, "hi_down": 0.8958}


# SYNTHETIC RAMP RUN
# c1 follows the schedule's source exactly, lo and hi switch with hysteresis at POINTS, the block
# draws a steady current from vwin and its reference, and a charge pulse enters the pin at each
# switching.

def ramp_trace(points=POINTS, vdd=VDD, kick=0.4e-15, supply=6e-6, reference=1.2e-6, leak=10e-12):
    schedule = ramp_schedule(vdd)
    corners = np.array(schedule.points)
    time = np.unique(np.round(np.append(np.arange(0, schedule.stop, 0.05e-6), corners[:, 0]), 14))
    time = time[time <= schedule.stop]
    c1 = np.interp(time, corners[:, 0], corners[:, 1])
    lo = np.zeros_like(time)
    hi = np.zeros_like(time)
    lo_state, hi_state = True, False
    for k, v in enumerate(c1):
        lo_state = v < (points["lo_up"] if lo_state else points["lo_down"])
        hi_state = v > (points["hi_down"] if hi_state else points["hi_up"])
        lo[k], hi[k] = vdd * lo_state, vdd * hi_state
    en = np.where(time < schedule.en_fall, vdd, 0.0)
    lo[en == 0] = 0
    hi[en == 0] = 0
    current = np.full_like(time, leak)
    width = 0.2e-6
    for edges in (crossings(time, lo, vdd / 2), crossings(time, hi, vdd / 2)):
        for edge in edges:
            if edge.time < schedule.falling[1]:
                current += kick * np.exp(-0.5 * ((time - edge.time) / width) ** 2) / (width * np.sqrt(2 * np.pi))
    trace = {"time": time, "v(c1)": c1, "v(lo)": lo, "v(hi)": hi, "v(en)": en,
             "i(vkick)": current, "i(vwin)": np.where(en > 0, -supply, -1e-9),
             "i(vib)": np.where(en > 0, reference, 0.0)}
    return trace, schedule


def test_ramp_run_gives_the_switching_points_and_figures(tmp_path):
    trace, schedule = ramp_trace()
    write_ascii_raw(tmp_path / "ramp.raw", trace)
    result = ramp_results("start_bias = 1.2e-06\n", tmp_path / "ramp.raw", VDD, schedule)
    for name, value in POINTS.items():
        assert result["points"][name] == pytest.approx(value, abs=0.06e-3)
    assert result["hysteresis"]["lo"] == pytest.approx(8.4e-3, abs=0.1e-3)
    assert result["hysteresis"]["hi"] == pytest.approx(8.4e-3, abs=0.1e-3)
    assert result["threshold_error"] == pytest.approx(4.6e-3, abs=0.06e-3)
    assert result["worst"] == "lo_up"
    for charge in result["kicks"].values():
        assert charge == pytest.approx(0.4e-15, rel=0.02)
    for power in result["powers"].values():
        assert power == pytest.approx(VDD * 7.2e-6, rel=1e-6)
    assert result["off_current"] == pytest.approx(1e-9, rel=1e-6)
    assert result["c1_current"] == pytest.approx(10e-12, rel=1e-6)
    assert result["reference_current"] == 1.2e-6


def test_switching_points_follow_the_trace_not_the_window():
    # a comparator 20 mV high at both ends reads 20 mV high
    shifted = {name: value + 0.02 for name, value in POINTS.items()}
    trace, schedule = ramp_trace(shifted)
    points, _ = tunewin.switching_from_trace(trace, VDD, schedule)
    for name, value in shifted.items():
        assert points[name] == pytest.approx(value, abs=0.06e-3)


def test_a_point_far_off_still_gets_its_figure():
    # 100 mV off lies on the fast part of the ramp, and is read as it is
    far = dict(POINTS, hi_down=0.8)
    trace, schedule = ramp_trace(far)
    points, _ = tunewin.switching_from_trace(trace, VDD, schedule)
    assert points["hi_down"] == pytest.approx(0.8, abs=0.3e-3)
    assert threshold_error(points, VDD) == (pytest.approx(0.1, abs=0.3e-3), "hi_down")


@pytest.mark.parametrize("case", ["lo swapped", "hi swapped", "chatter", "hi stuck"])
def test_a_wrong_or_missing_edge_fails(case):
    trace, schedule = ramp_trace()
    time = trace["time"]
    if case == "lo swapped":
        trace["v(lo)"] = np.where(time < schedule.en_fall, VDD - trace["v(lo)"], 0.0)
    elif case == "hi swapped":
        trace["v(hi)"] = np.where(time < schedule.en_fall, VDD - trace["v(hi)"], 0.0)
    elif case == "chatter":
        k = np.flatnonzero(np.diff(trace["v(lo)"]) < 0)[0] + 3
        trace["v(lo)"][k] = VDD
    else:
        trace["v(hi)"][:] = 0.0
    with pytest.raises(MeasurementError):
        tunewin.switching_from_trace(trace, VDD, schedule)


def test_one_edge_takes_only_the_edge_inside_its_window():
    edges = crossings(np.array([0, 1, 2, 3, 4, 5.0]), np.array([0, 1, 1, 0, 0, 1.0]), 0.5)
    assert [(e.time, e.rising) for e in edges] == [(0.5, True), (2.5, False), (4.5, True)]
    assert one_edge(edges, (2, 4), False, "x") == 2.5
    with pytest.raises(MeasurementError, match="must rise"):
        one_edge(edges, (2, 4), True, "x")
    with pytest.raises(MeasurementError, match="no edge"):
        one_edge(edges, (3, 4), True, "x")
    with pytest.raises(MeasurementError, match="once"):
        one_edge(edges, (0, 3), True, "x")


# WORST POINT

@pytest.mark.parametrize("worst, offset", [("lo_up", 0.021), ("lo_down", -0.021), ("hi_up", 0.021),
                                           ("hi_down", -0.021)])
def test_threshold_error_is_the_farthest_point_from_its_own_end(worst, offset):
    points = {"lo_up": 0.305, "lo_down": 0.295, "hi_up": 0.905, "hi_down": 0.895}
    points[worst] = (0.3 if worst.startswith("lo") else 0.9) + offset
    error, name = threshold_error(points, VDD)
    assert name == worst
    assert error == pytest.approx(0.021, abs=1e-12)


def test_threshold_error_takes_the_high_end_from_the_supply():
    # at 1.14 V the high end is 0.84 V, so a hi point at 0.855 V is 15 mV off, not 45 mV
    points = {"lo_up": 0.290, "lo_down": 0.282, "hi_up": 0.859, "hi_down": 0.851}
    error, name = threshold_error(points, 1.14)
    assert (name, error) == ("hi_up", pytest.approx(0.019, abs=1e-12))


def test_threshold_error_needs_all_four_points():
    with pytest.raises(MeasurementError):
        threshold_error({"lo_up": 0.3, "lo_down": 0.3, "hi_up": 0.9}, VDD)


# KICK AND POWER

def test_kick_is_the_pulse_charge_above_the_steady_current():
    time = np.linspace(0, 20e-6, 20001)
    current = 5e-12 + np.where(np.abs(time - 10e-6) < 50e-9, 2e-15 / 100e-9, 0.0)
    assert kick_charge(time, current, 10e-6) == pytest.approx(2e-15, rel=0.02)
    assert kick_charge(time, -current, 10e-6) == pytest.approx(-2e-15, rel=0.02)


def test_kick_window_outside_the_trace_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasurementError):
        kick_charge(time, np.zeros_like(time), 3e-6)


def test_power_counts_the_supply_and_the_reference():
    time = np.linspace(0, 10e-6, 101)
    power = mean_power(time, np.full_like(time, -6e-6), np.full_like(time, 1e-6), 1.2, (2e-6, 8e-6))
    assert power == pytest.approx(8.4e-6, rel=1e-9)
    with pytest.raises(MeasurementError):
        mean_power(time, np.zeros_like(time), np.zeros_like(time), 1.2, (8e-6, 12e-6))


# DELAY

def levels(time, start, transitions, vdd=VDD):
    """A logic level from start, switching at each of transitions (time, high) with a 0.2 ns edge."""
    level = np.full_like(time, vdd * start)
    for t_switch, high in sorted(transitions):
        edge = np.clip((time - t_switch) / 0.2e-9 + 0.5, 0, 1)
        level = np.where(time >= t_switch - 0.1e-9, vdd * (edge if high else 1 - edge), level)
    return level


def delay_trace(points, delays, vdd=VDD):
    schedule = step_schedule(points)
    corners = np.array(schedule.points)
    crossing = {f"{output}_{'rise' if rising else 'fall'}": t_step + tunewin.STEP_EDGE / 2
                for output, rising, t_step, _ in schedule.steps}
    switch = {name: crossing[name] + delays[name] for name in crossing}
    # lo falls as the source moves to the hi end, outside every step's window
    move = schedule.steps[2][2] - tunewin.STEP_HOLD
    lo = [(switch["lo_fall"], False), (switch["lo_rise"], True), (move + 0.5e-9, False)]
    hi = [(switch["hi_rise"], True), (switch["hi_fall"], False)]
    marks = [t for t, _ in lo + hi]
    time = np.unique(np.round(np.concatenate([np.arange(0, schedule.stop, 1e-9), corners[:, 0], marks,
                                              np.add(marks, 0.1e-9), np.add(marks, -0.1e-9)]), 14))
    time = time[time <= schedule.stop]
    zeros = np.zeros_like(time)
    trace = {"time": time, "v(c1)": np.interp(time, corners[:, 0], corners[:, 1]),
             "v(lo)": levels(time, True, lo, vdd), "v(hi)": levels(time, False, hi, vdd),
             "v(en)": zeros + vdd, "i(vkick)": zeros, "i(vwin)": zeros, "i(vib)": zeros}
    return trace, schedule


def test_delays_run_from_the_pin_crossing_to_the_output(tmp_path):
    delays = {"lo_fall": 30e-9, "lo_rise": 70e-9, "hi_rise": 55e-9, "hi_fall": 100e-9}
    trace, schedule = delay_trace(POINTS, delays)
    write_ascii_raw(tmp_path / "delay.raw", trace)
    found = delay_results("start_bias = 1.2e-06\n", tmp_path / "delay.raw", VDD, schedule, 1.2e-6)
    for name, value in delays.items():
        assert found[name] == pytest.approx(value, abs=1.5e-9)


def test_step_schedule_straddles_each_point_by_the_overdrive():
    schedule = step_schedule(POINTS)
    corners = np.array(schedule.points)
    for output, rising, t_step, level in schedule.steps:
        before = np.interp(t_step, corners[:, 0], corners[:, 1])
        after = np.interp(t_step + tunewin.STEP_EDGE, corners[:, 0], corners[:, 1])
        assert abs(before - level) == pytest.approx(0.05, abs=1e-9)
        assert abs(after - level) == pytest.approx(0.05, abs=1e-9)
        assert (after > before) == ((output == "lo") != rising)


def test_delay_run_of_another_sample_fails(tmp_path):
    trace, schedule = delay_trace(POINTS, {"lo_fall": 30e-9, "lo_rise": 70e-9, "hi_rise": 55e-9,
                                           "hi_fall": 100e-9})
    write_ascii_raw(tmp_path / "delay.raw", trace)
    with pytest.raises(MeasurementError, match="not one sample"):
        delay_results("start_bias = 1.25e-06\n", tmp_path / "delay.raw", VDD, schedule, 1.2e-6)


# MODEL PARAMETERS

@pytest.mark.parametrize("slower", ["first", "second"])
def test_model_parameters_take_the_slower_edge_of_each_output(slower):
    delays = {"lo_fall": 30e-9, "lo_rise": 70e-9, "hi_rise": 100e-9, "hi_fall": 55e-9}
    if slower == "second":
        delays = {"lo_fall": 70e-9, "lo_rise": 30e-9, "hi_rise": 55e-9, "hi_fall": 100e-9}
    params = model_parameters({"points": POINTS, "delays": delays})
    assert tuple(params) == MODEL_NAMES
    assert params["win_lo_up_v"] == POINTS["lo_up"] and params["win_lo_down_v"] == POINTS["lo_down"]
    assert params["win_hi_up_v"] == POINTS["hi_up"] and params["win_hi_down_v"] == POINTS["hi_down"]
    assert params["win_lo_delay_s"] == 70e-9
    assert params["win_hi_delay_s"] == 100e-9


# SCHEDULE

@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
def test_each_window_end_lies_on_a_slow_ramp_of_its_half(vdd):
    schedule = ramp_schedule(vdd)
    corners = np.array(schedule.points)
    slopes = np.diff(corners[:, 1]) / np.diff(corners[:, 0])
    for end in (tunewin.WINDOW_END, vdd - tunewin.WINDOW_END):
        for half, sign in ((schedule.rising, 1), (schedule.falling, -1)):
            segments = [k for k in range(len(slopes))
                        if half[0] <= corners[k, 0] < half[1]
                        and min(corners[k:k + 2, 1]) + 0.03 <= end <= max(corners[k:k + 2, 1]) - 0.03]
            assert len(segments) == 1
            assert sign * slopes[segments[0]] == pytest.approx(tunewin.RAMP_RATE)


# MISSING OR GARBLED RUNS

def test_missing_raw_file_fails(tmp_path):
    _, schedule = ramp_trace()
    with pytest.raises(RawFileError, match="no such file"):
        ramp_results("start_bias = 1.2e-06\n", tmp_path / "ramp.raw", VDD, schedule)


def test_truncated_raw_file_fails(tmp_path):
    trace, schedule = ramp_trace()
    write_ascii_raw(tmp_path / "ramp.raw", trace)
    text = (tmp_path / "ramp.raw").read_text()
    (tmp_path / "ramp.raw").write_text(text[:len(text) // 2])
    with pytest.raises(RawFileError):
        ramp_results("start_bias = 1.2e-06\n", tmp_path / "ramp.raw", VDD, schedule)


def test_raw_file_without_the_pin_current_fails(tmp_path):
    trace, schedule = ramp_trace()
    del trace["i(vkick)"]
    write_ascii_raw(tmp_path / "ramp.raw", trace)
    with pytest.raises(RawFileError, match="no vector"):
        ramp_results("start_bias = 1.2e-06\n", tmp_path / "ramp.raw", VDD, schedule)


@pytest.mark.parametrize("log", ["", "start_bias = nan\n", "start_bias = failed\n",
                                 "start_bias = 1e-6\nstart_bias = 1e-6\n"])
def test_missing_or_garbled_log_value_fails(tmp_path, log):
    trace, schedule = ramp_trace()
    write_ascii_raw(tmp_path / "ramp.raw", trace)
    with pytest.raises(MeasurementError):
        ramp_results(log, tmp_path / "ramp.raw", VDD, schedule)


def test_outputs_high_with_en_low_fail(tmp_path):
    trace, schedule = ramp_trace()
    trace["v(lo)"][trace["time"] > schedule.off[0]] = VDD
    with pytest.raises(MeasurementError, match="while en is low"):
        tunewin.check_off(trace, VDD, schedule.off)


# RUNS THAT STOP

def test_a_run_stopped_on_its_time_step_runs_again_at_a_shorter_step(monkeypatch):
    steps = []

    def fake_run(deck, work, name):
        steps.append(float(deck))
        if len(steps) == 1:
            raise tunewin.SimulationError("ngspice failed: doAnalyses: TRAN:  Timestep too small")
        return "log"

    monkeypatch.setattr(tunewin, "run", fake_run)
    log, schedule, retries = tunewin.run_stepped(lambda step: (str(step), "schedule"), 1e-6, ".", "x")
    assert (log, schedule, retries) == ("log", "schedule", 1)
    assert steps == [1e-6, pytest.approx(tunewin.RETRY_SCALE * 1e-6)]


@pytest.mark.parametrize("message", ["Timestep too small", "error on line 3"])
def test_a_run_that_keeps_stopping_fails(monkeypatch, message):
    calls = []

    def fake_run(deck, work, name):
        calls.append(deck)
        raise tunewin.SimulationError(f"ngspice failed: {message}")

    monkeypatch.setattr(tunewin, "run", fake_run)
    with pytest.raises(tunewin.SimulationError):
        tunewin.run_stepped(lambda step: (str(step), "schedule"), 1e-6, ".", "x")
    assert len(calls) == (tunewin.RETRIES + 1 if "Timestep" in message else 1)


# RELEASE POINTS ALONE

def test_release_points_come_from_the_ramp_run_alone(monkeypatch, tmp_path):
    trace, _ = ramp_trace()
    decks = []

    def fake_run(deck, work, name):
        decks.append(name)
        write_ascii_raw(tmp_path / "ramp.raw", trace)
        return "start_bias = 1.2e-06\n"

    monkeypatch.setattr(tunewin, "run", fake_run)
    points = tunewin.release_points("h", "n", VDD, tmp_path)
    assert decks == ["ramp"]
    for name, value in POINTS.items():
        assert points[name] == pytest.approx(value, abs=0.2e-3)


def test_release_points_fail_on_a_missing_ramp_trace(monkeypatch, tmp_path):
    monkeypatch.setattr(tunewin, "run", lambda deck, work, name: "start_bias = 1.2e-06\n")
    with pytest.raises(RawFileError):
        tunewin.release_points("h", "n", VDD, tmp_path)
