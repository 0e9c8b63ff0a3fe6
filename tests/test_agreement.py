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


# TWIN RESPONSES

from benches.pllbench.agreement import (PHASE_STEP, frequency_step_drift, step_agreement,  # noqa: E402
                                        step_bounds, twin_response)

KVCO = 62e6
F_CHANNEL = 2440e6
DRIFT = frequency_step_drift(KVCO, 0.02, F_CHANNEL, T_REF)


def start_transient(cycles=48):
    """The tank leaving its initial condition and the charge it returns to the filter: about 30 ps
    high over the first cycles, then about 10 ps low along the R1 C1 tail."""
    k = np.arange(cycles)
    return 30 * PS * np.exp(-k / 3) - 10 * PS * (1 - np.exp(-k / 8)) * np.exp(-k / 190)


def twins(kind, gain=1.0, transient=True, equilibrium=TRANSISTOR_EQ):
    twin = equilibrium + (start_transient() if transient else np.zeros(48))
    return twin + step_response(gain=gain, kind=kind), twin


def bounds(kind):
    return step_bounds(kind, DRIFT if kind == "frequency" else None)


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_common_start_transient_leaves_the_response_unchanged(kind):
    stepped, twin = twins(kind)
    assert twin_response(stepped, twin, bounds(kind), "run") == pytest.approx(step_response(kind=kind),
                                                                              abs=1e-18)
    model_stepped, model_twin = twins(kind, transient=False, equilibrium=TRANSISTOR_EQ + 25 * PS)
    result = step_agreement(stepped, twin, model_stepped, model_twin, bounds(kind), bounds(kind))
    assert result.error_pct == pytest.approx(0, abs=1e-6)
    # without its twin the same transient costs the figure far more than 20%
    alone = agreement_pct(stepped, model_stepped, TRANSISTOR_EQ, TRANSISTOR_EQ + 25 * PS)
    assert alone.error_pct > 40


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_twice_the_loop_gain_or_none_fails_the_figure(kind):
    stepped, twin = twins(kind)
    doubled = twins(kind, gain=2, transient=False)
    assert step_agreement(stepped, twin, *doubled, bounds(kind), bounds(kind)).error_pct > 20
    flat = np.full(48, TRANSISTOR_EQ)
    assert step_agreement(stepped, twin, flat, flat, bounds(kind), bounds(kind)).error_pct == \
        pytest.approx(100, abs=1e-9)
    close = twins(kind, gain=1.05, transient=False)
    assert step_agreement(stepped, twin, *close, bounds(kind), bounds(kind)).error_pct < 10


def test_response_sign_is_stepped_less_twin():
    stepped, twin = twins("phase")
    assert twin_response(stepped, twin, bounds("phase"), "run")[0] == pytest.approx(PHASE_STEP)
    swapped = step_agreement(stepped, twin, twin, stepped, bounds("phase"), bounds("phase"))
    assert swapped.error_pct == pytest.approx(200, rel=1e-6)


def test_step_bounds():
    assert step_bounds("phase") == pytest.approx(np.full(3, 60 * PS))
    # 20 mV at 62 MHz/V is 1.24 MHz, 5.29 ps a reference period at 2440 MHz
    assert DRIFT == pytest.approx(5.293 * PS, rel=1e-3)
    assert step_bounds("frequency", DRIFT) == pytest.approx(DRIFT * 1.5 * np.array([1, 2, 3]))
    with pytest.raises(MeasurementError):
        step_bounds("frequency")
    with pytest.raises(MeasurementError):
        step_bounds("amplitude", DRIFT)
    with pytest.raises(MeasurementError):
        frequency_step_drift(-KVCO, 0.02, F_CHANNEL, T_REF)


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_twin_of_another_length_fails(kind):
    stepped, twin = twins(kind)
    with pytest.raises(MeasurementError, match="twin"):
        twin_response(stepped, twin[:-1], bounds(kind), "run")
    model_stepped, model_twin = twins(kind, transient=False)
    with pytest.raises(MeasurementError, match="twin"):
        step_agreement(stepped, twin, model_stepped, model_twin[:40], bounds(kind), bounds(kind))


@pytest.mark.parametrize("kind, shift", [("phase", 25 * PS), ("phase", -110 * PS),
                                         ("frequency", 9 * PS), ("frequency", -9 * PS)])
def test_twin_from_another_start_fails(kind, shift):
    stepped, twin = twins(kind)
    # a twin started elsewhere: its first cycles differ from the stepped run's by more than the step
    other = twin - shift * np.exp(-np.arange(48) / 20)
    with pytest.raises(MeasurementError, match="did not start alike"):
        twin_response(stepped, other, bounds(kind), "run")


def test_frequency_twin_with_a_filter_start_twice_the_step_fails():
    stepped, twin = twins("frequency")
    drift = DRIFT * np.arange(1, 49)
    assert twin_response(twin - drift, twin, bounds("frequency"), "run") is not None
    with pytest.raises(MeasurementError, match="cycle 0"):
        twin_response(twin - 2 * drift, twin, bounds("frequency"), "run")


def test_garbled_twins_fail():
    stepped, twin = twins("phase")
    twin[3] = np.nan
    with pytest.raises(MeasurementError):
        twin_response(stepped, twin, bounds("phase"), "run")
    with pytest.raises(MeasurementError):
        twin_response(stepped[:2], stepped[:2] - PS, bounds("phase"), "run")
