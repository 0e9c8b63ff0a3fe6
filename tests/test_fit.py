import numpy as np
import pytest

from benches.pllbench import fit
from benches.pllbench.fit import FitError, ParamsError

VDD = 1.2


def plan_params():
    params = {name: 1.0 for name in fit.REQUIRED}
    for code in range(fit.CODES):
        params[f"vco_f0_{code}"] = 2584e6 - 22e6 * code
        params[f"vco_f1_{code}"] = 60e6
        params[f"vco_f2_{code}"] = -5e6
    params.update(lf_r1=20e3, lf_c1=100e-12, cp_q_offset_c=-1.5e-15, vdd=VDD)
    return params


# PARAMETER FILE

def test_params_round_trip(tmp_path):
    params = plan_params()
    path = tmp_path / "model.params"
    fit.write_params(path, params)
    back = fit.read_params(path)
    assert back.keys() == params.keys()
    for name, value in params.items():
        assert back[name] == pytest.approx(value, rel=1e-11)


def test_params_missing_file(tmp_path):
    with pytest.raises(ParamsError, match="no such parameter file"):
        fit.read_params(tmp_path / "absent.params")


@pytest.mark.parametrize("line, message", [
    ("lf_r1 twenty", "lf_r1 value 'twenty' is not a number"),
    ("lf_r1 20e3 ohm", "expected 'name value'"),
    ("lf_r9 20e3", "unknown name 'lf_r9'"),
    ("lf_r1 nan", "not finite"),
    ("lf_r1 2.0e4\nlf_r1 2.1e4", "lf_r1 given twice"),
])
def test_params_garbled_line(tmp_path, line, message):
    path = tmp_path / "model.params"
    fit.write_params(path, plan_params())
    kept = [text for text in path.read_text().splitlines() if not text.startswith("lf_r1 ")]
    path.write_text("\n".join(kept + [line]) + "\n")
    with pytest.raises(ParamsError, match=message):
        fit.read_params(path)


def test_params_incomplete(tmp_path):
    path = tmp_path / "model.params"
    fit.write_params(path, plan_params())
    kept = [line for line in path.read_text().splitlines() if not line.startswith("lf_c2 ")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ParamsError, match="no value for lf_c2"):
        fit.read_params(path)


def test_write_refuses_incomplete_and_unknown(tmp_path):
    params = plan_params()
    del params["vdd"]
    with pytest.raises(ParamsError, match="no value for vdd"):
        fit.write_params(tmp_path / "a.params", params)
    params = plan_params() | {"vdd_typo": 1.2}
    with pytest.raises(ParamsError, match="unknown names vdd_typo"):
        fit.write_params(tmp_path / "b.params", params)


# QUADRATIC

def test_quadratic_on_known_points():
    vtunes = [0.3, 0.6, 0.9]
    f0, f1, f2 = 2.40e9, 75e6, -12e6
    frequencies = [f0 + f1 * v + f2 * v * v for v in vtunes]
    assert fit.quadratic(vtunes, frequencies) == pytest.approx((f0, f1, f2), rel=1e-9)


def test_quadratic_needs_three_points():
    with pytest.raises(FitError):
        fit.quadratic([0.3, 0.9], [2.4e9, 2.44e9])


# PLATEAU MEASURE

def plateau_log(frequencies, count=fit.PLATEAU_COUNT, drift=0.0, missing=None):
    times = [(30e-9 + 30e-9 * k, 50e-9 + 30e-9 * k) for k in range(len(frequencies))]
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for k, ((start, _), f) in enumerate(zip(times, frequencies)):
        half = count // 2
        first = start + 0.1e-9
        middle = first + half / f
        last = middle + (count - half) / (f * (1 + drift))
        lines.append(f"p{k}first             =  {first:.5e}")
        if k != missing:
            lines.append(f"plateau {k} {(middle - first) * 1e12:.6g} {(last - middle) * 1e12:.6g}")
    lines.append("swing               =  9.3e-01 from=  3.0e-08 to=  8.9e-08")
    lines.append("tankswing 9.3e-01")
    return "\n".join(lines)


def test_plateau_frequencies_known_answer():
    frequencies = [2.4012e9, 2.4237e9, 2.4431e9]
    measured = fit.plateau_frequencies(plateau_log(frequencies))
    assert measured == pytest.approx(frequencies, abs=10e3)


def test_plateau_still_drifting_fails():
    with pytest.raises(FitError, match="still drifts"):
        fit.plateau_frequencies(plateau_log([2.40e9, 2.42e9, 2.44e9], drift=2e-4))


