from typing import NamedTuple

import numpy as np

from .phase import MeasurementError

CYCLES = 40   # reference cycles compared


class Agreement(NamedTuple):
    error_pct: float          # largest response difference, % of the largest transistor deviation
    cycle: int                # cycle of that difference
    equilibrium_shift: float  # model equilibrium less transistor equilibrium, printed only
    deviation: float          # largest transistor deviation from its equilibrium


def agreement_pct(transistor, model, transistor_eq, model_eq, cycles=CYCLES):
    """Agreement of a model step response with the transistor one over the first `cycles` cycles.

    Each response is taken from its own equilibrium (the settled error of its own settling run), so
    a model whose dynamics are right but whose equilibrium is shifted still agrees. The shift is
    returned for the printout and not judged.
    """
    transistor = _response(transistor, "transistor")
    model = _response(model, "model")
    if transistor.size != model.size:
        raise MeasurementError(f"the transistor run has {transistor.size} cycles and the model run "
                               f"{model.size}, so they do not cover the same cycles")
    if transistor.size < cycles:
        raise MeasurementError(f"agreement needs {cycles} cycles, the runs have {transistor.size}")
    if not (np.isfinite(transistor_eq) and np.isfinite(model_eq)):
        raise MeasurementError(f"equilibria {transistor_eq} and {model_eq} must be finite")

    # RESPONSES FROM THEIR OWN EQUILIBRIA
    transistor_response = transistor[:cycles] - transistor_eq
    model_response = model[:cycles] - model_eq
    deviation = float(np.max(np.abs(transistor_response)))
    if deviation == 0:
        raise MeasurementError("the transistor run never leaves its equilibrium, so there is no "
                               "response to compare")

    difference = np.abs(model_response - transistor_response)
    worst = int(np.argmax(difference))
    return Agreement(float(100 * difference[worst] / deviation), worst,
                     float(model_eq - transistor_eq), deviation)


def _response(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"the {name} run must be 1-D, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"the {name} run holds values that are not finite")
    return values


# TWIN RESPONSES
# The first cycles of a stepped run and its twin may differ by the step and no more. A phase step
# moves the first reference edge by 40 ps, so the first cycle differs by that and later ones decay
# from it. A frequency step opens no difference at once: the error drifts apart by the step's
# frequency over the reference period, so by cycle k by at most k + 1 drifts (the model's first
# divider period starts at time 0, a whole reference period before its first edge). The margin
# takes the pump's first answer and the tank's start; a twin from another start (a different
# filter voltage or reference edge) exceeds it.
FIRST_CYCLES = 3
TWIN_MARGIN = 0.5
PHASE_STEP = 40e-12


def frequency_step_drift(kvco, filter_step, frequency, period):
    """Error drift in one reference period of a VCO moved by kvco times filter_step."""
    if not (kvco > 0 and frequency > 0 and period > 0 and filter_step != 0):
        raise MeasurementError(f"frequency step drift from Kvco {kvco}, step {filter_step} V, "
                               f"frequency {frequency} and period {period}")
    return abs(kvco * filter_step) / frequency * period


def step_bounds(kind, drift=None, cycles=FIRST_CYCLES):
    """Largest difference of stepped run and twin allowed over the first cycles, by kind."""
    if kind == "phase":
        return np.full(cycles, PHASE_STEP * (1 + TWIN_MARGIN))
    if kind == "frequency":
        if drift is None or not drift > 0:
            raise MeasurementError(f"the frequency step needs a positive drift, got {drift}")
        return drift * np.arange(1, cycles + 1) * (1 + TWIN_MARGIN)
    raise MeasurementError(f"unknown step kind {kind!r}")


def twin_response(stepped, twin, bounds, name):
    """Stepped run less its unstepped twin, cycle by cycle, once the twin is shown to share its start."""
    stepped = _response(stepped, f"{name} stepped")
    twin = _response(twin, f"{name} twin")
    if stepped.size != twin.size:
        raise MeasurementError(f"{name}: the stepped run has {stepped.size} cycles and its twin "
                               f"{twin.size}, so the twin is not the stepped run's")
    bounds = np.asarray(bounds, dtype=float)
    if stepped.size < bounds.size:
        raise MeasurementError(f"{name}: {stepped.size} cycles, fewer than the {bounds.size} checked")
    response = stepped - twin
    start = np.abs(response[:bounds.size])
    beyond = np.flatnonzero(start > bounds)
    if beyond.size:
        k = int(beyond[0])
        raise MeasurementError(f"{name}: cycle {k} of the stepped run differs from its twin by "
                               f"{response[k] * 1e12:+.2f} ps, more than the step allows "
                               f"({bounds[k] * 1e12:.2f} ps), so the two did not start alike")
    return response


def step_agreement(transistor_stepped, transistor_twin, model_stepped, model_twin, transistor_bounds,
                   model_bounds, cycles=CYCLES):
    """Agreement of the twin responses of both sides over the first `cycles` cycles.

    Each side's response is its stepped run less its own unstepped twin, so a start transient that
    both runs of a side share cancels, and neither side's equilibrium enters.
    """
    transistor = twin_response(transistor_stepped, transistor_twin, transistor_bounds, "transistors")
    model = twin_response(model_stepped, model_twin, model_bounds, "model")
    for name, response in (("transistor", transistor), ("model", model)):
        if response.size < cycles:
            raise MeasurementError(f"agreement needs {cycles} cycles, the {name} runs have {response.size}")
    return agreement_pct(transistor[:cycles], model[:cycles], 0.0, 0.0, cycles)
