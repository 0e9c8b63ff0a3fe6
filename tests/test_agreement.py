import numpy as np
import pytest
from scipy import signal

from benches.pllbench.agreement import agreement_pct
from benches.pllbench.phase import MeasurementError

T_REF = 1 / 96e6
PS = 1e-12
TRANSISTOR_EQ = 1.64e-9    # settled error of the transistor settling run
NATURAL = 2 * np.pi * 0.6e6
DAMPING = 0.7


def step_response(gain=1.0, kind="phase", cycles=48):
    """Error of a type-II second-order loop after a 40 ps phase step or a frequency step with the
    same initial slope, one value a reference cycle. Loop gain scales the natural frequency squared
    and the damping by its square root."""
    natural = NATURAL * np.sqrt(gain)
    damping = DAMPING * np.sqrt(gain)
    numerator = [40 * PS, 0] if kind == "phase" else [40 * PS * NATURAL]
    loop = signal.lti(numerator, [1, 2 * damping * natural, natural**2])
    return signal.impulse(loop, T=np.arange(cycles) * T_REF)[1]


def transistor_run(kind="phase"):
    return TRANSISTOR_EQ + step_response(kind=kind)


# RESPONSES

@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_model_that_does_not_respond_fails(kind):
    model_eq = TRANSISTOR_EQ - 20 * PS
    result = agreement_pct(transistor_run(kind), np.full(48, model_eq), TRANSISTOR_EQ, model_eq)
    assert result.error_pct == pytest.approx(100, abs=1e-9)


@pytest.mark.parametrize("kind, floor", [("phase", 25), ("frequency", 45)])
def test_model_with_twice_the_loop_gain_fails(kind, floor):
    model = TRANSISTOR_EQ + step_response(gain=2, kind=kind)
    result = agreement_pct(transistor_run(kind), model, TRANSISTOR_EQ, TRANSISTOR_EQ)
    assert result.error_pct > floor


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_model_with_5_pct_gain_error_passes(kind):
    for gain in (0.95, 1.05):
        model = TRANSISTOR_EQ + step_response(gain=gain, kind=kind)
        result = agreement_pct(transistor_run(kind), model, TRANSISTOR_EQ, TRANSISTOR_EQ)
        assert 0.5 < result.error_pct < 10


def test_model_with_its_own_equilibrium_passes():
    model_eq = TRANSISTOR_EQ + 30 * PS
    model = model_eq + step_response()
    result = agreement_pct(transistor_run(), model, TRANSISTOR_EQ, model_eq)
    assert result.error_pct == pytest.approx(0, abs=1e-9)
    assert result.equilibrium_shift == pytest.approx(30 * PS)
    assert result.deviation == pytest.approx(40 * PS)

    # taken from the transistor equilibrium the same model scores the shift, 75% of the step
    shifted = agreement_pct(transistor_run(), model, TRANSISTOR_EQ, TRANSISTOR_EQ)
    assert shifted.error_pct == pytest.approx(75, rel=1e-6)

    swapped = agreement_pct(transistor_run(), model, model_eq, TRANSISTOR_EQ)
    assert swapped.error_pct > 100


def test_share_is_of_the_transistor_deviation():
    half = TRANSISTOR_EQ + step_response() / 2
    assert agreement_pct(transistor_run(), half, TRANSISTOR_EQ, TRANSISTOR_EQ).error_pct == \
        pytest.approx(50, rel=1e-6)
    assert agreement_pct(half, transistor_run(), TRANSISTOR_EQ, TRANSISTOR_EQ).error_pct == \
        pytest.approx(100, rel=1e-6)


def test_only_the_first_40_cycles_count():
    model = TRANSISTOR_EQ + step_response()
    model[40:] += 100 * PS
    model[25] += 4 * PS
    result = agreement_pct(transistor_run(), model, TRANSISTOR_EQ, TRANSISTOR_EQ)
    assert result.error_pct == pytest.approx(10, rel=1e-6)
    assert result.cycle == 25


# GARBLED INPUT

def garbled(case):
    transistor, model = transistor_run(), transistor_run()
    transistor_eq, model_eq = TRANSISTOR_EQ, TRANSISTOR_EQ
    if case == "short":
        transistor, model = transistor[:39], model[:39]
    elif case == "lengths":
        model = model[:-1]
    elif case == "no deviation":
        transistor = np.full(48, TRANSISTOR_EQ)
    elif case == "transistor not finite":
        transistor[7] = np.nan
    elif case == "model not finite":
        model[7] = np.inf
    elif case == "equilibrium not finite":
        model_eq = np.nan
    elif case == "two columns":
        transistor, model = np.stack([transistor] * 2), np.stack([model] * 2)
    return transistor, model, transistor_eq, model_eq


@pytest.mark.parametrize("case", ["short", "lengths", "no deviation", "transistor not finite",
                                  "model not finite", "equilibrium not finite", "two columns"])
def test_garbled_input_fails(case):
    with pytest.raises(MeasurementError):
        agreement_pct(*garbled(case))