def test_plateau_missing_or_garbled_fails():
    with pytest.raises(FitError, match=r"plateaus \[0, 2\]"):
        fit.plateau_frequencies(plateau_log([2.40e9, 2.42e9, 2.44e9], missing=1))
    log = plateau_log([2.40e9, 2.42e9, 2.44e9]).replace("plateau 2 ", "plateau 2 x")
    with pytest.raises(FitError, match="garbled"):
        fit.plateau_frequencies(log)


def test_plateau_dead_oscillator_fails():
    log = plateau_log([2.40e9, 2.42e9, 2.44e9]).replace("tankswing 9.3e-01", "tankswing 2.0e-03")
    with pytest.raises(FitError, match="did not start"):
        fit.plateau_frequencies(log)


# TEMPERATURE

def test_other_temperature():
    assert fit.other_temperature(27.0) == 105.0
    assert fit.other_temperature(105.0) == -40.0
    assert fit.other_temperature(-40.0) == 105.0


def test_temperature_of_log():
    assert fit.temperature_of("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000") == 105.0
    with pytest.raises(FitError):
        fit.temperature_of("no temperature here")


def curves(shift):
    return {code: [2.40e9 - 22e6 * code + shift, 2.42e9 - 22e6 * code + shift, 2.44e9 - 22e6 * code + shift]
            for code in range(fit.CODES)}


def test_temperature_shift_direction():
    assert fit.check_temperature_shift(curves(0), curves(-13e6), 27.0, 105.0) == pytest.approx(-13e6)
    assert fit.check_temperature_shift(curves(0), curves(20e6), 105.0, -40.0) == pytest.approx(20e6)
    with pytest.raises(FitError, match="did not take"):
        fit.check_temperature_shift(curves(0), curves(13e6), 27.0, 105.0)
    with pytest.raises(FitError, match="did not take"):
        fit.check_temperature_shift(curves(0), curves(-1e6), 27.0, 105.0)


# LOOP FILTER

def network(f, r1, c1, c2, r3, c3, g=0.0):
    s = 2j * np.pi * np.asarray(f)
    y = g + s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return y, 1 / (1 + s * r1 * c1), 1 / (1 + s * r3 * c3)


def test_filter_values_known_network():
    f = np.array(fit.FILTER_FREQUENCIES)
    values = dict(lf_r1=21e3, lf_c1=96e-12, lf_c2=5.3e-12, lf_r3=7.6e3, lf_c3=0.83e-12)
    result = fit.filter_values(f, *network(f, *values.values(), g=4e-7))
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=1e-6)


def test_filter_values_wrong_order_fails():
    f = np.array(fit.FILTER_FREQUENCIES)
    y, c1_ratio, vtune_ratio = network(f, 20e3, 100e-12, 5e-12, 8e3, 0.8e-12)
    second_order = vtune_ratio * vtune_ratio
    with pytest.raises(FitError, match="not first order|departs"):
        fit.filter_values(f, y, c1_ratio, second_order)


def test_read_filter_log():
    f = np.array(fit.FILTER_FREQUENCIES)
    y, h1, h3 = network(f, 20e3, 100e-12, 5e-12, 8e3, 0.8e-12)
    log = "\n".join(f"filter {a:.6e} {b.real:.9e} {b.imag:.9e} {c.real:.9e} {c.imag:.9e} "
                    f"{d.real:.9e} {d.imag:.9e}" for a, b, c, d in zip(f, y, h1, h3))
    frequencies, admittance, _, _ = fit.read_filter(log)
    assert frequencies == pytest.approx(f)
    assert admittance == pytest.approx(y, rel=1e-8)
    with pytest.raises(FitError, match="garbled"):
        fit.read_filter(log.replace("filter 1.000000e+03", "filter 1.000000e+03 x"))
    with pytest.raises(FitError, match="filter lines"):
        fit.read_filter("\n".join(log.splitlines()[:-1]))


# DIVIDER DELAY

def divider_trace(delay, ratio=25, f_vco=2.44e9, edges=5, step=2e-12):
    time = np.arange(0, (edges * ratio + 3) / f_vco, step)
    tank = 0.4 * np.sin(2 * np.pi * f_vco * time)
    div = np.zeros_like(time)
    vco_edges = np.arange(1, edges * ratio + 2) / f_vco   # rising zero crossings of the tank
    for k in range(edges):
        rise = vco_edges[k * ratio] + delay
        div[(time >= rise) & (time < rise + ratio / 2 / f_vco)] = VDD
    return time, div, 0.6 + tank / 2, 0.6 - tank / 2


def test_divider_delay_known_answer():
    time, div, tankp, tankn = divider_trace(0.23e-9)
    assert fit.divider_delay_from(time, div, tankp, tankn, VDD) == pytest.approx(0.23e-9, abs=4e-12)


def test_divider_wrong_count_fails():
    time, div, tankp, tankn = divider_trace(0.23e-9, ratio=24)
    with pytest.raises(FitError, match="the word asks for 25"):
        fit.divider_delay_from(time, div, tankp, tankn, VDD)


