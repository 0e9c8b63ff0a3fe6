import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "build" / "model" / "Vmodel_cases"
STEP = ROOT / "build" / "model" / "Vtb_step"
T_REF = 1 / 96e6

PLAN = {
    "bias_start_s": 1.0e-6, "vco_start_s": 1.0e-6, "vco_vlow": 0.3, "vco_vhigh": 0.9,
    "div_delay_s": 0.3e-9, "pfd_reset_s": 150e-12, "lockerr_sample_s": 3.0e-9,
    "lockerr_lead_s": 2.5e-9, "cp_up_a": 88e-6, "cp_dn_a": 88e-6, "cp_bleed_a": 8e-6,
    "cp_q_offset_c": 0.0, "lf_r1": 20e3, "lf_c1": 100e-12, "lf_c2": 5e-12, "lf_r3": 8e3,
    "lf_c3": 0.7e-12, "lf_r_preset": 150.0, "lf_v_preset": 0.6, "vdd": 1.2,
    "win_lo_up_v": 0.305, "win_lo_down_v": 0.295, "win_hi_up_v": 0.905, "win_hi_down_v": 0.895,
    "win_lo_delay_s": 0.2e-6, "win_hi_delay_s": 0.2e-6,
}
RAIL_MV = (0, 50, 100, 150, 200, 300)
for _mv in RAIL_MV:
    _near = 1.0 if _mv >= 200 else 1.0 - (1.0 - _mv / 200) ** 2
    PLAN |= {f"cp_up_low_{_mv}mv_a": 88e-6, f"cp_up_high_{_mv}mv_a": 88e-6 * _near,
             f"cp_dn_low_{_mv}mv_a": 88e-6 * _near, f"cp_dn_high_{_mv}mv_a": 88e-6,
             f"cp_bleed_low_{_mv}mv_a": 8e-6 * _near, f"cp_bleed_high_{_mv}mv_a": 8e-6}
TAILS = [f"{prefix}_tail_{side}_{k}" for prefix in ("vco", "vco_other") for side in ("low", "high")
         for k in range(16)]
WINDOW = ["win_lo_up_v", "win_lo_down_v", "win_hi_up_v", "win_hi_down_v", "win_lo_delay_s", "win_hi_delay_s"]
PLAN |= {name: 0.14 for name in TAILS}
for _k in range(16):
    _f0 = 2620e6 - 22e6 * _k - 0.6 * 60e6
    PLAN |= {f"vco_f0_{_k}": _f0, f"vco_f1_{_k}": 60e6, f"vco_f2_{_k}": 0.0,
             f"vco_other_f0_{_k}": _f0 - 21.9e6, f"vco_other_f1_{_k}": 60e6,
             f"vco_other_f2_{_k}": 0.0}


