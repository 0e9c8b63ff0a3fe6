import subprocess

import numpy as np
import pytest

from benches.pllbench import ble, modelbench
from benches.pllbench.modelbench import BenchError

T_REF = 1 / 96e6
STEP = 22e6
COUNT = modelbench.COUNT


# SYNTHETIC TRACES

def write_trace(path, t, f_hz, locked, band=8, preset=None, winlo=None, winhi=None):
    preset = np.zeros_like(t) if preset is None else preset
    winlo = np.zeros_like(t) if winlo is None else winlo
    winhi = np.zeros_like(t) if winhi is None else winhi
    band = np.broadcast_to(band, t.shape)
    rows = [" ".join(modelbench.TRACE_COLUMNS)]
    for k in range(t.size):
        rows.append(f"{t[k]:.12e} {f_hz[k]:.3f} 0.600000 {int(band[k])} {int(preset[k])} {int(locked[k])} 0 0 7 "
                    f"{int(winlo[k])} {int(winhi[k])}")
    path.write_text("\n".join(rows) + "\n")


def ringing(channel, command, run=80e-6, offset=3e6, tau=2e-6):
    """A damped ringing frequency error whose 1 us mean crosses zero early."""
    t = np.arange(1, int(run / T_REF)) * T_REF
    after = np.clip(t - command, 0, None)
    error = np.where(t < command, offset, offset * np.exp(-after / tau) * np.cos(2 * np.pi * after / 3e-6))
    return t, modelbench.target_hz(channel) + error


def test_read_trace_round_trip(tmp_path):
    t, f = ringing(19, 1e-6)
    write_trace(tmp_path / "trace.txt", t, f, np.zeros_like(t))
    trace = modelbench.read_trace(tmp_path / "trace.txt")
    assert set(trace) == set(modelbench.TRACE_COLUMNS)
    assert trace["t_s"] == pytest.approx(t, abs=1e-15)
    assert trace["f_hz"] == pytest.approx(f, abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(" 0.600000 ", " 0.6o0000 ", 1), "not a number"),
    (lambda text: text.replace(" 0 0 7 0 0\n", " 0 7 0 0\n", 1), "fields, expected 11"),
    (lambda text: text.replace("winlo winhi", "winhi winlo", 1), "columns"),
    (lambda text: text.replace("f_hz", "freq", 1), "columns"),
    (lambda text: "", "trace is empty"),
])
def test_read_trace_garbled_fails(tmp_path, damage, message):
    t, f = ringing(19, 1e-6)
    path = tmp_path / "trace.txt"
    write_trace(path, t, f, np.zeros_like(t))
    path.write_text(damage(path.read_text()))
    with pytest.raises(BenchError, match=message):
        modelbench.read_trace(path)


def test_read_trace_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="no such trace"):
        modelbench.read_trace(tmp_path / "absent.txt")


# TESTBENCH OUTPUT

STDOUT = """model parameters from /run/model.params
start_s = 2.041249870e-07
lock_s = 4.759895529e-05
band = 9
search = 1
fault_cause = 0
- benches/tb/tb_piafrac.sv:762: Verilog $finish
"""


def test_read_events():
    events = modelbench.read_events(STDOUT)
    assert len(events) == 1
    assert events[0]["start_s"] == pytest.approx(2.041249870e-07)
    assert events[0]["band"] == 9 and events[0]["search"] == 1


@pytest.mark.parametrize("damage, message", [
    (lambda text: text + "something odd happened\n", "unparsed"),
    (lambda text: text.replace("band = 9", "band = nine"), "not a number"),
    (lambda text: text.replace("search = 1\n", ""), "lacks search"),
    (lambda text: text.replace("start_s = 2.041249870e-07\n", ""), "before any start_s"),
])
def test_read_events_garbled_fails(damage, message):
    with pytest.raises(BenchError, match=message):
        modelbench.read_events(damage(STDOUT))


# TIMING AND LOCK FLAG

def preset_pulse(t, command, width=0.2e-6):
    return ((t > command) & (t <= command + width)).astype(float)


def test_run_timing_reads_the_last_window_out(tmp_path):
    command = 2e-6
    t, f = ringing(19, command)
    lock_at = command + 15e-6
    write_trace(tmp_path / "trace.txt", t, f, t >= lock_at, preset=preset_pulse(t, command))
    run = modelbench.run_timing(modelbench.read_trace(tmp_path / "trace.txt"), 19, command, "hop")
    # 3 MHz decaying with 2 us into 25 kHz: the last 1 us mean outside ends near 9 to 10 us
    assert 7e-6 < run.settled < 11e-6
    assert run.lock == pytest.approx(15e-6, abs=T_REF)
    assert run.margin == pytest.approx(15e-6 - run.settled, abs=T_REF)
    assert run.close == pytest.approx(0.2e-6, abs=T_REF)
    assert run.from_close == pytest.approx(run.settled - run.close, abs=1e-15)
    assert run.excursion == 0.0


