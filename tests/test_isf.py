import math

import numpy as np
import pytest

from benches.pllbench import isf
from benches.pllbench.isf import IsfError

PERIOD = 410e-12


# SYNTHETIC CROSSINGS

def crossings(kicks, count=200, drift=-2e-16, recovery_wobble=0.05e-12):
    """Rising crossings of a tank whose period drifts, with each kick (time, time shift) moving every
    later crossing and disturbing the next few while the amplitude recovers."""
    n = np.arange(count)
    times = 1e-9 + n * PERIOD + drift * n ** 2
    for t_kick, shift in kicks:
        after = times > t_kick
        times = times + np.where(after, shift, 0.0)
        first = np.flatnonzero(after)[0]
        times[first:first + isf.RECOVERY] += recovery_wobble * np.arange(isf.RECOVERY, 0, -1)
    return times


def test_phase_step_and_sign():
    base = crossings([])
    t_advance = base[30] + 0.3 * (base[31] - base[30])
    t_retard = base[45] - 0.5e-12 + 0.7 * (base[46] - base[45])
    times = crossings([(t_advance, -0.5e-12), (t_retard, 0.25e-12)])
    thetas, steps, periods = isf.phase_steps(times, [t_advance, t_retard])
    assert thetas == pytest.approx([2 * np.pi * 0.3, 2 * np.pi * 0.7], abs=2e-3)
    # earlier crossings after the kick: the phase advances and reads positive
    assert steps[0] == pytest.approx(2 * np.pi * 0.5e-12 / PERIOD, rel=1e-3)
    assert steps[1] == pytest.approx(-2 * np.pi * 0.25e-12 / PERIOD, rel=1e-3)
    assert periods == pytest.approx([PERIOD + 2 * -2e-16 * 30, PERIOD + 2 * -2e-16 * 45], rel=1e-4)


def test_phase_step_ignores_recovery():
    t_kick = 1e-9 + 60.5 * PERIOD
    quiet = isf.phase_steps(crossings([(t_kick, 0.3e-12)], recovery_wobble=0.0), [t_kick])[1]
    wobbly = isf.phase_steps(crossings([(t_kick, 0.3e-12)], recovery_wobble=0.2e-12), [t_kick])[1]
    assert wobbly[0] == pytest.approx(quiet[0], rel=1e-6)


def test_kick_on_a_crossing():
    # the crossing 1 ps after the kick's start takes half the shift while the charge goes in
    base = crossings([])
    t_kick = base[70] + 3e-12
    times = crossings([(t_kick, -0.4e-12)], recovery_wobble=0.0)
    times[70] -= 0.2e-12
    thetas, steps, _ = isf.phase_steps(times, [t_kick])
    assert steps[0] == pytest.approx(2 * np.pi * 0.4e-12 / PERIOD, rel=1e-3)
    assert thetas[0] == pytest.approx(2 * np.pi * 3e-12 / PERIOD, abs=2e-3)


def test_no_or_too_few_crossings_fail():
    with pytest.raises(IsfError):
        isf.phase_steps([], [1e-9])
    times = crossings([])[:8]
    with pytest.raises(IsfError, match="too few crossings"):
        isf.phase_steps(times, [times[4] + 0.1e-12])


def test_kicks_too_close_fail():
    times = crossings([])
    with pytest.raises(IsfError):
        isf.phase_steps(times, [times[20] + 1e-13, times[24] + 1e-13])


def test_garbled_crossings_fail():
    times = crossings([])
    times[50] = np.nan
    with pytest.raises(IsfError, match="not finite"):
        isf.phase_steps(times, [times[40] + 1e-13])
    shuffled = crossings([])
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(IsfError, match="do not increase"):
        isf.phase_steps(shuffled, [shuffled[40] + 1e-13])


def test_kick_plan_spreads_phases():
    times, charges = isf.kick_plan(1 / PERIOD)
    phases = np.sort(times / PERIOD % 1.0)
    gaps = np.diff(np.r_[phases, phases[0] + 1])
    assert gaps.max() < 2.5 / isf.KICKS
    assert np.count_nonzero(charges == isf.KICK_CHARGE * isf.LARGE_FACTOR) == isf.KICKS // isf.LARGE_EVERY


