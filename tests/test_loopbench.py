import numpy as np
import pytest

from benches.pllbench import fit
from benches.pllbench.loopbench import analysis_minutes, model_error, model_params, read_step
from benches.pllbench.phase import MeasurementError

REF_PERIOD = 1 / 96e6
N_AVG = 25 + 436907 / 2**20


def step_file(path, ratios, lag=1.2e-9, header=True):
    """Rows as Vtb_step writes them, for a divider whose VCO runs at exactly n_avg times the
    reference, so the corrected error is the lag throughout."""
    t_ref = 12e-9 + REF_PERIOD * np.arange(len(ratios))
    counts = np.concatenate(([0], np.cumsum(ratios)))[:len(ratios)]
    t_div = t_ref[0] + lag + counts * REF_PERIOD / N_AVG
    lines = ["# t_ref_s t_div_s ratio vtune"] if header else []
    lines += [f"{a:.15e} {b:.15e} {r} 0.612345678" for a, b, r in zip(t_ref, t_div, ratios)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ratios(count=48):
    pattern = [25, 26, 24, 27, 25, 25, 26, 25, 25, 26, 25, 26]
    return np.resize(pattern, count)


def test_model_error_of_a_steady_divider(tmp_path):
    sequence = ratios()
    step = read_step(step_file(tmp_path / "step.txt", sequence))
    error = model_error(step, N_AVG)
    raw = step["t_div"] - step["t_ref"]
    assert np.ptp(raw) > 100e-12
    assert error == pytest.approx(np.full(sequence.size, 1.2e-9), abs=1e-15)


def test_model_error_sign_follows_the_divider(tmp_path):
    late = model_error(read_step(step_file(tmp_path / "late.txt", ratios(), lag=1.5e-9)), N_AVG)
    early = model_error(read_step(step_file(tmp_path / "early.txt", ratios(), lag=-0.5e-9)), N_AVG)
    assert np.mean(late) == pytest.approx(1.5e-9, abs=1e-15)
    assert np.mean(early) == pytest.approx(-0.5e-9, abs=1e-15)


@pytest.mark.parametrize("case", ["missing", "columns", "word", "short", "nan"])
def test_garbled_step_file_fails(tmp_path, case):
    path = step_file(tmp_path / "step.txt", ratios())
    lines = path.read_text().splitlines()
    if case == "missing":
        path = tmp_path / "none.txt"
    elif case == "columns":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif case == "word":
        lines[5] = lines[5].replace("0.612345678", "vtune")
    elif case == "short":
        lines = lines[:2]
    else:
        lines[5] = lines[5].replace("0.612345678", "nan")
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_step(path)


def test_parameter_file_holds_the_measured_entries(tmp_path):
    pump = {"cp_up_a": 89e-6, "cp_dn_a": 88.5e-6, "cp_bleed_a": 8.1e-6, "cp_q_offset_c": 0.5e-15,
            "pfd_reset_s": 0.29e-9, "lockerr_sample_s": 3.0e-9, "lockerr_lead_s": 2.5e-9,
            "slope_lock_a": 86.5e-6}
    # the compliance points each a value of their own, so that a swapped name shows
    for k, name in enumerate(fit.PUMP_COMPLIANCE):
        pump[name] = (1 + k) * 1e-6
    filter_values = {"lf_r1": 20.1e3, "lf_c1": 99.7e-12, "lf_c2": 5.0e-12, "lf_r3": 8.05e3,
                     "lf_c3": 0.71e-12}
    params = model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)
    fit.write_params(tmp_path / "params.txt", params)
    read = fit.read_params(tmp_path / "params.txt")
    assert read["vco_f0_7"] == pytest.approx(2.3e9)
    assert read["vco_f1_7"] == pytest.approx(75e6)
    assert read["vco_f2_7"] == pytest.approx(4e6)
    assert read["vco_f0_8"] != pytest.approx(2.3e9)
    assert read["cp_q_offset_c"] == pytest.approx(0.5e-15)
    assert read["div_delay_s"] == pytest.approx(0.31e-9)
    assert read["lf_c1"] == pytest.approx(99.7e-12)
    assert read["vco_vlow"] == pytest.approx(0.3)
    assert read["vco_vhigh"] == pytest.approx(0.9)
    assert read["vco_tail_v"] == pytest.approx(fit.VARACTOR_TAIL_V)
    for k, name in enumerate(fit.PUMP_COMPLIANCE):
        assert read[name] == pytest.approx((1 + k) * 1e-6), name


def test_parameter_file_without_a_compliance_point_fails():
    pump = {"cp_up_a": 89e-6, "cp_dn_a": 88.5e-6, "cp_bleed_a": 8.1e-6, "cp_q_offset_c": 0.5e-15,
            "pfd_reset_s": 0.29e-9, "lockerr_sample_s": 3.0e-9, "lockerr_lead_s": 2.5e-9}
    for name in fit.PUMP_COMPLIANCE[:-1]:
        pump[name] = 80e-6
    filter_values = {"lf_r1": 20.1e3, "lf_c1": 99.7e-12, "lf_c2": 5.0e-12, "lf_r3": 8.05e3,
                     "lf_c3": 0.71e-12}
    with pytest.raises(KeyError, match=fit.PUMP_COMPLIANCE[-1]):
        model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)


def test_run_time_comes_from_the_ngspice_log():
    log = "No. of Data Rows : 54123\n\nTransient analysis time = 843.25\n\nTransient timepoints = 54123\n"
    assert analysis_minutes(log) == pytest.approx(843.25 / 60)


@pytest.mark.parametrize("log", ["No. of Data Rows : 54123\n", "Transient analysis time = soon\n"])
def test_missing_or_garbled_run_time_fails(log):
    with pytest.raises(MeasurementError):
        analysis_minutes(log)