@pytest.fixture(scope="module")
def built():
    targets = [str(binary.relative_to(ROOT)) for binary in (STEP, CASES)]
    result = subprocess.run(["make", "-s", "-f", "mk/model.mk", *targets], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


def write_params(path, leave_out=(), **changes):
    unknown = set(changes) - set(PLAN)
    assert not unknown, unknown
    values = {name: value for name, value in (PLAN | changes).items() if name not in leave_out}
    lines = [f"{name} {number!r}" for name, number in values.items()]
    path.write_text("# test parameters\n" + "\n".join(lines) + "\n")
    return path


def run(binary, *args, check=True):
    result = subprocess.run([str(binary), *args], capture_output=True, text=True, timeout=60)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def value(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no '{name} = ' line in:\n{text}")


# VCO
# Band 5's fall-off is narrower below the window than above it, and narrower again at the other
# temperature, so that a swapped side or set shows.
CURVE = {"vco_f0_5": 2.0e9, "vco_f1_5": 1.5e8, "vco_f2_5": 4e7,
         "vco_other_f0_5": 1.9e9, "vco_other_f1_5": 1.2e8, "vco_other_f2_5": -2e7,
         "vco_tail_low_5": 0.10, "vco_tail_high_5": 0.20, "vco_other_tail_low_5": 0.07,
         "vco_other_tail_high_5": 0.13}
TOP = 2.0e9 + 1.5e8 * 0.9 + 4e7 * 0.81           # at the window's high end
TOP_SLOPE = 1.5e8 + 2 * 4e7 * 0.9
BOTTOM = 2.0e9 + 1.5e8 * 0.3 + 4e7 * 0.09        # at the low end
BOTTOM_SLOPE = 1.5e8 + 2 * 4e7 * 0.3
OTHER_TOP = 1.9e9 + 1.2e8 * 0.9 - 2e7 * 0.81
OTHER_TOP_SLOPE = 1.2e8 - 2 * 2e7 * 0.9


def past(distance, width):
    """Tuning past the window's end: the gain falls by e every width."""
    return width * (1 - np.exp(-distance / width))


@pytest.mark.parametrize("vtune, other, expected", [
    (0.5, 0, 2.0e9 + 1.5e8 * 0.5 + 4e7 * 0.25),
    (0.5, 1, 1.9e9 + 1.2e8 * 0.5 - 2e7 * 0.25),
    (0.9, 0, TOP),
    # above the window: the gain falls off from the slope at 0.9 V
    (1.05, 0, TOP + TOP_SLOPE * past(0.15, 0.20)),
    # beyond vdd: held at vdd
    (1.2, 0, TOP + TOP_SLOPE * past(0.3, 0.20)),
    (1.5, 0, TOP + TOP_SLOPE * past(0.3, 0.20)),
    (0.1, 0, BOTTOM - BOTTOM_SLOPE * past(0.2, 0.10)),
    (-0.3, 0, BOTTOM - BOTTOM_SLOPE * past(0.3, 0.10)),
    (1.05, 1, OTHER_TOP + OTHER_TOP_SLOPE * past(0.15, 0.13)),
])
def test_vco_frequency_from_the_fitted_curve(built, tmp_path, vtune, other, expected):
    params = write_params(tmp_path / "p.txt", **CURVE)
    out = run(CASES, "+case=vco", f"+params={params}", "+band=5", f"+vtune={vtune}",
              f"+other={other}").stdout
    assert value(out, "freq_hz") == pytest.approx(expected, rel=1e-9)
    assert value(out, "phase_rate_hz") == pytest.approx(expected, rel=1e-9)


def test_vco_held_near_the_window_end(built, tmp_path):
    """Past the window the band tunes far less than straight on: 0.3 V past gives 0.78 of one
    width's worth of the end slope, not 0.3 V of it."""
    params = write_params(tmp_path / "p.txt", **CURVE)
    out = run(CASES, "+case=vco", f"+params={params}", "+band=5", "+vtune=1.2").stdout
    gained = value(out, "freq_hz") - TOP
    assert gained == pytest.approx(TOP_SLOPE * 0.20 * (1 - np.exp(-1.5)), rel=1e-6)
    assert gained < 0.6 * TOP_SLOPE * 0.3


def test_vco_without_its_fall_off_stops_past_the_window(built, tmp_path):
    params = write_params(tmp_path / "p.txt", leave_out=TAILS, **{k: v for k, v in CURVE.items() if "tail" not in k})
    out = run(CASES, "+case=vco", f"+params={params}", "+band=5", "+vtune=0.6").stdout
    assert value(out, "freq_hz") == pytest.approx(2.0e9 + 1.5e8 * 0.6 + 4e7 * 0.36, rel=1e-9)
    result = run(CASES, "+case=vco", f"+params={params}", "+band=5", "+vtune=1.05", check=False)
    assert result.returncode != 0
    assert "band 5 at 1.0500 V lies past the pump window" in result.stdout + result.stderr


# DETECTOR AND PUMP
PUMP = {"cp_up_a": 90e-6, "cp_dn_a": 80e-6, "cp_bleed_a": 7e-6, "pfd_reset_s": 200e-12,
        "cp_q_offset_c": 3e-15}


@pytest.mark.parametrize("lead, flagged", [(2e-9, 0), (0.5e-9, 0), (3.5e-9, 1), (-1e-9, 0), (-3e-9, 1)])
def test_pump_charge_a_cycle(built, tmp_path, lead, flagged):
    """lead > 0: the reference edge leads the divider edge, so up is the longer pulse."""
    params = write_params(tmp_path / "p.txt", **PUMP)
    out = run(CASES, "+case=pump", f"+params={params}", f"+lead_s={lead}").stdout
    reset = PUMP["pfd_reset_s"]
    expected = (PUMP["cp_up_a"] * (max(lead, 0) + reset) - PUMP["cp_dn_a"] * (max(-lead, 0) + reset)
                - PUMP["cp_bleed_a"] * T_REF + PUMP["cp_q_offset_c"])
    assert value(out, "charge_c") == pytest.approx(expected, abs=1e-18)
    assert value(out, "lockerr") == flagged


# PUMP COMPLIANCE
# Each current falls toward its own rail by its own shape, so that a swapped side, current or
# point shows.
COMPLIANCE = {"cp_up_a": 90e-6, "cp_dn_a": 80e-6, "cp_bleed_a": 7e-6}
for _k, _mv in enumerate(RAIL_MV):
    COMPLIANCE |= {f"cp_up_high_{_mv}mv_a": 85e-6 * (0.0, 0.3, 0.6, 0.8, 0.95, 1.0)[_k],
                   f"cp_dn_low_{_mv}mv_a": 81e-6 * (0.0, 0.5, 0.7, 0.9, 1.0, 1.0)[_k],
                   f"cp_bleed_low_{_mv}mv_a": 7.5e-6 * (0.0, 0.6, 0.8, 0.95, 1.0, 1.0)[_k],
                   f"cp_up_low_{_mv}mv_a": 91e-6, f"cp_dn_high_{_mv}mv_a": 79e-6,
                   f"cp_bleed_high_{_mv}mv_a": 7.2e-6}


@pytest.mark.parametrize("up, dn, v, expected", [
    # mid-supply and across the window: the vdd/2 currents
    (1, 0, 0.6, 90e-6 - 7e-6),
    (0, 1, 0.6, -80e-6 - 7e-6),
    (0, 0, 0.31, -7e-6),
    (1, 0, 0.89, 90e-6 - 7e-6),
    # toward vdd the up current falls, the down current and the bleed do not
    (1, 0, 1.2 - 0.075, 90e-6 * 0.45 - 7e-6),
    (1, 0, 1.2 - 0.25, 90e-6 * 0.975 - 7e-6),
    (1, 0, 1.2, -7e-6),
    (1, 0, 1.3, -7e-6),
    (0, 1, 1.2, -80e-6 - 7e-6),
    # toward vss the down current and the bleed fall, the up current does not
    (0, 1, 0.075, -80e-6 * 0.6 - 7e-6 * 0.7),
    (0, 0, 0.025, -7e-6 * 0.3),
    (1, 0, 0.0, 90e-6),
    (0, 1, -0.1, 0.0),
])
def test_pump_current_against_the_cp_voltage(built, tmp_path, up, dn, v, expected):
    params = write_params(tmp_path / "p.txt", **COMPLIANCE)
    out = run(CASES, "+case=pump_held", f"+params={params}", f"+up={up}", f"+dn={dn}",
              f"+v_pump={v}").stdout
    assert value(out, "current_a") == pytest.approx(expected, abs=1e-12)


def test_pump_without_a_compliance_point_fails(built, tmp_path):
    path = write_params(tmp_path / "p.txt", leave_out=["cp_up_high_50mv_a"], **COMPLIANCE)
    result = run(CASES, "+case=pump_held", f"+params={path}", check=False)
    assert result.returncode != 0
    assert "required parameter 'cp_up_high_50mv_a' is missing" in result.stdout + result.stderr


# WINDOW COMPARATOR
# Wide, unequal hysteresis and delays, so that a swapped threshold, edge or delay shows.
WINDOW_POINTS = {"win_lo_down_v": 0.27, "win_lo_up_v": 0.33, "win_hi_up_v": 0.95, "win_hi_down_v": 0.88,
                 "win_lo_delay_s": 0.3e-6, "win_hi_delay_s": 0.5e-6}
RATE = 0.05e6               # V/s


def triangle(t, low=0.2, high=1.0):
    """C1 of the window case: from 0.6 V down to low, up to high and back, at RATE."""
    down = (0.6 - low) / RATE
    up = down + (high - low) / RATE
    return np.where(t < down, 0.6 - RATE * t, np.where(t < up, low + RATE * (t - down), high - RATE * (t - up)))


def window_edges(out):
    return [(line.split()[0], float(line.split()[1]), int(line.split()[2])) for line in out.splitlines()
            if line.startswith(("lo ", "hi "))]


def test_window_switching_points_hysteresis_and_delays(built, tmp_path):
    path = write_params(tmp_path / "p.txt", **WINDOW_POINTS)
    out = run(CASES, "+case=window", f"+params={path}").stdout
    edges = [edge for edge in window_edges(out) if edge[1] > 1e-9]
    assert [(name, level) for name, _, level in edges] == [("lo", 1), ("lo", 0), ("hi", 1), ("hi", 0)]
    expected = (("win_lo_down_v", "win_lo_delay_s"), ("win_lo_up_v", "win_lo_delay_s"),
                ("win_hi_up_v", "win_hi_delay_s"), ("win_hi_down_v", "win_hi_delay_s"))
    for (_, t, _), (threshold, delay) in zip(edges, expected):
        # decided at the first 96 MHz sample past the threshold, then delayed
        decided = triangle(np.array([t - WINDOW_POINTS[delay]]))[0]
        assert abs(decided - WINDOW_POINTS[threshold]) < RATE * T_REF * 1.01


def test_window_stays_in_between_its_ends(built, tmp_path):
    path = write_params(tmp_path / "p.txt", **WINDOW_POINTS)
    out = run(CASES, "+case=window", f"+params={path}", "+window_low_v=0.29", "+window_high_v=0.9").stdout
    # 0.29 V is below the low end's rising point but not its falling one; 0.9 V short of the high end
    assert [edge for edge in window_edges(out) if edge[1] > 1e-9] == []


def test_window_without_its_thresholds_fails(built, tmp_path):
    path = write_params(tmp_path / "p.txt", leave_out=WINDOW)
    result = run(CASES, "+case=window", f"+params={path}", check=False)
    assert result.returncode != 0
    assert "model parameter 'win_lo_up_v' is not in the parameter file" in result.stdout + result.stderr


# LOOP FILTER
def filter_matrices(params, preset):
    c = np.array([params["lf_c1"], params["lf_c2"], params["lf_c3"]])
    g1, g3 = 1 / params["lf_r1"], 1 / params["lf_r3"]
    gp = 1 / params["lf_r_preset"] if preset else 0.0
    g = np.array([[g1 + gp, -g1, 0], [-g1, g1 + g3 + gp, -g3], [0, -g3, g3 + gp]])
    return c, -g / c[:, None], gp * params["lf_v_preset"] / c


def filter_response(params, v0, t, current=0.0, preset=False):
    """Node voltages after t with a constant pump current into cp, from the matrix exponential."""
    c, a, drive = filter_matrices(params, preset)
    b = drive + np.array([0, current, 0]) / c
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b
    return (expm(augmented * t) @ np.append(v0, 1.0))[:3]


def samples(text):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("sample ")]
    assert rows, text
    return np.array(rows, dtype=float)


FILTER = {"lf_r1": 18e3, "lf_c1": 90e-12, "lf_c2": 6e-12, "lf_r3": 7e3, "lf_c3": 0.8e-12,
          "lf_r_preset": 300.0, "lf_v_preset": 0.65}


def test_filter_charge_step_against_closed_form(built, tmp_path):
    params = PLAN | FILTER
    path = write_params(tmp_path / "p.txt", **FILTER)
    out = run(CASES, "+case=filter_impulse", f"+params={path}", "+v_c1=0.5", "+v_cp=0.5",
              "+v_vtune=0.5").stdout
    rows = samples(out)
    start = np.array([0.5, 0.5 + 50e-15 / params["lf_c2"], 0.5])
    for t, *v in rows:
        assert np.allclose(v, filter_response(params, start, t - 10e-9), atol=1e-9, rtol=0), t
    # the charge ends shared by all three capacitors
    total = params["lf_c1"] + params["lf_c2"] + params["lf_c3"]
    assert rows[-1, 1:] == pytest.approx(0.5 + 50e-15 / total, abs=1e-7)


def test_filter_current_pulse_keeps_its_charge(built, tmp_path):
    params = PLAN | FILTER
    path = write_params(tmp_path / "p.txt", **FILTER)
    out = run(CASES, "+case=filter_pulse", f"+params={path}", "+v_c1=0.4", "+v_cp=0.4",
              "+v_vtune=0.4").stdout
    rows = samples(out)
    start = np.full(3, 0.4)
    after = filter_response(params, start, 1.5e-9, current=100e-6)
    for t, *v in rows:
        expected = (filter_response(params, start, t - 10e-9, current=100e-6) if t <= 11.5e-9
                    else filter_response(params, after, t - 11.5e-9))
        assert np.allclose(v, expected, atol=1e-9, rtol=0), t
    c = np.array([params["lf_c1"], params["lf_c2"], params["lf_c3"]])
    assert c @ (rows[-1, 1:] - start) == pytest.approx(100e-6 * 1.5e-9, rel=1e-9)


def test_filter_preset_pulls_every_node(built, tmp_path):
    params = PLAN | FILTER
    path = write_params(tmp_path / "p.txt", **FILTER)
    out = run(CASES, "+case=filter_preset", f"+params={path}", "+v_c1=0.2", "+v_cp=0.9",
              "+v_vtune=0.4").stdout
    # open for the first 10 ns, then preset
    start = filter_response(params, np.array([0.2, 0.9, 0.4]), 10e-9)
    for t, *v in samples(out):
        expected = filter_response(params, start, t - 10e-9, preset=True)
        assert np.allclose(v, expected, atol=1e-9, rtol=0), t


# START-UP
def test_bias_and_vco_start_after_the_last_enable(built, tmp_path):
    path = write_params(tmp_path / "p.txt", bias_start_s=0.7e-6, vco_start_s=0.4e-6)
    out = run(CASES, "+case=start", f"+params={path}").stdout
    assert value(out, "ready_s") == pytest.approx(400e-9 + 0.7e-6, abs=1e-15)
    assert value(out, "running_s") == pytest.approx(400e-9 + 1.1e-6, abs=1e-15)
    # a period opens when the VCO starts, and the word read 1 ns later makes it 25 cycles
    first = 400e-9 + 1.1e-6 + 25 / (PLAN["vco_f0_8"] + 0.6 * 60e6) + PLAN["div_delay_s"]
    assert value(out, "start_div_s") == pytest.approx(first, abs=1e-12)


# DIVIDER
@pytest.mark.parametrize("p_delay_ns, word_read", [(0.5, "new"), (1.5, "old")])
def test_divider_counts_sixteen_plus_word(built, tmp_path, p_delay_ns, word_read):
    """The word is read 1 ns after the divider edge that opens the period."""
    path = write_params(tmp_path / "p.txt", div_delay_s=0.37e-9)
    out = run(CASES, "+case=divider", f"+params={path}", "+band=8", "+vtune=0.6",
              f"+p_delay_ns={p_delay_ns}").stdout
    f = value(out, "freq_hz")
    assert f == pytest.approx(PLAN["vco_f0_8"] + 0.6 * 60e6, rel=1e-12)
    edges = np.array([line.split()[1:] for line in out.splitlines() if line.startswith("div ")],
                     dtype=float)
    t, count, p = edges[:, 0], edges[:, 1], edges[:, 2].astype(int)
    assert len(t) > 20
    # every divider edge sits the delay after a whole VCO cycle
    assert np.allclose((t - 0.37e-9) * f, count, atol=1e-5, rtol=0)
    periods = np.rint(np.diff(t) * f).astype(int)
    assert np.array_equal(np.diff(count).astype(int), periods)
    words = p[1:] if word_read == "new" else p[:-1]
    assert np.array_equal(periods, 16 + words)


# PARAMETER FILE
R1_LINE = "lf_r1 20000.0"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(R1_LINE, "lf_r1 2O000"), ":{line}: value '2O000' of 'lf_r1' is not a number"),
    (lambda text: text.replace(R1_LINE, "lf_r1 nan"), "is not a number"),
    (lambda text: text.replace(R1_LINE, "lf_resistor 20000.0"), ":{line}: unknown parameter name 'lf_resistor'"),
    (lambda text: text.replace(R1_LINE + "\n", ""), "required parameter 'lf_r1' is missing"),
    (lambda text: text.replace(R1_LINE, "lf_r1"), ":{line}: no value for 'lf_r1'"),
    (lambda text: text.replace(R1_LINE, "lf_r1 20000.0 30000.0"), ":{line}: more than one value"),
    (lambda text: text + "lf_r1 1.0\n", "'lf_r1' repeats line {line}"),
])
def test_bad_parameter_file_fails_with_file_and_line(built, tmp_path, edit, message):
    path = write_params(tmp_path / "p.txt")
    text = path.read_text()
    line = text.splitlines().index(R1_LINE) + 1
    path.write_text(edit(text))
    result = run(CASES, "+case=vco", f"+params={path}", check=False)
    assert result.returncode != 0
    assert f"{path}" in result.stdout + result.stderr
    assert message.format(line=line) in result.stdout + result.stderr