# ISF SERIES

def test_rms_and_dc_of_known_isf():
    theta = np.random.default_rng(1).uniform(0, 2 * np.pi, 30)
    gamma = 0.2 + 0.7 * np.cos(theta) + 0.1 * np.sin(2 * theta)
    coefficients = isf.fourier_fit(theta, gamma)
    dc, rms = isf.isf_dc_rms(coefficients)
    assert dc == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.7 ** 2 / 2 + 0.1 ** 2 / 2), rel=1e-9)


def test_sine_isf_rms():
    theta = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    _, rms = isf.isf_dc_rms(isf.fourier_fit(theta, np.sin(theta)))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_split_modes():
    # one node's ISF: 0.1 DC, 0.5 first harmonic, 0.05 second harmonic
    node = isf.fourier_fit(np.linspace(0, 2 * np.pi, 20, endpoint=False),
                           0.1 + 0.5 * np.cos(np.linspace(0, 2 * np.pi, 20, endpoint=False))
                           + 0.05 * np.sin(2 * np.linspace(0, 2 * np.pi, 20, endpoint=False)))
    differential, common = isf.split_modes(node)
    theta = np.linspace(0, 2 * np.pi, 7)
    assert isf.fourier_eval(differential, theta) == pytest.approx(
        isf.fourier_eval(node, theta) - isf.fourier_eval(node, theta + np.pi), abs=1e-12)
    assert isf.fourier_eval(common, theta) == pytest.approx(
        isf.fourier_eval(node, theta) + isf.fourier_eval(node, theta + np.pi), abs=1e-12)
    assert isf.isf_dc_rms(common)[0] == pytest.approx(0.2)


def test_too_few_samples_fail():
    with pytest.raises(IsfError, match="too few"):
        isf.fourier_fit([0.0, 1.0, 2.0], [0.0, 1.0, 0.0])


def test_pushing_dc():
    # 1 MHz up for 20 uA into each node at qmax 1.5 pC: 2 pi 1.5e-12 1e6 / 20e-6 = 0.4712
    assert isf.pushing_dc(2.4e9, 2.401e9, 20e-6, 1.5e-12) == pytest.approx(0.47124, rel=1e-4)
    assert isf.pushing_dc(2.401e9, 2.4e9, 20e-6, 1.5e-12) == pytest.approx(-0.47124, rel=1e-4)
    with pytest.raises(IsfError):
        isf.pushing_dc(float("nan"), 2.4e9, 20e-6, 1.5e-12)


def test_window_frequency():
    times = crossings([])
    assert isf.window_frequency(times, times[100], times[150]) == pytest.approx(
        1 / (times[151] - times[99]) * 52, rel=1e-4)
    with pytest.raises(IsfError, match="crossings between"):
        isf.window_frequency(times, times[100], times[103])


# PHASE NOISE

def test_hand_worked_phase_noise():
    # 0.25 * 1e-22 / (2 * (1e-12)^2 * (2 pi 1e6)^2) = 3.166e-13, -124.99 dBc/Hz; a 4 in place of
    # the 2 would read -128.0
    level = isf.hajimiri([1e6], 0.5, 1e-12, 1e-22)[0]
    assert level == pytest.approx(-124.994, abs=0.01)


def test_slope_and_corner():
    levels = isf.hajimiri([1e5, 1e6, 1e7], 0.5, 1e-12, 1e-22, corner_hz=1e5)
    assert levels[0] == pytest.approx(-124.994 + 20 + 10 * math.log10(2), abs=0.01)
    assert levels[2] == pytest.approx(-144.994 + 10 * math.log10(1.01), abs=0.01)