def test_early_lock_is_a_negative_margin_not_an_error(tmp_path):
    command = 2e-6
    t, f = ringing(19, command)
    write_trace(tmp_path / "trace.txt", t, f, t >= command + 3e-6, preset=preset_pulse(t, command))
    run = modelbench.run_timing(modelbench.read_trace(tmp_path / "trace.txt"), 19, command, "hop")
    assert run.margin == pytest.approx(3e-6 - run.settled, abs=T_REF) and run.margin < -4e-6


def test_run_without_lock_or_close_fails(tmp_path):
    command = 2e-6
    t, f = ringing(19, command)
    write_trace(tmp_path / "trace.txt", t, f, np.zeros_like(t), preset=preset_pulse(t, command))
    with pytest.raises(BenchError, match="lock never rises"):
        modelbench.run_timing(modelbench.read_trace(tmp_path / "trace.txt"), 19, command, "hop")
    write_trace(tmp_path / "trace.txt", t, f, t >= command + 15e-6)
    with pytest.raises(BenchError, match="never closes"):
        modelbench.run_timing(modelbench.read_trace(tmp_path / "trace.txt"), 19, command, "hop")


def test_short_run_fails(tmp_path):
    command = 2e-6
    t, f = ringing(19, command, run=30e-6)
    write_trace(tmp_path / "trace.txt", t, f, t >= command + 15e-6, preset=preset_pulse(t, command))
    with pytest.raises(Exception, match="short of the 40 us"):
        modelbench.run_timing(modelbench.read_trace(tmp_path / "trace.txt"), 19, command, "hop")


def test_last_close_before_settling():
    t = np.arange(100) * 1e-6
    preset = np.zeros(100)
    preset[[10, 11, 40, 41, 42]] = 1          # falls at 12 us and 43 us
    assert modelbench.closes(t, preset, 5e-6) == pytest.approx([12e-6, 43e-6])
    assert modelbench.closes(t, preset, 20e-6) == pytest.approx([43e-6])
    assert modelbench.last_close(t, preset, 5e-6, 50e-6) == pytest.approx(43e-6)
    assert modelbench.last_close(t, preset, 5e-6, 30e-6) == pytest.approx(12e-6)
    # settled before any close: the first close
    assert modelbench.last_close(t, preset, 5e-6, 8e-6) == pytest.approx(12e-6)
    with pytest.raises(BenchError, match="never closes"):
        modelbench.last_close(t, preset, 50e-6, 90e-6)


def test_high_runs_hold_each_sample_until_the_next():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    level = np.array([0, 1, 1, 0, 1, 0, 1])
    assert modelbench.high_runs(t, level, 0.0, 10.0) == [(1.0, 3.0), (4.0, 5.0), (6.0, 10.0)]
    # clipped to the interval
    assert modelbench.high_runs(t, level, 1.5, 4.5) == [(1.5, 3.0), (4.0, 4.5)]
    assert modelbench.high_runs(t, level, 3.0, 4.0) == []
    assert modelbench.high_runs(t, np.zeros(7), 0.0, 10.0) == []


@pytest.mark.parametrize("low_first", [True, False])
def test_longest_excursion_both_sides_and_orders(low_first):
    t = np.arange(0, 20) * 1e-7
    short, long = np.zeros(20), np.zeros(20)
    short[2:4] = 1                              # 0.2 us
    long[8:13] = 1                              # 0.5 us
    winlo, winhi = (long, short) if low_first else (short, long)
    duration, side = modelbench.longest_excursion(t, winlo, winhi, 0.0, 2e-6)
    assert duration == pytest.approx(0.5e-6)
    assert side == ("low" if low_first else "high")
    # before the close it does not count
    assert modelbench.longest_excursion(t, winlo, winhi, 1.3e-6, 2e-6) == (0.0, None)