# SINGLE PLATEAU AND SHARED VARACTOR CURVE

def test_single_plateau_log():
    log = plateau_log([2.4237e9])
    assert fit.plateau_frequencies(log, plateaus=1) == pytest.approx([2.4237e9], abs=10e3)
    # a log of three plateaus is not one of a single plateau, nor the reverse
    with pytest.raises(FitError, match="garbled"):
        fit.plateau_frequencies(plateau_log([2.40e9, 2.42e9, 2.44e9]), plateaus=1)
    with pytest.raises(FitError, match=r"plateaus \[0\]"):
        fit.plateau_frequencies(log)


# RESTARTED PLATEAUS

def settling_trace(drift, ends=None, f=2.4e9, swing=0.3, dc=0.86):
    """A settling run: the coil's voltage crosses zero falling at whole periods, and a varactor
    net, at its DC value at time 0, then rides on it with an offset that falls by drift (V/s)."""
    ends = fit.restart_ends(1) if ends is None else ends
    time = np.arange(0, ends[-1] + 1e-12, 4e-12)
    phase = 2 * np.pi * f * time
    coil = -np.sin(phase)
    varactor = dc + 0.05 - drift * time + swing * np.cos(phase)
    varactor[0] = dc
    return {"time": time, "v(tankp)": 0.6 + 0.5 * coil, "v(xcoil.mid)": 0.6 - 0.5 * coil,
            "v(tankn)": 0.6 - 0.5 * coil, "v(vdd)": np.full_like(time, VDD),
            f"v({fit.TUNE_NETS}sp0)": varactor,
            f"v({fit.TUNE_NETS}x17.1)": 0.6 + 0.5 * coil + 0.01,
            "v(n.xvco.xtune.x15.nsg13_lv_pmos#dint)": np.full_like(time, 0.7)}


def test_restart_state_known_answer():
    ends = fit.restart_ends(1)
    for drift in (0.0, 4e6):
        [(state, period)] = fit.restart_states(settling_trace(drift), ends)
        assert period == pytest.approx(1 / 2.4e9, rel=1e-4)
        # the last peak of the coil current before the end, where the varactor net's AC part is at
        # its crest; its mean is moved onto its DC value, trend and all
        assert state[f"{fit.TUNE_NETS}sp0"] == pytest.approx(0.86 + 0.3, abs=5e-4)
        assert state["tankp"] == pytest.approx(0.6, abs=1e-3)
        # only the nets of vco_tune are moved; the coil's middle, the sources and device nodes stay out
        assert state[f"{fit.TUNE_NETS}x17.1"] == pytest.approx(0.61, abs=1e-3)
        assert not {"xcoil.mid", "vdd"} & set(state)
        assert not any("#" in node for node in state)


def test_restart_state_sign_and_size_of_the_shift():
    # An offset of 50 mV left in, or doubled, misses by far more than the tolerance above.
    [(state, _)] = fit.restart_states(settling_trace(0.0), fit.restart_ends(1))
    value = state[f"{fit.TUNE_NETS}sp0"]
    assert abs(value - (0.86 + 0.3 + 0.05)) > 0.04 and abs(value - (0.86 + 0.3 - 0.05)) > 0.04


def test_restart_state_per_plateau_and_failures():
    ends = fit.restart_ends(3)
    states = fit.restart_states(settling_trace(0.0, ends), ends)
    assert len(states) == 3
    trace = settling_trace(0.0)
    del trace["v(xcoil.mid)"]
    with pytest.raises(FitError, match="no v\\(xcoil.mid\\)"):
        fit.restart_states(trace, fit.restart_ends(1))
    trace = settling_trace(0.0)
    trace["v(xcoil.mid)"] = trace["v(tankp)"]
    with pytest.raises(FitError, match="peaks of the coil current"):
        fit.restart_states(trace, fit.restart_ends(1))
    trace = settling_trace(0.0)
    del trace[f"v({fit.TUNE_NETS}sp0)"]
    with pytest.raises(FitError, match="no net of vco_tune"):
        fit.restart_states(trace, fit.restart_ends(1))


def test_settling_deck_holds_each_plateau_to_its_end():
    points = fit.plateau_points(VDD)
    deck = fit.settling_deck("h.spice", "n.spice", VDD, 5, points, temp=105.0, raw_name="s.raw")
    ends = fit.restart_ends(3)
    pwl = deck.split("pwl(")[1].split(")")[0]
    pairs = np.array([float(x) for x in pwl.split()]).reshape(-1, 2)
    begins = [fit.RAMP_TIME] + [end + fit.RAMP_TIME for end in ends[:-1]]
    for begin, end, v in zip(begins, ends, points):
        assert np.interp(np.linspace(begin, end, 20), pairs[:, 0], pairs[:, 1]) == pytest.approx(v)
    lines = deck.splitlines()
    assert lines.index(".temp 105") > lines.index(".include h.spice")
    assert ".save all" in lines and "write s.raw" in lines
    assert f".tran {fit.vco.MAX_STEP:.3e} {ends[-1]:.4e} 0 {fit.vco.MAX_STEP:.3e}" in lines


