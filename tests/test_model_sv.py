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
}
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


def write_params(path, **changes):
    unknown = set(changes) - set(PLAN)
    assert not unknown, unknown
    values = PLAN | changes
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
CURVE = {"vco_f0_5": 2.0e9, "vco_f1_5": 1.5e8, "vco_f2_5": 4e7,
         "vco_other_f0_5": 1.9e9, "vco_other_f1_5": 1.2e8, "vco_other_f2_5": -2e7}


@pytest.mark.parametrize("vtune, other, expected", [
    (0.5, 0, 2.0e9 + 1.5e8 * 0.5 + 4e7 * 0.25),
    (0.5, 1, 1.9e9 + 1.2e8 * 0.5 - 2e7 * 0.25),
    # above the window: straight on from 0.9 V with the slope there
    (1.05, 0, 2.0e9 + 1.5e8 * 0.9 + 4e7 * 0.81 + (1.5e8 + 2 * 4e7 * 0.9) * 0.15),
    # beyond vdd: held at vdd
    (1.5, 0, 2.0e9 + 1.5e8 * 0.9 + 4e7 * 0.81 + (1.5e8 + 2 * 4e7 * 0.9) * 0.3),
    (0.1, 0, 2.0e9 + 1.5e8 * 0.3 + 4e7 * 0.09 - (1.5e8 + 2 * 4e7 * 0.3) * 0.2),
])
def test_vco_frequency_from_the_fitted_curve(built, tmp_path, vtune, other, expected):
    params = write_params(tmp_path / "p.txt", **CURVE)
    out = run(CASES, "+case=vco", f"+params={params}", "+band=5", f"+vtune={vtune}",
              f"+other={other}").stdout
    assert value(out, "freq_hz") == pytest.approx(expected, rel=1e-9)
    assert value(out, "phase_rate_hz") == pytest.approx(expected, rel=1e-9)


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


def test_step_bench_without_pump_does_not_respond(built, tmp_path):
    error, vtune = step_run(tmp_path, "zero", 400, 40e-12, cp_up_a=0.0, cp_dn_a=0.0, cp_bleed_a=0.0)
    assert np.allclose(error, 40e-12, atol=0.01e-12, rtol=0)
    assert np.ptp(vtune) < 1e-12