def timings():
    Timing = modelbench.Timing
    return [Timing("cold start on channel 3", 0.0, 45e-6, 47e-6, 35.0e-6, 0.3e-6, True),
            Timing("far hop 39 to 4", 0.0, 9.5e-6, 11.7e-6, 0.21e-6, 0.8e-6, True),
            Timing("stale-table hop on channel 19", 0.0, 51e-6, 51.5e-6, 40.2e-6, 3.0e-6, False),
            Timing("pairs hop 0 to 39", 0.0, 10.1e-6, 11.7e-6, 0.21e-6, 0.0, True)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_runs_both_orders(order):
    runs = timings()[::order]
    assert modelbench.lock_margin(runs).what == "stale-table hop on channel 19"
    assert modelbench.longest_from_close(runs).what == "stale-table hop on channel 19"
    # the stale-table hop falls back, so its longer excursion does not count
    assert modelbench.longest_excursion_run(runs).what == "far hop 39 to 4"
    assert modelbench.longest_from_close(runs).from_close == pytest.approx(10.8e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no timed runs"):
        modelbench.lock_margin([])
    with pytest.raises(BenchError, match="no timed runs"):
        modelbench.longest_from_close([])
    with pytest.raises(BenchError, match="no healthy runs"):
        modelbench.longest_excursion_run([timings()[2]])


def test_holdoff_margin_and_persistence_ratio():
    assert modelbench.holdoff_margin(11.2e-6, 14e-6) == pytest.approx(0.25)
    assert modelbench.holdoff_margin(14e-6, 14e-6) == pytest.approx(0.0)
    assert modelbench.persistence_ratio(0.5e-6, 2e-6) == pytest.approx(4.0)
    assert modelbench.persistence_ratio(0.0, 2e-6) == float("inf")
    with pytest.raises(BenchError):
        modelbench.holdoff_margin(0.0, 14e-6)
    with pytest.raises(BenchError):
        modelbench.persistence_ratio(-1e-9, 2e-6)


def test_logic_times_from_the_events():
    events = [{"start_s": 1e-6 * k, "holdoff_cycles": 1344.0, "persist_cycles": 192.0} for k in range(3)]
    assert modelbench.logic_times(events) == (pytest.approx(14.0e-6), pytest.approx(2.0e-6))
    with pytest.raises(BenchError, match="expected one pair"):
        modelbench.logic_times(events + [{"start_s": 0.0, "holdoff_cycles": 960.0, "persist_cycles": 192.0}])
    with pytest.raises(BenchError, match="reports no hold-off"):
        modelbench.logic_times(events + [{"start_s": 0.0, "holdoff_cycles": 1344.0}])
    with pytest.raises(BenchError, match="expected one pair"):
        modelbench.logic_times([])
    with pytest.raises(BenchError, match="a hold-off of 0"):
        modelbench.logic_times([{"start_s": 0.0, "holdoff_cycles": 0.0, "persist_cycles": 192.0}])


def test_timing_lines_print_the_figures_and_their_runs():
    text = "\n".join(modelbench.timing_lines(timings(), 14e-6, 2e-6))
    assert "least lock margin: stale-table hop on channel 19" in text
    assert "lock_margin_us = 0.500" in text
    assert "window_excursion_us = 0.800" in text
    assert "window_persistence_ratio = 2.50" in text
    assert "settle_from_close_max_us = 10.800" in text
    assert f"holdoff_margin_pct = {(14 / 10.8 - 1) * 100:.1f}" in text
    assert modelbench.logic_times_met(timings(), 14e-6, 2e-6) == []


def test_timing_lines_without_an_excursion():
    runs = [run._replace(excursion=0.0) for run in timings()]
    text = "\n".join(modelbench.timing_lines(runs, 14e-6, 2e-6))
    assert "window_excursion_us = 0.000" in text and "window_persistence_ratio" not in text
    assert modelbench.logic_times_met(runs, 14e-6, 2e-6) == []


def test_logic_times_that_fall_short_are_named():
    Timing = modelbench.Timing
    slow = Timing("neighbour hop 32 to 33", 0.0, 12.5e-6, 14.0e-6, 0.2e-6, 1.2e-6, True)
    problems = modelbench.logic_times_met(timings() + [slow], 14e-6, 2e-6)
    assert len(problems) == 2
    assert "neighbour hop 32 to 33, 12.300 us" in problems[0] and "20%" in problems[0]
    assert "neighbour hop 32 to 33, 1.200 us" in problems[1]
    # a longer hold-off and persistence clear both
    assert modelbench.logic_times_met(timings() + [slow], 15e-6, 2.5e-6) == []


# BAND CHOICE

PRESET = 2590e6 - STEP * np.arange(16)


@pytest.mark.parametrize("sign", [1, -1])
def test_band_bound_unequal_distances_both_orders(sign):
    # target 3 MHz from band 8 on one side, 19 MHz from its neighbour on the other
    target = PRESET[8] + sign * 3e6
    neighbour = 7 if sign > 0 else 9
    assert modelbench.check_band(PRESET, target, 8) == pytest.approx(3e6)
    with pytest.raises(BenchError, match="more than two counts farther|past the bound"):
        modelbench.check_band(PRESET, target, neighbour)


@pytest.mark.parametrize("sign", [1, -1])
def test_band_within_two_counts_of_nearest_passes(sign):
    # near the midpoint the farther band is accepted (DR16), past the bound it is not
    target = (PRESET[8] + PRESET[7]) / 2 + sign * 1.5e6
    farther = 8 if sign > 0 else 7
    assert modelbench.check_band(PRESET, target, farther) == pytest.approx(STEP / 2 + 1.5e6)
    with pytest.raises(BenchError, match="past the bound|more than two counts"):
        modelbench.check_band(PRESET, target, farther + (1 if farther == 8 else -1))


def test_band_bound_is_half_step_plus_count():
    target = PRESET[8] + 5e6
    assert modelbench.band_bound(PRESET, target) == pytest.approx(STEP / 2 + COUNT)


SWITCHING = {"win_lo_down_v": 0.295, "win_lo_up_v": 0.305, "win_hi_down_v": 0.895, "win_hi_up_v": 0.905}


def plan(shift_other=-21.9e6):
    params = {"vdd": 1.2, "vco_vlow": 0.3, "vco_vhigh": 0.9, **SWITCHING}
    for band in range(16):
        for prefix, shift in (("vco", 0.0), ("vco_other", shift_other)):
            params[f"{prefix}_f0_{band}"] = PRESET[band] - 60e6 * 0.6 + shift
            params[f"{prefix}_f1_{band}"] = 60e6
            params[f"{prefix}_f2_{band}"] = 0.0
    return params


def test_band_vtune_and_window():
    params = plan()
    params["vco_f2_3"] = 20e6
    target = params["vco_f0_3"] + params["vco_f1_3"] * 0.7 + 20e6 * 0.49
    assert modelbench.band_vtune(params, 3, target) == pytest.approx(0.7, abs=1e-9)
    assert modelbench.band_vtune(params, 3, target + 40e6) is None


def test_hop_pairs():
    pairs = modelbench.hop_pairs(plan())
    assert pairs[:2] == [(0, 39), (39, 0)]
    assert len(pairs) == 4 and pairs[2] == pairs[3][::-1]


def test_target_is_the_quantized_channel_word():
    assert modelbench.target_hz(19) == pytest.approx(2440e6, abs=50)
    assert modelbench.target_hz(0) == pytest.approx(2402e6, abs=50)


def test_needed_vtune_beyond_the_window():
    params = plan()
    target = params["vco_f0_4"] + 60e6 * 1.05
    assert modelbench.needed_vtune(params, 4, target) == pytest.approx(1.05)
    assert modelbench.band_vtune(params, 4, target) is None


# TEMPERATURE CASE AND STALE TABLE

def placed(params, band, channel, vtune, prefix="vco_other"):
    """params with band's curve moved so that it reaches the channel at vtune."""
    return params | {f"{prefix}_f0_{band}": modelbench.target_hz(channel) - 60e6 * vtune,
                     f"{prefix}_f1_{band}": 60e6, f"{prefix}_f2_{band}": 0.0}


@pytest.mark.parametrize("vtune, group", [
    (0.6, "inside"), (0.31, "inside"), (0.89, "inside"),
    (0.30, "edge"), (0.2951, "edge"), (0.9, "edge"), (0.904, "edge"), (0.906, "edge"), (0.2935, "edge"),
    (0.2925, "outside"), (0.9075, "outside"), (0.91, "outside"), (1.4, "outside"), (-0.2, "outside")])
def test_window_group_against_the_window_and_switching_points(vtune, group):
    assert modelbench.window_group(placed(plan(), 7, 19, vtune), 7, 19) == group
    # the corner's own curves are read with prefix vco
    assert modelbench.window_group(placed(plan(), 7, 19, vtune, "vco"), 7, 19, "vco") == group


def test_window_group_of_a_curve_that_never_reaches_the_channel():
    params = placed(plan(), 7, 19, 0.6) | {"vco_other_f2_7": 1e9, "vco_other_f0_7": modelbench.target_hz(19) + 1e9}
    assert modelbench.needed_vtune(params, 7, modelbench.target_hz(19), "vco_other") is None
    assert modelbench.window_group(params, 7, 19) == "outside"
    assert modelbench.outside_distance(params, 7, 19, "vco_other") == float("inf")


def hop(end=19, stored=7, band=None, search=False, refilled=False, settled=9e-6, group="temperature"):
    band = stored if band is None else band
    return modelbench.Hop(group, 18, end, band, stored, search, refilled, 1e-3, settled, settled + 2e-6, 0.2e-6,
                          0.0, np.zeros(2), np.zeros(2))


def test_temperature_hop_inside_must_lock_without_a_search():
    params = placed(plan(), 7, 19, 0.6)
    assert modelbench.check_temperature_hop(params, hop()) == "inside"
    with pytest.raises(BenchError, match="the hop searched"):
        modelbench.check_temperature_hop(params, hop(search=True, refilled=True))
    with pytest.raises(BenchError, match="settled after 20.50 us, past 20 us"):
        modelbench.check_temperature_hop(params, hop(settled=20.5e-6))


def test_temperature_hop_outside_must_fall_back_and_refill():
    params = placed(plan(), 7, 19, 1.1)
    hot = modelbench.preset_frequencies(params, "vco_other")
    refill = int(np.argmin(np.abs(hot - modelbench.target_hz(19))))
    assert refill != 7
    assert modelbench.check_temperature_hop(params, hop(band=refill, search=True, refilled=True,
                                                        settled=50e-6)) == "outside"
    with pytest.raises(BenchError, match="locked without a search"):
        modelbench.check_temperature_hop(params, hop())
    with pytest.raises(BenchError, match="out of the entry"):
        modelbench.check_temperature_hop(params, hop(band=refill, search=True, settled=50e-6))
    with pytest.raises(BenchError, match="past the bound|more than two counts"):
        modelbench.check_temperature_hop(params, hop(band=7, search=True, refilled=True, settled=50e-6))
    with pytest.raises(BenchError, match="past 60 us"):
        modelbench.check_temperature_hop(params, hop(band=refill, search=True, refilled=True, settled=61e-6))


def test_temperature_hop_at_an_edge_may_do_either():
    params = placed(plan(), 7, 19, 0.30)
    hot = modelbench.preset_frequencies(params, "vco_other")
    refill = int(np.argmin(np.abs(hot - modelbench.target_hz(19))))
    assert modelbench.check_temperature_hop(params, hop(settled=25e-6)) == "edge"
    assert modelbench.check_temperature_hop(params, hop(band=refill, search=True, refilled=True,
                                                        settled=50e-6)) == "edge"
    with pytest.raises(BenchError, match="past 60 us"):
        modelbench.check_temperature_hop(params, hop(settled=65e-6))


def test_temperature_lines_count_each_group():
    inside = placed(plan(), 7, 19, 0.6)
    params = placed(inside, 9, 21, 1.1)
    hot = modelbench.preset_frequencies(params, "vco_other")
    refill = int(np.argmin(np.abs(hot - modelbench.target_hz(21))))
    hops = [hop(settled=9e-6), hop(settled=12e-6),
            hop(end=21, stored=9, band=refill, search=True, refilled=True, settled=48e-6)]
    lines, figures = modelbench.temperature_lines(params, hops)
    assert figures == {"temperature_inside_hops": 2, "temperature_inside_worst_us": pytest.approx(12.0),
                       "temperature_edge_hops": 0, "temperature_outside_hops": 1,
                       "temperature_outside_worst_us": pytest.approx(48.0)}
    assert lines[0].startswith("temperature group inside: 2 hops, 0 fell back")
    assert lines[1] == "temperature group edge: no hops"
    assert lines[2].startswith("temperature group outside: 1 hops, 1 fell back")


def test_unambiguous_bands_are_nearer_by_two_counts():
    bands = modelbench.unambiguous_bands(plan())
    assert bands
    for channel, band in bands.items():
        distances = np.sort(np.abs(PRESET - modelbench.target_hz(channel)))
        assert distances[1] - distances[0] > 2 * COUNT
        assert band == int(np.argmin(np.abs(PRESET - modelbench.target_hz(channel))))


def steep(params, band, gain):
    """params with band's gain raised to gain (Hz/V), its frequency at vdd/2 kept."""
    middle = params[f"vco_f0_{band}"] + params[f"vco_f1_{band}"] * 0.6
    return params | {f"vco_f0_{band}": middle - gain * 0.6, f"vco_f1_{band}": gain}


@pytest.mark.parametrize("reachable", [2, -2])
def test_stale_case_takes_the_band_whose_lock_point_lies_outside(reachable):
    params = plan()
    channel, band, stale = modelbench.stale_case(params)
    assert abs(channel - 19) <= 2 and abs(stale - band) == 2
    assert modelbench.window_group(params, stale, channel, "vco") == "outside"
    # with the band on one side made to reach the channel inside the window, the other is taken
    moved = steep(params, band + reachable, 200e6)
    assert modelbench.window_group(moved, band + reachable, channel, "vco") == "inside"
    assert modelbench.stale_case(moved) == (channel, band, band - reachable)


def test_stale_case_without_a_candidate_fails():
    params = plan()
    for code in range(16):
        params = steep(params, code, 2e9)
    with pytest.raises(BenchError, match="two codes off"):
        modelbench.stale_case(params)


def stale_event(**changes):
    params = plan()
    channel, band, stale = modelbench.stale_case(params)
    event = {"start_s": 1e-4, "lock_s": 1.5e-4, "band": float(band), "search": 1.0, "fault_cause": "0",
             "stored": float(stale), "refilled": 1.0, "channel": float(channel), "searched": float(band)}
    event.update(changes)
    return params, event, channel, band, stale


def test_stale_hop_checks():
    params, event, channel, band, stale = stale_event()
    assert "V" in modelbench.check_stale(params, event, channel, band, stale)
    for changes, message in (({"search": 0.0}, "without a search"), ({"refilled": 0.0}, "out of the entry"),
                             ({"stored": float(band)}, "reports stored"), ({"searched": 3.0}, "reports searched"),
                             ({"lock_s": -1.0}, "lock never rises"),
                             ({"band": float(stale)}, "past the bound|more than two counts")):
        params, event, channel, band, stale = stale_event(**changes)
        with pytest.raises(BenchError, match=message):
            modelbench.check_stale(params, event, channel, band, stale)


# SWEEPS OF TABLE HOPS

def test_sweep_plans_reach_every_channel():
    plans = modelbench.sweep_plans()
    far, far_groups = plans["far"]
    timed = [(far[k], far[k + 1]) for k, group in enumerate(far_groups) if group == "far"]
    assert sorted(end for _, end in timed) == list(range(40))
    assert all(start == (39 if end < 20 else 0) for start, end in timed)
    assert all(far[k] != far[k + 1] for k in range(len(far) - 1))

    neighbour, groups = plans["neighbour"]
    pairs = list(zip(neighbour[:-1], neighbour[1:]))
    assert sorted(end for _, end in pairs) == list(range(40))
    assert all(abs(start - end) == 1 for start, end in pairs) and len(groups) == 40

    sequence, groups = plans["sequence"]
    assert sequence[1:] == ble.hop_sequence() and sequence[0] == sequence[-1]
    assert len(groups) == 40


def test_sweep_plans_refuse_a_sequence_that_misses_a_channel():
    with pytest.raises(BenchError, match="does not visit every channel"):
        modelbench.sweep_plans([0] + list(range(39)))


AMPLITUDE = 2e6
WINDOW = 1e-6
BAND = 25e3


def decay_settle(tau):
    """End of the last 1 us window whose mean of AMPLITUDE exp(-t/tau) exceeds 25 kHz."""
    return tau * np.log(AMPLITUDE * tau * (np.exp(WINDOW / tau) - 1) / (WINDOW * BAND))


def sweep_case(visits, taus, lock_after=11.5e-6, every=4, spacing=80e-6, excursions=()):
    """A sweep trace of mean frequencies over every `every` cycles, its change log (preset for
    0.21 us after each command, lock at lock_after, winhi high over each (hop, start, length)
    of excursions, from the command) and its testbench events."""
    step = every * T_REF
    commands = [2e-6 + round(k * spacing / step) * step for k in range(len(visits) - 1)]
    t = np.arange(1, int((commands[-1] + spacing) / step)) * step
    f = np.full(t.shape, modelbench.target_hz(visits[0]))
    for k, command in enumerate(commands):
        after = t > command + step / 2
        start = t - step - command
        mean = AMPLITUDE * taus[k] / step * (np.exp(-start / taus[k]) - np.exp(-(start + step) / taus[k]))
        f[after] = modelbench.target_hz(visits[k + 1]) + mean[after]
    rows = [(0.5e-6, 0, 0, 0, 1, 7)]
    for k, command in enumerate(commands):
        rows += [(command + T_REF, 0, 0, 1, 0, 3), (command + 0.21e-6, 0, 0, 0, 0, 6),
                 (command + lock_after, 0, 0, 0, 1, 7)]
        for index, begin, length in excursions:
            if index == k:
                rows += [(command + begin, 0, 1, 0, 0, 6), (command + begin + length, 0, 0, 0, 0, 6)]
    rows.sort()
    changes = {name: np.array([row[n] for row in rows], dtype=float)
               for n, name in enumerate(modelbench.CHANGE_COLUMNS)}
    events = []
    for k, command in enumerate(commands):
        band = int(np.argmin(np.abs(PRESET - modelbench.target_hz(visits[k + 1]))))
        events.append({"start_s": command, "lock_s": command + lock_after, "band": float(band),
                       "search": 0.0, "fault_cause": "0", "channel": float(visits[k + 1]),
                       "stored": float(band), "refilled": 0.0})
    return events, {"t_s": t, "f_hz": f}, changes


def test_sweep_hops_known_settling():
    visits = [39, 0, 20]
    events, trace, changes = sweep_case(visits, [2e-6, 1.5e-6], excursions=[(1, 3e-6, 0.4e-6)])
    hops = modelbench.sweep_hops(events, trace, changes, visits, ["far", "far"])
    assert [(hop.start, hop.end) for hop in hops] == [(39, 0), (0, 20)]
    assert hops[0].settled == pytest.approx(decay_settle(2e-6), abs=0.05e-6)
    assert hops[1].settled == pytest.approx(decay_settle(1.5e-6), abs=0.05e-6)
    assert 9.0e-6 < hops[0].settled < 9.6e-6 and 6.8e-6 < hops[1].settled < 7.4e-6
    assert hops[0].lock == pytest.approx(11.5e-6)
    assert hops[0].close == pytest.approx(0.21e-6) and hops[1].close == pytest.approx(0.21e-6)
    assert hops[0].excursion == 0.0 and hops[1].excursion == pytest.approx(0.4e-6)
    for hop in hops:
        modelbench.check_table_hop(hop, PRESET)
    timing = hops[1].timing()
    assert timing.what == "far hop 0 to 20" and timing.margin == pytest.approx(11.5e-6 - hops[1].settled)


@pytest.mark.parametrize("taus, slowest", [([2e-6, 1.5e-6], (39, 0)), ([1.5e-6, 2e-6], (0, 20))])
def test_worst_hop_both_orders(taus, slowest):
    visits = [39, 0, 20]
    events, trace, changes = sweep_case(visits, taus)
    hops = modelbench.sweep_hops(events, trace, changes, visits, ["far", "return"])
    worst = modelbench.worst_hop(hops)
    assert (worst.start, worst.end) == slowest
    assert worst.settled == pytest.approx(decay_settle(2e-6), abs=0.05e-6)
    lines = modelbench.group_lines(hops)
    assert len(lines) == 2 and lines[0].startswith("hop group far: 1 hops")


def test_worst_hop_of_nothing_fails():
    with pytest.raises(BenchError, match="no timed hops"):
        modelbench.worst_hop([])


def test_late_or_early_hop_is_returned_for_the_rows():
    visits = [39, 0]
    events, trace, changes = sweep_case(visits, [5e-6], lock_after=30e-6)
    hop, = modelbench.sweep_hops(events, trace, changes, visits, ["far"])
    assert hop.settled > modelbench.HOP_LIMIT
    assert hop.settled == pytest.approx(decay_settle(5e-6), abs=0.05e-6)
    events, trace, changes = sweep_case(visits, [2e-6], lock_after=4e-6)
    hop, = modelbench.sweep_hops(events, trace, changes, visits, ["far"])
    assert hop.timing().margin == pytest.approx(4e-6 - decay_settle(2e-6), abs=0.05e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda events: events[1].update(lock_s=-1.0), "lock never rises"),
    (lambda events: events[1].update(channel=21.0), "reports channel 21"),
    (lambda events: events[1].pop("channel"), "reports channel None"),
    (lambda events: events[1].pop("stored"), "reports no stored"),
    (lambda events: events.pop(), "1 commands"),
    (lambda events: events[1].update(start_s=events[0]["start_s"]), "not after this one"),
])
def test_sweep_hops_failures(damage, message):
    visits = [39, 0, 20]
    events, trace, changes = sweep_case(visits, [2e-6, 1.5e-6])
    damage(events)
    with pytest.raises(BenchError, match=message):
        modelbench.sweep_hops(events, trace, changes, visits, ["far", "far"])