def test_count_deck_restarts_from_the_state():
    state = {"tankp": 0.61, f"{fit.TUNE_NETS}sp0": 1.16}
    deck = fit.count_deck("h.spice", "n.spice", VDD, 8, 0.3, fit.Restart(state, 0.4e-9))
    assert ".ic v(tankp)=0.6100000" in deck and f".ic v({fit.TUNE_NETS}sp0)=1.1600000" in deck
    assert "vtunesrc vtunesrc 0 0.300000" in deck and ".temp" not in deck
    assert f"meas tran p0first when v(tankp)=v(tankn) rise=1 td={fit.RESTART_SETTLE:.4e}" in deck
    assert "plateau 1" not in deck
    stop = fit.RESTART_SETTLE + (fit.PLATEAU_COUNT + 2) * 0.4e-9
    assert f".tran {fit.vco.MAX_STEP:.3e} {stop:.4e} 0 {fit.vco.MAX_STEP:.3e}" in deck


def test_interpolated_state_known_answer():
    bank = f"{fit.TUNE_NETS}dp3"
    references = {code: {"tankp": 0.6 + 0.01 * code, f"{fit.TUNE_NETS}sp0": 1.0 - 0.002 * code,
                         bank: 1.2 if code < 8 else 0.01 * code}
                  for code in fit.REFERENCE_BANDS}
    state = fit.interpolated_state(7, references)
    # linear in the code between bands 5 and 10
    assert state["tankp"] == pytest.approx(0.67)
    assert state[f"{fit.TUNE_NETS}sp0"] == pytest.approx(0.986)
    # bit 3 is clear in band 7: its switch nets come from band 5, the nearest with bit 3 clear
    assert state[bank] == pytest.approx(1.2)
    assert fit.interpolated_state(8, references)[bank] == pytest.approx(0.10)
    assert fit.interpolated_state(10, references) == pytest.approx(references[10])
    restarts = {code: fit.Restart(state, 0.40e-9 + 0.001e-9 * code) for code, state in references.items()}
    restart = fit.interpolated_restart(7, restarts)
    assert restart.period == pytest.approx(0.407e-9) and restart.state == pytest.approx(state)
    with pytest.raises(FitError, match="outside"):
        fit.interpolated_restart(16, restarts)


def test_interpolated_state_failures():
    references = {5: {"tankp": 0.6}, 10: {"tankp": 0.7}}
    with pytest.raises(FitError, match="outside the reference bands"):
        fit.interpolated_state(2, references)
    with pytest.raises(FitError, match="not of band 10"):
        fit.interpolated_state(7, {5: {"tankp": 0.6, "vtune": 0.6}, 10: {"tankp": 0.7}})
    with pytest.raises(FitError, match="no reference band sets bit 0"):
        fit.interpolated_state(1, {0: {f"{fit.TUNE_NETS}bb0": 1.2}, 2: {f"{fit.TUNE_NETS}bb0": 1.2}})


def tank(capacitance, varactor):
    """Frequency of a 2.5 nH tank."""
    return 1 / (2 * np.pi * np.sqrt(2.5e-9 * (capacitance + varactor)))


def test_shared_curves_exact_for_a_linear_tank():
    # varactor capacitance at the window's low end, vdd/2 and its high end
    varactor = (380e-15, 330e-15, 290e-15)
    fixed = {code: 1.30e-12 + 22e-15 * code for code in range(16)}
    truth = {code: [tank(fixed[code], c) for c in varactor] for code in range(16)}
    references = {code: truth[code] for code in fit.REFERENCE_BANDS}
    middles = {code: truth[code][1] for code in range(16)}
    curves = fit.shared_curves(middles, references)
    for code in range(16):
        assert curves[code] == pytest.approx(truth[code], abs=1e3)


def test_shared_curves_interpolate_between_references():
    # the varactor term grows by 4% from band 0 to band 15; band 4 lies halfway from 0 to 8
    def curve(code):
        scale = 1 + 0.04 * code / 15
        y = tank(1.30e-12 + 22e-15 * code, 330e-15) ** -2
        return [(y + scale * d) ** -0.5 for d in (0.0025e-18, 0.0, -0.0023e-18)]

    references = {code: curve(code) for code in (0, 8, 15)}
    curves = fit.shared_curves({4: curve(4)[1], 0: curve(0)[1]}, references)
    assert curves[0] == references[0]
    # within 10 kHz of the truth, while band 0's varactor term alone is 0.1 MHz off at the ends
    assert curves[4] == pytest.approx(curve(4), abs=10e3)
    y = curve(4)[1] ** -2
    borrowed = (y + references[0][0] ** -2 - references[0][1] ** -2) ** -0.5
    assert abs(borrowed - curve(4)[0]) > 100e3