def test_weighted_terms_stationary():
    theta = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    differential = 0.8 * np.cos(theta)
    common = 0.1 + 0.2 * np.cos(2 * theta)
    harmonic, baseband = isf.weighted_terms(differential, common, np.full(12, 3e-22), np.full(12, 1e-22),
                                            np.full((12, 2), 5e-20), 1e-22)
    assert harmonic == pytest.approx(0.32 * 3e-22 + 0.02 * 1e-22 + 0.32 * 1e-22, rel=1e-9)
    assert baseband == pytest.approx([0.01 * 5e-20] * 2, rel=1e-9)


def test_weighted_terms_cyclostationary():
    # noise only where the ISF is zero adds nothing
    theta = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    differential = np.sin(theta)
    s_diff = np.where(np.isclose(differential, 0, atol=1e-9), 1e-20, 0.0)
    harmonic, _ = isf.weighted_terms(differential, np.zeros(12), s_diff, np.zeros(12), np.zeros((12, 1)), 0.0)
    assert harmonic == pytest.approx(0.0, abs=1e-40)


def test_bad_phase_noise_inputs_fail():
    with pytest.raises(IsfError):
        isf.phase_noise([0.0, 1e6], 1e-12, 1e-22)
    with pytest.raises(IsfError):
        isf.phase_noise([1e6], float("nan"), 1e-22)
    with pytest.raises(IsfError):
        isf.phase_noise([1e6], 1e-12, 0.0)


# NOISE PRINTS

PRINT = """                                   piafrac vco held noise band 8 vtune 0.600000
                                   Noise Spectral Density Curves  Tue Dec 22 05:19:48  2026
--------------------------------------------------------------------------------
Index   frequency       noise1.onoise_s
--------------------------------------------------------------------------------
0\t1.000000e+03\t1.000000e-08\t
1\t1.000000e+04\t2.000000e-09\t
2\t1.000000e+05\t1.000000e-10\t
"""