@pytest.mark.parametrize("damage, message", [
    (lambda hop: hop._replace(search=True), "started a search"),
    (lambda hop: hop._replace(stored=hop.band + 1), "its entry holds"),
    (lambda hop: hop._replace(band=2, stored=2), "past the bound|more than two counts"),
])
def test_table_hop_failures(damage, message):
    visits = [39, 0]
    events, trace, changes = sweep_case(visits, [2e-6])
    hop, = modelbench.sweep_hops(events, trace, changes, visits, ["far"])
    with pytest.raises(BenchError, match=message):
        modelbench.check_table_hop(damage(hop), PRESET)


def test_sweep_without_its_change_log_fails():
    visits = [39, 0]
    events, trace, changes = sweep_case(visits, [2e-6])
    late = {name: column[changes["t_s"] > 10e-3] for name, column in changes.items()}
    with pytest.raises(BenchError, match="no change log"):
        modelbench.sweep_hops(events, trace, late, visits, ["far"])


def test_sweep_that_ends_early_fails():
    visits = [39, 0]
    events, trace, changes = sweep_case(visits, [2e-6], spacing=40e-6)
    with pytest.raises(Exception, match="short of the 40 us"):
        modelbench.sweep_hops(events, trace, changes, visits, ["far"])


def test_sweep_with_a_gap_fails():
    visits = [39, 0]
    events, trace, changes = sweep_case(visits, [2e-6])
    keep = np.ones(trace["t_s"].size, bool)
    keep[1000] = False
    with pytest.raises(Exception, match="missing or extra"):
        modelbench.sweep_hops(events, {name: column[keep] for name, column in trace.items()}, changes, visits,
                              ["far"])