def test_shared_curves_refuse_bands_outside_or_falling_references():
    references = {0: [2.58e9, 2.60e9, 2.62e9], 15: [2.28e9, 2.30e9, 2.32e9]}
    with pytest.raises(FitError, match="outside"):
        fit.shared_curves({7: 2.65e9}, references)
    with pytest.raises(FitError, match="does not rise"):
        fit.shared_curves({7: 2.45e9}, {0: [2.62e9, 2.60e9, 2.58e9], 15: references[15]})
    with pytest.raises(FitError, match="two reference bands"):
        fit.shared_curves({7: 2.45e9}, {0: references[0]})


# VCO START-UP
EN_EDGE = 10e-9


def startup_traces(reference_at=150e-9, onset=450e-9, tau=60e-9, settled=0.92, stop=1.01e-6,
                   gate_tau=40e-9):
    """en rising at EN_EDGE; a reference current that steps to 110 uA at reference_at; a 2.4 GHz
    swing whose envelope rises as settled (1 - exp(-(t - onset) / tau)) after onset, so that it
    reaches 90% at onset + tau ln 10; a gate that charges exponentially from reference_at."""
    time = np.arange(0.0, stop, 5e-12)
    en = np.clip((time - EN_EDGE) / 100e-12 + 0.5, 0, 1) * VDD
    reference = np.where(time >= EN_EDGE + reference_at, 110e-6, 5e-6)
    envelope = settled * np.clip(1 - np.exp(-(time - EN_EDGE - onset) / tau), 0, 1)
    swing = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    gate = 0.46 * (1 - np.exp(-np.clip(time - EN_EDGE - reference_at, 0, None) / gate_tau))
    return time, en, swing, reference, gate


def test_startup_times_known_answer():
    time, en, swing, reference, _ = startup_traces()
    times = fit.startup_times(time, en, swing, reference, VDD, 0.92)
    assert times["reference_ready_s"] == pytest.approx(150e-9, abs=10e-12)
    # the first sample of the sine at 90% of the envelope, within a quarter period of it
    assert times["running_s"] == pytest.approx(450e-9 + 60e-9 * np.log(10), abs=0.11e-9)
    assert times["reference_a"] == pytest.approx(110e-6)


def test_startup_times_scale_with_the_settled_swing():
    # the same tank against a settled swing of half its own reaches 90% far sooner
    time, en, swing, reference, _ = startup_traces()
    late = fit.startup_times(time, en, swing, reference, VDD, 0.92)["running_s"]
    early = fit.startup_times(time, en, swing, reference, VDD, 0.46)["running_s"]
    assert early == pytest.approx(450e-9 + 60e-9 * np.log(1 / (1 - 0.45)), abs=0.11e-9)
    assert late - early > 80e-9


@pytest.mark.parametrize("case, message", [
    ("tank before reference", "before its reference"),
    ("short run", "does not reach 90% of its settled swing"),
    ("no bias", "gives 0.00 uA"),
    ("reference reversed", "reference ends at -0.00011, not above zero"),
    ("reference moving", "reference has not settled"),
    ("en high", "en must start low"),
    ("garbled", "not finite"),
    ("lengths", "one length"),
])
def test_startup_times_that_cannot_be_judged_fail(case, message):
    traces = list(startup_traces())
    if case == "tank before reference":
        traces = list(startup_traces(reference_at=700e-9))
    elif case == "short run":
        traces = list(startup_traces(onset=900e-9))
    elif case == "no bias":
        traces[3] = traces[3] * 0 + 1e-9
    elif case == "reference reversed":
        traces[3] = -traces[3]
    elif case == "reference moving":
        traces[3] = 110e-6 * traces[0] / traces[0][-1]
    elif case == "en high":
        traces[1] = np.full_like(traces[1], VDD)
    elif case == "garbled":
        traces[2] = traces[2].copy()
        traces[2][500] = np.nan
    else:
        traces[3] = traces[3][:-1]
    with pytest.raises(FitError, match=message):
        fit.startup_times(*traces[:4], VDD, 0.92)


def test_gate_settling_known_answer():
    time, en, _, _, gate = startup_traces()
    held = 1e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    assert fit.gate_settling(time, en, held, gate, VDD) == pytest.approx(
        150e-9 + 40e-9 * np.log(100), abs=10e-12)
    # the slower gate ends 26 ppm short of its asymptote, which moves its 1% point by 0.2 ns
    slower = startup_traces(gate_tau=80e-9)[4]
    assert fit.gate_settling(time, en, held, slower, VDD) == pytest.approx(
        150e-9 + 80e-9 * np.log(100), abs=0.3e-9)


