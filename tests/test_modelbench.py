import subprocess

import numpy as np
import pytest

from benches.pllbench import ble, modelbench
from benches.pllbench.modelbench import BenchError

T_REF = 1 / 96e6
STEP = 22e6
COUNT = modelbench.COUNT


# SYNTHETIC TRACES

def write_trace(path, t, f_hz, locked, band=8, preset=None):
    preset = np.zeros_like(t) if preset is None else preset
    band = np.broadcast_to(band, t.shape)
    rows = [" ".join(modelbench.TRACE_COLUMNS)]
    for k in range(t.size):
        rows.append(f"{t[k]:.12e} {f_hz[k]:.3f} 0.600000 {int(band[k])} {int(preset[k])} {int(locked[k])} 0 0 7")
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
    (lambda text: text.replace(" 0 0 7\n", " 0 7\n", 1), "fields, expected 9"),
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

def test_settle_after_reads_the_last_window_out(tmp_path):
    command = 2e-6
    t, f = ringing(19, command)
    lock_at = command + 15e-6
    write_trace(tmp_path / "trace.txt", t, f, t >= lock_at)
    settled, lock = modelbench.settle_after(modelbench.read_trace(tmp_path / "trace.txt"), 19, command)
    # 3 MHz decaying with 2 us into 25 kHz: the last 1 us mean outside ends near 9 to 10 us
    assert 7e-6 < settled < 11e-6
    assert lock == pytest.approx(lock_at, abs=T_REF)


def test_lock_before_settle_fires(tmp_path):
    command = 2e-6
    t, f = ringing(19, command)
    write_trace(tmp_path / "trace.txt", t, f, t >= command + 3e-6)
    with pytest.raises(BenchError, match="before the frequency settles"):
        modelbench.settle_after(modelbench.read_trace(tmp_path / "trace.txt"), 19, command)


def test_short_run_fails(tmp_path):
    command = 2e-6
    t, f = ringing(19, command, run=30e-6)
    write_trace(tmp_path / "trace.txt", t, f, np.zeros_like(t))
    with pytest.raises(Exception, match="short of the 40 us"):
        modelbench.settle_after(modelbench.read_trace(tmp_path / "trace.txt"), 19, command)


def test_hold(tmp_path):
    t = np.arange(1, int(60e-6 / T_REF)) * T_REF
    f = modelbench.target_hz(5) + 10e3 * np.sin(2 * np.pi * t / 7e-6)
    locked = t >= 5e-6
    write_trace(tmp_path / "trace.txt", t, f, locked)
    trace = modelbench.read_trace(tmp_path / "trace.txt")
    assert modelbench.check_hold(trace, 5, 5e-6) == pytest.approx(10e3, rel=0.1)
    trace["locked"][3000] = 0
    with pytest.raises(BenchError, match="lock dropped"):
        modelbench.check_hold(trace, 5, 5e-6)
    trace["locked"][3000] = 1
    trace["f_hz"] = trace["f_hz"] + 30e3
    with pytest.raises(BenchError, match="reaches"):
        modelbench.check_hold(trace, 5, 5e-6)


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


def plan(shift_other=-21.9e6):
    params = {"vdd": 1.2, "vco_vlow": 0.3, "vco_vhigh": 0.9}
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


def test_temperature_class():
    params = plan()
    channel = 19
    target = modelbench.target_hz(channel)
    band = int(np.argmin(np.abs(PRESET - target)))
    kind = modelbench.temperature_class(params, band, channel)
    distance = abs(PRESET[band] - 21.9e6 - target)
    if distance <= STEP / 2 + COUNT:
        assert kind == "inside"
    elif distance > 18e6:
        assert kind == "outside"
    else:
        assert kind == "between"
    assert modelbench.temperature_class(plan(shift_other=0.0), band, channel) == "inside"
    assert modelbench.temperature_class(plan(shift_other=-40e6), band, channel) == "outside"


def test_temperature_channels_find_both_classes():
    params = plan(shift_other=-13.5e6)
    chosen = modelbench.temperature_channels(params)
    assert set(chosen) == {"inside", "outside"}
    for kind, channel in chosen.items():
        distances = np.sort(np.abs(PRESET - modelbench.target_hz(channel)))
        assert distances[1] - distances[0] > 2 * COUNT
        band = int(np.argmin(np.abs(PRESET - modelbench.target_hz(channel))))
        assert modelbench.temperature_class(params, band, channel) == kind


