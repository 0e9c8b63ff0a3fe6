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