@pytest.mark.parametrize("case, message", [
    ("oscillating", "held tank swings by 50.0 mV"),
    ("gate moving", "gate has not settled"),
    ("gate negative", "gate ends at"),
])
def test_gate_settling_that_cannot_be_judged_fails(case, message):
    time, en, _, _, gate = startup_traces()
    held = 1e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    if case == "oscillating":
        held = held * 50
    elif case == "gate moving":
        gate = 0.46 * time / time[-1]
    else:
        gate = -gate
    with pytest.raises(FitError, match=message):
        fit.gate_settling(time, en, held, gate, VDD)


def test_startup_deck_starts_from_en_low_with_preset_high():
    deck = fit.startup_deck("h.spice", "n.spice", VDD, 9, 2.4412e9, 0.8e-6, "s.raw")
    assert f"vensrc ensrc 0 pwl(0 0 {fit.STARTUP_EN_EDGE:.4e} 0" in deck
    assert "xben en ensrc vddd 0 sg13g2_buf_1" in deck
    assert "xbpreset preset vddd vddd 0 sg13g2_buf_1" in deck
    # band 9 through kit cells, the reference current on its meter, the seed at the band's frequency
    assert "xbband0 b0 vddd" in deck and "xbband3 b3 vddd" in deck and "xbband1 b1 0" in deck
    assert "vreference ib_bias ib_vco 0" in deck and "xbias en ib_bias ib_cp" in deck
    assert f"iseed tankp tankn sin(0 {fit.STARTUP_SEED:.4e} 2.441200e+09)" in deck
    assert "rhold" not in deck
    # no initial condition: the run starts from the operating point with en low
    assert ".ic" not in deck
    stop = fit.STARTUP_EN_EDGE + 0.8e-6
    assert f".tran 10p {stop:.4e} 0 {fit.STARTUP_MAX_STEP:.3e}" in deck
    assert "stop when" not in deck


def test_startup_deck_halts_at_the_swing():
    deck = fit.startup_deck("h.spice", "n.spice", VDD, 9, 2.4412e9, 0.8e-6, "s.raw", halt_swing=0.85)
    lines = deck.splitlines()
    assert "eswing swing 0 tankp tankn 1" in lines
    assert lines.index("stop when v(swing) > 0.850000") < lines.index("run")
    # a halted run still reports its rows for the step count, a whole run only its own
    rows = lines.index('  echo "No. of Data Rows : $&rows"')
    assert lines[rows - 1] == "  echo"
    stop = fit.STARTUP_EN_EDGE + 0.8e-6
    assert f"if last < {stop * (1 - 1e-6):.6e}" in lines


def test_held_deck_holds_the_tank_at_coarse_steps():
    deck = fit.startup_deck("h.spice", "n.spice", VDD, 9, 2.4412e9, fit.HOLD_RUN, "s.raw", held=True)
    assert f"rhold tankp tankn {fit.HOLD_OHM}" in deck
    assert "iseed" not in deck
    stop = fit.STARTUP_EN_EDGE + fit.HOLD_RUN
    assert f".tran 10p {stop:.4e} 0 {fit.HOLD_MAX_STEP:.3e}" in deck


# PARAMETER GROUPS

def test_every_compliance_point_tail_and_window_entry_is_required():
    names = fit.PUMP_COMPLIANCE
    assert len(names) == len(set(names)) == 3 * 2 * 6
    assert {"cp_up_high_50mv_a", "cp_dn_low_0mv_a", "cp_bleed_low_300mv_a"} <= set(names)
    assert len(fit.VCO_TAILS) == 2 * 2 * fit.CODES
    assert {"vco_tail_low_0", "vco_other_tail_high_15"} <= set(fit.VCO_TAILS)
    assert set(names) | set(fit.VCO_TAILS) | set(fit.WINDOW) <= set(fit.REQUIRED)
    assert set(fit.OPTIONAL) == set(fit.VCO_TAILS) | set(fit.WINDOW)
    assert len(fit.REQUIRED) == len(set(fit.REQUIRED))


@pytest.mark.parametrize("name", ["cp_up_high_50mv_a", "cp_bleed_low_100mv_a", "vco_tail_high_7",
                                  "vco_other_tail_low_3", "win_hi_down_v"])
def test_params_without_an_entry_fail(tmp_path, name):
    path = tmp_path / "model.params"
    fit.write_params(path, plan_params())
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(name + " ")) + "\n")
    with pytest.raises(ParamsError, match=f"no value for {name}"):
        fit.read_params(path)
    path.write_text("\n".join(f"{name} 8.8uA" if line.startswith(name + " ") else line
                              for line in text.splitlines()) + "\n")
    with pytest.raises(ParamsError, match="not a number"):
        fit.read_params(path)