def test_hop_pairs():
    pairs = modelbench.hop_pairs(plan())
    assert pairs[:2] == [(0, 39), (39, 0)]
    assert len(pairs) == 4 and pairs[2] == pairs[3][::-1]


def test_stored_band_is_the_code_on_the_first_preset():
    t = np.arange(1, 200) * T_REF
    preset = ((t > 50 * T_REF) & (t < 70 * T_REF)) | (t > 150 * T_REF)
    band = np.where(t < 60 * T_REF, 3, np.where(t < 150 * T_REF, 11, 6))
    trace = {"t_s": t, "preset": preset.astype(float), "band": band.astype(float)}
    assert modelbench.stored_band(trace, 40 * T_REF) == 11
    with pytest.raises(BenchError, match="no preset"):
        modelbench.stored_band({**trace, "preset": np.zeros_like(t)}, 40 * T_REF)


def test_target_is_the_quantized_channel_word():
    assert modelbench.target_hz(19) == pytest.approx(2440e6, abs=50)
    assert modelbench.target_hz(0) == pytest.approx(2402e6, abs=50)


def test_needed_vtune_beyond_the_window():
    params = plan()
    target = params["vco_f0_4"] + 60e6 * 1.05
    assert modelbench.needed_vtune(params, 4, target) == pytest.approx(1.05)
    assert modelbench.band_vtune(params, 4, target) is None


def test_temperature_hop_outcomes():
    params = plan()
    inside = next(c for c in modelbench.CHANNELS if modelbench.temperature_class(
        params, int(np.argmin(np.abs(PRESET - modelbench.target_hz(c)))), c) == "inside")
    band = int(np.argmin(np.abs(PRESET - modelbench.target_hz(inside))))
    assert modelbench.check_temperature_hop(params, inside, band, band, False, 8e-6) == \
        ("inside", "locked without a search")
    with pytest.raises(BenchError, match="but the hop searched"):
        modelbench.check_temperature_hop(params, inside, band, band, True, 8e-6)
    with pytest.raises(BenchError, match="settled after 25.00 us"):
        modelbench.check_temperature_hop(params, inside, band, band, False, 25e-6)

    outside = modelbench.temperature_channels(params)["outside"]
    stored = int(np.argmin(np.abs(PRESET - modelbench.target_hz(outside))))
    hot = modelbench.preset_frequencies(params, "vco_other")
    refill = int(np.argmin(np.abs(hot - modelbench.target_hz(outside))))
    assert modelbench.check_temperature_hop(params, outside, stored, refill, True, 60e-6) == \
        ("outside", "fell back and refilled")
    with pytest.raises(BenchError, match="past the bound|more than two counts"):
        modelbench.check_temperature_hop(params, outside, stored, stored, True, 60e-6)
    assert modelbench.check_temperature_hop(params, outside, stored, stored, False, 12e-6)[1] == \
        "locked without a search"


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


def sweep_case(visits, taus, lock_after=11.5e-6, every=4, spacing=80e-6):
    """A sweep trace of mean frequencies over every `every` cycles and its testbench events."""
    step = every * T_REF
    commands = [2e-6 + round(k * spacing / step) * step for k in range(len(visits) - 1)]
    t = np.arange(1, int((commands[-1] + spacing) / step)) * step
    f = np.full(t.shape, modelbench.target_hz(visits[0]))
    for k, command in enumerate(commands):
        after = t > command + step / 2
        start = t - step - command
        mean = AMPLITUDE * taus[k] / step * (np.exp(-start / taus[k]) - np.exp(-(start + step) / taus[k]))
        f[after] = modelbench.target_hz(visits[k + 1]) + mean[after]
    events = []
    for k, command in enumerate(commands):
        band = int(np.argmin(np.abs(PRESET - modelbench.target_hz(visits[k + 1]))))
        events.append({"start_s": command, "lock_s": command + lock_after, "band": float(band),
                       "search": 0.0, "fault_cause": "0", "channel": float(visits[k + 1])})
    return events, {"t_s": t, "f_hz": f}