def test_missing_parameter_file_fails(built, tmp_path):
    result = run(CASES, "+case=vco", f"+params={tmp_path / 'none.txt'}", check=False)
    assert result.returncode != 0
    assert "none.txt: cannot open the parameter file" in result.stdout + result.stderr


def test_good_parameter_file_is_used(built, tmp_path):
    path = write_params(tmp_path / "p.txt", vco_f0_5=2.1e9)
    out = run(CASES, "+case=vco", f"+params={path}", "+band=5", "+vtune=0.5").stdout
    assert f"model parameters from {path}" in out
    assert value(out, "freq_hz") == pytest.approx(2.1e9 + 60e6 * 0.5, rel=1e-12)


# STEP BENCH
def step_run(tmp_path, name, cycles, offset, **changes):
    """Integer-N on band 10, where the plan's VCO gives 2400 MHz at 0.6 V, started offset past the
    static lead that balances the bleed, the pump mismatch over the overlap and the switch charge.
    Returns the error from that lead, corrected for the modulator's dither, and vtune."""
    params = PLAN | changes
    lead = 0.0
    if params["cp_up_a"]:
        lead = (params["cp_bleed_a"] * T_REF - params["cp_q_offset_c"]
                + (params["cp_dn_a"] - params["cp_up_a"]) * params["pfd_reset_s"]) / params["cp_up_a"]
    first_div = 25 / 2400e6 + params["div_delay_s"]
    path = write_params(tmp_path / f"{name}.txt", **changes)
    out = tmp_path / f"{name}.out"
    run(STEP, f"+params={path}", "+band=10", "+integer=25", "+fraction=0", "+v_c1=0.6", "+v_cp=0.6",
        "+v_vtune=0.6", f"+ref_first_s={first_div - lead - offset}", f"+cycles={cycles}", f"+out={out}")
    rows = np.loadtxt(out)
    assert rows.shape == (cycles, 4)
    # the bleed alone slows the VCO before the first edge
    assert rows[0, 1] == pytest.approx(first_div, abs=2e-12)
    ratio = rows[:, 2]
    assert np.all((ratio >= 21) & (ratio <= 29))
    accumulated = np.concatenate(([0.0], np.cumsum(ratio - 25)[:-1])) * T_REF / 25
    return rows[:, 1] - rows[:, 0] - accumulated - lead, rows[:, 3]