def test_a_run_near_lock_leaves_the_optional_groups_out(tmp_path):
    path = tmp_path / "model.params"
    params = {name: value for name, value in plan_params().items() if name not in fit.OPTIONAL}
    fit.write_params(path, params, leave_out=fit.OPTIONAL)
    text = path.read_text()
    assert "vco_tail_low_0 " not in text and "win_lo_up_v " not in text
    assert "cp_up_high_50mv_a " in text
    assert fit.read_params(path, leave_out=fit.OPTIONAL).keys() == params.keys()
    # without leave_out the same file is incomplete, and a left-out name may not be written
    with pytest.raises(ParamsError, match="no value for vco_tail_low_0"):
        fit.read_params(path)
    with pytest.raises(ParamsError, match="no value for vco_tail_low_0"):
        fit.write_params(tmp_path / "b.params", params)
    with pytest.raises(ParamsError, match="unknown names win_lo_up_v"):
        fit.write_params(tmp_path / "c.params", params | {"win_lo_up_v": 0.3}, leave_out=fit.OPTIONAL)
    fit.write_params(tmp_path / "d.params", plan_params())
    with pytest.raises(ParamsError, match="unknown name 'vco_tail_low_0'"):
        fit.read_params(tmp_path / "d.params", leave_out=fit.OPTIONAL)


def test_required_entries_cannot_be_left_out(tmp_path):
    with pytest.raises(ParamsError, match="cp_up_high_0mv_a cannot be left out"):
        fit.write_params(tmp_path / "a.params", plan_params(), leave_out=["cp_up_high_0mv_a"])
    with pytest.raises(ParamsError, match="lf_r1 cannot be left out"):
        fit.read_params(tmp_path / "a.params", leave_out=["lf_r1"])


# VCO PAST THE PUMP WINDOW

L_TANK = 2.5e-9


def tank(c_fixed, c_varactor):
    return 1 / (2 * np.pi * np.sqrt(L_TANK * (c_fixed + c_varactor)))


def varactor(v):
    """A varactor capacitance that saturates toward both rails (F)."""
    return 0.30e-12 - 0.08e-12 * np.tanh((v - 0.6) / 0.35)


def test_rail_points_exact_for_a_shared_varactor():
    fixed = {code: 1.30e-12 - 0.03e-12 * code for code in range(fit.CODES)}
    middles = {code: tank(c, varactor(0.6)) for code, c in fixed.items()}
    rails = {code: (middles[code], tank(fixed[code], varactor(0.0)), tank(fixed[code], varactor(VDD)))
             for code in fit.RAIL_BANDS}
    points = fit.rail_points(middles, rails)
    for code in range(fit.CODES):
        assert points[code][0] == pytest.approx(tank(fixed[code], varactor(0.0)), rel=1e-12)
        assert points[code][1] == pytest.approx(tank(fixed[code], varactor(VDD)), rel=1e-12)
        assert points[code][0] < middles[code] < points[code][1]


def test_rail_points_hold_the_nearer_rail_band_outside_them():
    middles = {code: 2.60e9 - 20e6 * code for code in range(fit.CODES)}
    terms = {5: (4.0e-21, -3.0e-21), 10: (6.0e-21, -5.0e-21)}
    rails = {code: (middles[code], (middles[code] ** -2 + low) ** -0.5, (middles[code] ** -2 + high) ** -0.5)
             for code, (low, high) in terms.items()}
    points = fit.rail_points(middles, rails)
    for code, reference in ((0, 5), (3, 5), (12, 10), (15, 10)):
        low, high = terms[reference]
        assert points[code][0] ** -2 - middles[code] ** -2 == pytest.approx(low, rel=1e-9)
        assert points[code][1] ** -2 - middles[code] ** -2 == pytest.approx(high, rel=1e-9)


def test_rail_points_refuse_a_falling_or_missing_rail_band():
    middles = {code: 2.60e9 - 20e6 * code for code in range(fit.CODES)}
    with pytest.raises(FitError, match="do not rise with vtune"):
        fit.rail_points(middles, {5: (middles[5], middles[5] + 1e6, middles[5] + 2e6)})
    with pytest.raises(FitError, match="one rail band or more"):
        fit.rail_points(middles, {})


@pytest.mark.parametrize("width", [0.08, 0.15, 0.30])
def test_tail_width_known_answer(width):
    slope, distance = 55e6, 0.3
    rise = slope * width * (1 - np.exp(-distance / width))
    assert fit.tail_width(rise, slope, distance) == pytest.approx(width, rel=1e-9)
    # half the rise is a far narrower tail, not half the width
    assert fit.tail_width(rise / 2, slope, distance) < width / 2