def test_sweep_hops_known_settling():
    visits = [39, 0, 20]
    events, trace = sweep_case(visits, [2e-6, 1.5e-6])
    hops = modelbench.sweep_hops(events, trace, visits, ["far", "far"], PRESET)
    assert [(hop.start, hop.end) for hop in hops] == [(39, 0), (0, 20)]
    assert hops[0].settled == pytest.approx(decay_settle(2e-6), abs=0.05e-6)
    assert hops[1].settled == pytest.approx(decay_settle(1.5e-6), abs=0.05e-6)
    assert 9.0e-6 < hops[0].settled < 9.6e-6 and 6.8e-6 < hops[1].settled < 7.4e-6
    assert hops[0].lock == pytest.approx(11.5e-6)


@pytest.mark.parametrize("taus, slowest", [([2e-6, 1.5e-6], (39, 0)), ([1.5e-6, 2e-6], (0, 20))])
def test_worst_hop_both_orders(taus, slowest):
    visits = [39, 0, 20]
    events, trace = sweep_case(visits, taus)
    hops = modelbench.sweep_hops(events, trace, visits, ["far", "return"], PRESET)
    worst = modelbench.worst_hop(hops)
    assert (worst.start, worst.end) == slowest
    assert worst.settled == pytest.approx(decay_settle(2e-6), abs=0.05e-6)
    lines = modelbench.group_lines(hops)
    assert len(lines) == 2 and lines[0].startswith("hop group far: 1 hops")


def test_worst_hop_of_nothing_fails():
    with pytest.raises(BenchError, match="no timed hops"):
        modelbench.worst_hop([])


def test_late_hop_is_returned_for_the_row():
    visits = [39, 0]
    events, trace = sweep_case(visits, [5e-6], lock_after=30e-6)
    hop, = modelbench.sweep_hops(events, trace, visits, ["far"], PRESET)
    assert hop.settled > modelbench.HOP_LIMIT
    assert hop.settled == pytest.approx(decay_settle(5e-6), abs=0.05e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda events: events[1].update(search=1.0), "started a search"),
    (lambda events: events[1].update(lock_s=-1.0), "lock never rises"),
    (lambda events: events[0].update(lock_s=events[0]["start_s"] + 4e-6), "before the frequency settles"),
    (lambda events: events[1].update(channel=21.0), "reports channel 21"),
    (lambda events: events[1].pop("channel"), "reports channel None"),
    (lambda events: events.pop(), "1 commands"),
    (lambda events: events[1].update(band=2.0), "past the bound|more than two counts"),
    (lambda events: events[1].update(start_s=events[0]["start_s"]), "not after this one"),
])
def test_sweep_hops_failures(damage, message):
    visits = [39, 0, 20]
    events, trace = sweep_case(visits, [2e-6, 1.5e-6])
    damage(events)
    with pytest.raises(BenchError, match=message):
        modelbench.sweep_hops(events, trace, visits, ["far", "far"], PRESET)


def test_sweep_that_ends_early_fails():
    visits = [39, 0]
    events, trace = sweep_case(visits, [2e-6], spacing=40e-6)
    with pytest.raises(Exception, match="short of the 40 us"):
        modelbench.sweep_hops(events, trace, visits, ["far"], PRESET)


def test_sweep_with_a_gap_fails():
    visits = [39, 0]
    events, trace = sweep_case(visits, [2e-6])
    keep = np.ones(trace["t_s"].size, bool)
    keep[1000] = False
    with pytest.raises(Exception, match="missing or extra"):
        modelbench.sweep_hops(events, {name: column[keep] for name, column in trace.items()}, visits,
                              ["far"], PRESET)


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
    hops, cpu = modelbench.run_sweep(visits, ["neighbour"] * 2, None, tmp_path / "sweep", preset)
    assert [(hop.start, hop.end) for hop in hops] == [(1, 0), (0, 1)]
    assert all(0 < hop.settled <= hop.lock < modelbench.HOP_LIMIT for hop in hops)
    assert 0 < cpu < 60


@pytest.mark.parametrize("content, message", [("39\n0\nx1\n", "not a channel"), ("39\n45\n", "holds channel 45"),
                                              ("39\n", "holds 1 channels")])
def test_sweep_hop_list_garbled_fails(testbench, tmp_path, content, message):
    (tmp_path / "hops.txt").write_text(content)
    with pytest.raises(BenchError, match=message):
        modelbench.run_testbench("sweep", None, tmp_path, 80, modelbench.SWEEP_COLUMNS,
                                 hops=tmp_path / "hops.txt", hop_us=80, trace_every=4)