def test_temperature_plan_visits_every_channel():
    visits, groups = modelbench.temperature_plan()
    assert sorted(visits[1:]) == list(range(40)) and visits[0] != visits[1]
    assert groups == ["temperature"] * 40


def test_change_log_columns(tmp_path):
    path = tmp_path / "changes.txt"
    path.write_text("t_s winlo winhi preset locked state\n1.0e-6 0 0 1 0 3\n1.2e-6 0 1 0 0 6\n")
    changes = modelbench.read_trace(path, modelbench.CHANGE_COLUMNS)
    assert changes["winhi"][1] == 1 and changes["state"][0] == 3
    path.write_text("t_s winlo winhi preset locked\n1.0e-6 0 0 1 0\n1.2e-6 0 1 0 0\n")
    with pytest.raises(BenchError, match="columns"):
        modelbench.read_trace(path, modelbench.CHANGE_COLUMNS)


def test_sweep_trace_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("t_s f_hz\n1.0e-8 2440000000.0\n2.0e-8 2440000001.5\n")
    trace = modelbench.read_trace(path, modelbench.SWEEP_COLUMNS)
    assert trace["f_hz"][1] == pytest.approx(2440000001.5)
    with pytest.raises(BenchError, match="columns"):
        modelbench.read_trace(path)
    path.write_text("t_s f_hz\n1.0e-8 2440000000.0\n2.0e-8\n")
    with pytest.raises(BenchError, match="fields, expected 2"):
        modelbench.read_trace(path, modelbench.SWEEP_COLUMNS)