@pytest.mark.parametrize("rise, slope, message", [
    (20e6, 55e6, "straight on"), (0.0, 55e6, "straight on"), (-1e6, 55e6, "straight on"),
    (5e6, -10e6, "gain of"), (5e6, 0.0, "gain of")])
def test_tail_width_that_cannot_be_judged_fails(rise, slope, message):
    with pytest.raises(FitError, match=message):
        fit.tail_width(rise, slope, 0.3)


def test_tail_widths_sides_are_not_swapped():
    points = fit.plateau_points(VDD)
    f0, f1, f2 = 2.40e9, 70e6, -8e6
    curve = [f0 + f1 * v + f2 * v * v for v in points]
    low, high = 0.12, 0.21
    slope_low, slope_high = f1 + 2 * f2 * points[0], f1 + 2 * f2 * points[-1]
    zero = curve[0] - slope_low * low * (1 - np.exp(-points[0] / low))
    top = curve[-1] + slope_high * high * (1 - np.exp(-(VDD - points[-1]) / high))
    widths = fit.tail_widths({4: curve}, {4: (zero, top)}, VDD)
    assert widths[4] == pytest.approx((low, high), rel=1e-6)


def test_rail_restart_moves_the_tuning_node_alone():
    restart = fit.Restart({"tankp": 0.61, "vtune": 0.9, f"{fit.TUNE_NETS}sp0": 1.16}, 0.41e-9)
    moved = fit.rail_restart(restart, VDD)
    assert moved.state == {"tankp": 0.61, "vtune": VDD, f"{fit.TUNE_NETS}sp0": 1.16}
    assert moved.period == restart.period and restart.state["vtune"] == 0.9
    with pytest.raises(FitError, match="no vtune"):
        fit.rail_restart(fit.Restart({"tankp": 0.61}, 0.41e-9), 0.0)


def test_rail_frequencies_count_each_rail_from_its_window_end(monkeypatch, tmp_path):
    decks = {}

    def fake_run(deck, work, name):
        decks[name] = deck
        f = 2.45e9 if name.endswith("low") else 2.50e9
        first = fit.RESTART_SETTLE + 0.1e-9
        half = fit.RAIL_COUNT // 2
        return (f"Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
                f"plateau 0 {half / f * 1e12:.6f} {half / f * 1e12:.6f}\ntankswing 9.3e-01\n")
    monkeypatch.setattr(fit, "run", fake_run)
    states = [fit.Restart({"vtune": v, "tankp": 0.6 + v / 10}, 0.41e-9) for v in fit.plateau_points(VDD)]
    result = fit.rail_frequencies("h", "n", VDD, 5, states, tmp_path, 105.0, True)
    assert result == pytest.approx((2.45e9, 2.50e9), abs=10e3)
    assert set(decks) == {"rail05_t105_low", "rail05_t105_high"}
    assert ".ic v(vtune)=0.0000000" in decks["rail05_t105_low"] and ".ic v(tankp)=0.6300000" in decks["rail05_t105_low"]
    assert ".ic v(vtune)=1.2000000" in decks["rail05_t105_high"] and ".ic v(tankp)=0.6900000" in decks["rail05_t105_high"]
    assert "vtunesrc vtunesrc 0 1.200000" in decks["rail05_t105_high"] and ".temp 105" in decks["rail05_t105_high"]
    assert f"rise={1 + fit.RAIL_COUNT}" in decks["rail05_t105_low"]


# WINDOW COMPARATOR

WINDOW_POINTS = {"win_lo_up_v": 0.309, "win_lo_down_v": 0.297, "win_hi_up_v": 0.905, "win_hi_down_v": 0.893,
                 "win_lo_delay_s": 0.21e-6, "win_hi_delay_s": 0.18e-6}


def test_switching_points_pass_through():
    assert fit.switching_points(dict(WINDOW_POINTS)) == WINDOW_POINTS


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("win_hi_delay_s"), "expected"),
    (lambda d: d.update(win_mid_v=0.6), "expected"),
    (lambda d: d.update(win_lo_up_v=float("nan")), "not finite"),
    (lambda d: d.update(win_lo_down_v=0.315), "out of order"),
    (lambda d: d.update(win_hi_down_v=0.91), "out of order"),
    (lambda d: d.update(win_lo_up_v=0.95, win_lo_down_v=0.94), "out of order"),
    (lambda d: d.update(win_hi_delay_s=0.0), "delays"),
])
def test_switching_points_that_cannot_be_used_fail(change, message):
    points = dict(WINDOW_POINTS)
    change(points)
    with pytest.raises(FitError, match=message):
        fit.switching_points(points)