STEP_PUMP = {"cp_up_a": 90e-6, "cp_dn_a": 80e-6, "cp_q_offset_c": 2e-15}


def test_step_bench_settles_on_the_static_lead(built, tmp_path):
    error, vtune = step_run(tmp_path, "normal", 400, 40e-12, **STEP_PUMP)
    assert error[0] == pytest.approx(40e-12, abs=2e-12)
    assert abs(np.mean(error[-32:])) < 1e-12
    assert np.ptp(vtune) > 1e-3


def test_step_bench_runs_without_the_optional_groups(built, tmp_path):
    """The loop bench's file leaves out the fall-off and the window comparator, which the step
    bench neither builds nor reaches near lock."""
    path = write_params(tmp_path / "near.txt", leave_out=TAILS + WINDOW, **STEP_PUMP)
    out = tmp_path / "near.out"
    first_div = 25 / 2400e6 + PLAN["div_delay_s"]
    run(STEP, f"+params={path}", "+band=10", "+integer=25", "+fraction=0", "+v_c1=0.6", "+v_cp=0.6",
        "+v_vtune=0.6", f"+ref_first_s={first_div - 1e-9}", "+cycles=40", f"+out={out}")
    assert np.loadtxt(out).shape == (40, 4)


def test_step_bench_without_pump_does_not_respond(built, tmp_path):
    error, vtune = step_run(tmp_path, "zero", 400, 40e-12, cp_up_a=0.0, cp_dn_a=0.0, cp_bleed_a=0.0)
    assert np.allclose(error, 40e-12, atol=0.01e-12, rtol=0)
    assert np.ptp(vtune) < 1e-12