def test_verilator_cpu():
    report = "- Verilator: $finish at 2ms\n- Verilator: cpu 4.319 s on 1 threads; allocated 7 MB\n"
    assert modelbench.verilator_cpu(report) == pytest.approx(4.319)
    with pytest.raises(BenchError, match="0 CPU reports"):
        modelbench.verilator_cpu("- Verilator: $finish at 2ms\n")
    with pytest.raises(BenchError, match="2 CPU reports"):
        modelbench.verilator_cpu(report + report)


def test_events_carry_the_channel():
    events = modelbench.read_events(STDOUT + "channel = 17\n")
    assert events[0]["channel"] == 17


# SWEEP IN THE TESTBENCH

@pytest.fixture(scope="module")
def testbench():
    target = str(modelbench.TESTBENCH.relative_to(modelbench.ROOT))
    result = subprocess.run(["make", "-s", "-f", "mk/model.mk", target], cwd=modelbench.ROOT,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr


def test_sweep_in_the_testbench(testbench, tmp_path):
    # the model's plan values (2620 MHz less 22 MHz a band at vdd/2), two hops after the table fill
    visits = [1, 0, 1]
    preset = 2620e6 - 22e6 * np.arange(16)
    hops, cpu = modelbench.run_sweep(visits, ["neighbour"] * 2, None, tmp_path / "sweep")
    assert [(hop.start, hop.end) for hop in hops] == [(1, 0), (0, 1)]
    assert all(0 < hop.settled <= hop.lock < modelbench.HOP_LIMIT for hop in hops)
    assert all(0.1e-6 < hop.close < 0.3e-6 and hop.excursion == 0.0 for hop in hops)
    for hop in hops:
        modelbench.check_table_hop(hop, preset)
    assert 0 < cpu < 60


@pytest.mark.parametrize("content, message", [("39\n0\nx1\n", "not a channel"), ("39\n45\n", "holds channel 45"),
                                              ("39\n", "holds 1 channels")])
def test_sweep_hop_list_garbled_fails(testbench, tmp_path, content, message):
    (tmp_path / "hops.txt").write_text(content)
    with pytest.raises(BenchError, match=message):
        modelbench.run_testbench("sweep", None, tmp_path, 80, modelbench.SWEEP_COLUMNS,
                                 hops=tmp_path / "hops.txt", hop_us=80, trace_every=4,
                                 changes=tmp_path / "changes.txt")


PLAN = {"vdd": 1.2, "vco_vlow": 0.3, "vco_vhigh": 0.9, "win_lo_up_v": 0.305, "win_lo_down_v": 0.295,
        "win_hi_up_v": 0.905, "win_hi_down_v": 0.895}
for _band in range(16):
    for _prefix, _shift in (("vco", 0.0), ("vco_other", -21.9e6)):
        PLAN |= {f"{_prefix}_f0_{_band}": 2620e6 - 22e6 * _band - 0.6 * 60e6 + _shift,
                 f"{_prefix}_f1_{_band}": 60e6, f"{_prefix}_f2_{_band}": 0.0}


def test_temperature_sweep_in_the_testbench(testbench, tmp_path):
    # the plan's curves sit 21.9 MHz lower at the other temperature: channel 17's band 8 still
    # reaches it inside the window, channel 21's does not
    visits = [39, 17, 21]
    hops, cpu = modelbench.run_sweep(visits, ["temperature"] * 2, None, tmp_path / "sweep", True,
                                     modelbench.TEMPERATURE_HOP_US)
    assert [modelbench.window_group(PLAN, hop.stored, hop.end) for hop in hops] == ["inside", "outside"]
    lines, figures = modelbench.temperature_lines(PLAN, hops)
    assert figures["temperature_inside_hops"] == 1 and figures["temperature_outside_hops"] == 1
    assert not hops[0].search and hops[1].search and hops[1].refilled and hops[1].band == 7
    assert hops[0].settled < modelbench.HOP_LIMIT and hops[1].settled < modelbench.COLD_LIMIT
    assert all(hop.settled < hop.lock for hop in hops)


def test_stale_table_in_the_testbench(testbench, tmp_path):
    channel, band, stale = modelbench.stale_case(PLAN)
    assert (channel, band) == (19, 8) and stale in (6, 10)
    events, trace = modelbench.run_testbench("stale", None, tmp_path, modelbench.STALE_RUN_US, channel=channel,
                                             stale_band=stale, **{"from": modelbench.farthest(channel)})
    event = modelbench.one_event(events, "stale")
    modelbench.check_stale(PLAN, event, channel, band, stale)
    # the logic's reset values: 1344 cycles of hold-off, 192 of persistence
    assert modelbench.logic_times([event]) == (pytest.approx(14.0e-6), pytest.approx(2.0e-6))
    run = modelbench.run_timing(trace, channel, event["start_s"], "stale", healthy=False)
    assert 30e-6 < run.settled < modelbench.COLD_LIMIT and run.margin > 0
    assert 30e-6 < run.close < run.settled


@pytest.mark.parametrize("stale_band", ["16", "-1"])
def test_stale_table_without_a_band_fails(testbench, tmp_path, stale_band):
    with pytest.raises(BenchError, match="stale_band from 0 to 15"):
        modelbench.run_testbench("stale", None, tmp_path, 110, channel=19, stale_band=stale_band)