def test_read_spectrum(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text(PRINT)
    frequency, density = isf.read_spectrum(path)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([1e-16, 4e-18, 1e-20])
    assert isf.at_frequencies((frequency, density), [1e4])[0] == pytest.approx(4e-18)
    with pytest.raises(IsfError, match="outside the sweep"):
        isf.at_frequencies((frequency, density), [1e6])


def test_missing_or_garbled_prints_fail(tmp_path):
    with pytest.raises(IsfError, match="no such"):
        isf.read_spectrum(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(PRINT.replace("2.000000e-09", "2.0x0e-09"))
    with pytest.raises(IsfError, match="garbled"):
        isf.read_spectrum(path)
    path.write_text(PRINT.splitlines()[0] + "\n")
    with pytest.raises(IsfError, match="0 noise points"):
        isf.read_spectrum(path)
    path.write_text(PRINT.replace("2.000000e-09", "nan"))
    with pytest.raises(IsfError):
        isf.read_spectrum(path)


def test_bias_check():
    log = "held 0 1.02e-05\nheld 1 9.9e-06\n"
    assert isf.check_bias(log, 2) == pytest.approx([1.02e-5, 9.9e-6])
    with pytest.raises(IsfError, match="did not start"):
        isf.check_bias("held 0 1.02e-05\nheld 1 3.0e-09\n", 2)
    with pytest.raises(IsfError, match="expected 0 to 1"):
        isf.check_bias("held 0 1.02e-05\n", 2)
    with pytest.raises(IsfError, match="garbled"):
        isf.check_bias("held 0 1.0x2e-05\nheld 1 9.9e-06\n", 2)


def test_summary_says_estimate():
    offsets = np.array([1e5, 1e6])
    result = {"method": isf.METHOD, "f0_hz": 2.436e9, "qmax_c": 1.57e-12, "c_tank_f": 1.7e-12,
              "v_peak": 0.92, "kicks": 28, "kick_charge_c": 20e-15, "isf_rms": 0.78, "isf_dc": 0.36,
              "isf_dc_kicks": 0.2, "linearity": 0.06, "noise_a2_hz": 4.4e-22, "noise_coil_a2_hz": 3.9e-23,
              "pushing_hz_per_a": 3.67e10, "offsets_hz": offsets, "l_dbc_hz": np.array([-71.4, -97.5]),
              "l_white_dbc_hz": np.array([-98.6, -118.6]), "l_baseband_dbc_hz": np.array([-71.5, -97.5]),
              "cpu_s": 250.0}
    lines = isf.summary_lines(result)
    assert "estimate" in lines[0]
    assert "36.70 kHz/uA" in lines[3]
    assert "-97.50 dBc/Hz" in lines[5]


# DECKS

def test_kick_deck_charge():
    times, charges = isf.kick_plan(1 / PERIOD)
    deck = isf.kick_deck("header.spice", "cells.spice", 1.2, 8, 0.6, times, charges, 1 / PERIOD, "k.raw")
    line = next(line for line in deck.splitlines() if line.startswith("ikick "))
    # from ground into tankp
    assert line.split()[1:3] == ["0", "tankp"]
    values = np.array(line[line.index("(") + 1:line.rindex(")")].split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(charges.sum(), rel=1e-4)
    assert f".tran {PERIOD / 150:.4e}" in deck


def test_noise_deck_plots():
    held = (np.zeros(3), np.array([0.9, 0.6, 0.3]), np.array([0.3, 0.6, 0.9]))
    deck = isf.noise_deck("header.spice", "cells.spice", 1.2, 8, 0.6, held, 1e3, 1e10)
    assert ".options sparse" in deck
    assert not [line for line in deck.lower().splitlines() if "klu" in line and not line.startswith("*")]
    prints = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
    # each noise run makes a spectrum and an integrated plot; the common-mode runs are written whole
    assert prints == ["noise1.onoise_spectrum", "noise5.onoise_spectrum", "noise9.onoise_spectrum",
                      "noise13.onoise_spectrum"]
    lines = deck.splitlines()
    written = [(lines[k - 2].split()[1], lines[k - 1].split()[1], line.split()[1])
               for k, line in enumerate(lines) if line.startswith("write ")]
    assert written == [("v(sensecm)", "noise3", "held00_cm.raw"), ("v(sensecm)", "noise7", "held01_cm.raw"),
                       ("v(sensecm)", "noise11", "held02_cm.raw"), ("v(xcore.gate)", "noise15", "gate.raw")]
    assert "set filetype=ascii" in lines
    # device contributions are kept only with a summary every point
    assert all(lines[k - 2].endswith(" 1") for k, line in enumerate(lines) if line.startswith("write "))
    assert "alter vholdp dc=0.300000" in deck and "alter vholdn dc=0.900000" in deck


# BASEBAND GROUPS

def test_group_baseband_known_answer():
    theta = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    common = 0.4 + 0.1 * np.cos(2 * theta)
    resistor = np.full((12, 2), 2e-22)
    device = np.full((12, 2), 4e-22)
    terms = isf.group_baseband(common, {"filter_resistor": resistor, "tail_device": device})
    # mean of the ISF is 0.4, so each term is 0.16 times its density; twice the density, twice the term
    assert terms["filter_resistor"] == pytest.approx([0.16 * 2e-22] * 2, rel=1e-9)
    assert terms["tail_device"] == pytest.approx(2 * terms["filter_resistor"], rel=1e-9)
    # together they give what weighted_terms gives for their sum when both are stationary
    _, together = isf.weighted_terms(np.zeros(12), common, np.zeros(12), np.zeros(12), resistor + device, 0.0)
    assert together == pytest.approx(terms["filter_resistor"] + terms["tail_device"], rel=1e-9)


def test_group_baseband_follows_the_isf_sign():
    # noise only where the common-mode ISF is negative: the same term as where it is positive
    theta = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    common = np.where(theta < np.pi, 0.5, -0.5)
    high = np.where(theta < np.pi, 1e-21, 0.0)[:, None] * np.ones((1, 3))
    low = np.where(theta < np.pi, 0.0, 1e-21)[:, None] * np.ones((1, 3))
    terms = isf.group_baseband(common, {"high": high, "low": low, "both": high + low})
    assert terms["high"] == pytest.approx([0.0625e-21] * 3, rel=1e-9)
    assert terms["low"] == pytest.approx(terms["high"], rel=1e-9)
    # spread evenly over an ISF of both signs, the slow noise cancels
    assert terms["both"] == pytest.approx([0.0] * 3, abs=1e-40)


def test_group_baseband_bad_inputs_fail():
    common = np.full(4, 0.4)
    with pytest.raises(IsfError, match="no device groups"):
        isf.group_baseband(common, {})
    with pytest.raises(IsfError, match="one row a phase"):
        isf.group_baseband(common, {"tail_device": np.ones((3, 2))})
    with pytest.raises(IsfError, match="finite"):
        isf.group_baseband(common, {"tail_device": np.full((4, 2), np.nan)})
    with pytest.raises(IsfError, match="finite"):
        isf.group_baseband(common, {"tail_device": np.full((4, 2), -1e-22)})


def held_raw(vectors, frequencies=(1e3, 1e6, 1e10)):
    names = ["frequency", *vectors]
    lines = ["Title: held", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for i, f in enumerate(frequencies):
        lines.append(f" {i}\t{f:.6e}")
        lines += [f"\t{vectors[name][i]:.6e}" for name in vectors]
    return "\n".join(lines) + "\n"


def held_vectors():
    resistor = np.array([2e-11, 2e-11, 2e-11])
    tail = np.array([3e-11, 1e-11, 1e-11])
    diode = np.array([1e-11, 1e-12, 1e-12])
    bias = np.array([1e-11, 1e-12, 1e-12])
    pair = np.array([1e-12, 1e-12, 4e-11])
    bypass = np.array([1e-13, 1e-13, 1e-13])
    return {
        "inoise_spectrum": np.ones(3),
        "onoise_n.xcore.xrf.nr1": resistor,
        "onoise_n.xcore.xrf.nr1_body thermal noise": resistor,
        "onoise_n.xcore.xmt.nsg13_lv_nmos": tail,
        "onoise_n.xcore.xmt.nsg13_lv_nmos_flicker": tail * 0.9,
        "onoise_n.xcore.xmd.nsg13_lv_nmos": diode,
        "onoise_n.xbias.xmo1.nsg13_lv_pmos": bias,
        "onoise_n.xcore.xmn1.nsg13_lv_nmos": pair,
        "onoise_n.xcore.xmp2.nsg13_lv_pmos": pair,
        "onoise_n.xcore.xmbyp.nsg13_lv_pmos": bypass,
        "onoise_spectrum": np.sqrt(resistor**2 + tail**2 + diode**2 + bias**2 + 2 * pair**2 + bypass**2),
    }


def test_held_run_groups_the_tail(tmp_path):
    from benches.pllbench.noise import grouped_psd, read_noise
    path = tmp_path / "held00_cm.raw"
    path.write_text(held_raw(held_vectors()))
    _, columns = read_noise(path)
    groups = grouped_psd(columns, isf.BASEBAND_GROUPS)
    assert groups["filter_resistor"] == pytest.approx([4e-22] * 3, rel=1e-5)
    assert groups["tail_device"] == pytest.approx([9e-22, 1e-22, 1e-22], rel=1e-5)
    assert groups["mirror_diode"] == pytest.approx([1e-22, 1e-24, 1e-24], rel=1e-5)
    assert groups["bias_cell"] == pytest.approx([1e-22, 1e-24, 1e-24], rel=1e-5)
    assert groups["cross_coupled_pairs"] == pytest.approx([2e-24, 2e-24, 3.2e-21], rel=1e-5)
    assert groups["other"] == pytest.approx([1e-26] * 3, rel=1e-5)


def test_held_run_without_the_filter_resistor_fails(tmp_path):
    from benches.pllbench.noise import NoiseError, grouped_psd, read_noise
    vectors = {name.replace("xcore.xrf.", "xcore.xr9."): value for name, value in held_vectors().items()}
    path = tmp_path / "held00_cm.raw"
    path.write_text(held_raw(vectors))
    with pytest.raises(NoiseError, match="no device in group filter_resistor"):
        grouped_psd(read_noise(path)[1], isf.BASEBAND_GROUPS)
    with pytest.raises(NoiseError, match="no such"):
        read_noise(tmp_path / "held01_cm.raw")


# TAIL GATE

def test_gate_sensitivity_sign_and_order():
    # 3 mV more on the gate, 3 MHz lower: -1 GHz/V, whichever run is read first
    assert isf.gate_sensitivity(2.441e9, 2.438e9, 0.462, 0.465) == pytest.approx(-1e9, rel=1e-9)
    assert isf.gate_sensitivity(2.438e9, 2.441e9, 0.465, 0.462) == pytest.approx(-1e9, rel=1e-9)
    assert isf.gate_sensitivity(2.438e9, 2.441e9, 0.462, 0.465) == pytest.approx(1e9, rel=1e-9)


def test_gate_sensitivity_needs_a_step():
    with pytest.raises(IsfError, match="moved the tail's gate"):
        isf.gate_sensitivity(2.441e9, 2.438e9, 0.4620, 0.46205)
    with pytest.raises(IsfError):
        isf.gate_sensitivity(float("nan"), 2.438e9, 0.462, 0.465)


def test_gate_phase_noise_known_answer():
    # 1 GHz/V and 1e-18 V^2/Hz at 1 MHz: 1e18 1e-18 / (2 1e12) = 5e-13, -123.01 dBc/Hz
    level = isf.gate_phase_noise([1e6], 1e9, 1e-18)
    assert 10 * math.log10(level[0]) == pytest.approx(-123.01, abs=0.01)
    # twice the sensitivity, 6 dB more; the sign does not count; a decade out, 20 dB less
    assert isf.gate_phase_noise([1e6], -2e9, 1e-18)[0] == pytest.approx(4 * level[0], rel=1e-12)
    assert isf.gate_phase_noise([1e7], 1e9, 1e-18)[0] == pytest.approx(level[0] / 100, rel=1e-12)


def test_gate_phase_noise_bad_inputs_fail():
    with pytest.raises(IsfError):
        isf.gate_phase_noise([0.0], 1e9, 1e-18)
    with pytest.raises(IsfError):
        isf.gate_phase_noise([1e6], float("nan"), 1e-18)
    with pytest.raises(IsfError):
        isf.gate_phase_noise([1e6], 1e9, -1e-18)


def test_gate_referred_tail_device():
    # the device gives four times the resistor's density at the held nodes at every phase, so at
    # the gate it counts four times the resistor's
    resistor_cm = np.array([[1e-22, 2e-22], [2e-22, 4e-22], [3e-22, 6e-22]])
    device_cm = 4 * resistor_cm
    gate = np.array([6e-19, 1e-19])
    assert isf.gate_referred(device_cm, resistor_cm, gate) == pytest.approx(4 * gate, rel=1e-12)
    assert isf.gate_referred(resistor_cm, device_cm, gate) == pytest.approx(gate / 4, rel=1e-12)


def test_gate_referred_bad_inputs_fail():
    resistor_cm = np.full((3, 2), 1e-22)
    with pytest.raises(IsfError, match="no noise to refer"):
        isf.gate_referred(resistor_cm, np.zeros((3, 2)), np.full(2, 1e-19))
    with pytest.raises(IsfError, match="must match"):
        isf.gate_referred(resistor_cm, resistor_cm, np.full(3, 1e-19))
    with pytest.raises(IsfError, match="finite"):
        isf.gate_referred(np.full((3, 2), np.nan), resistor_cm, np.full(2, 1e-19))


def test_push_deck_steps_the_reference_and_saves_the_gate():
    deck = isf.push_deck("header.spice", "cells.spice", 1.2, 8, 0.6, 0.0, "r.raw", reference=2e-6)
    lines = deck.splitlines()
    # into ib_vco from ground, which raises the diode's current
    assert "ireference 0 ib_vco dc 2.0000e-06" in lines
    assert f".save v(tankp) v(tankn) v({isf.TAIL_GATE})" in lines
    assert f"write r.raw v(tankp) v(tankn) v({isf.TAIL_GATE})" in lines
    assert "ipushp 0 tankp dc 0.0000e+00" in lines
