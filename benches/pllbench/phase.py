from typing import NamedTuple

import numpy as np

LOCK_WINDOW = 32          # reference cycles
LOCK_SPREAD = 10e-12      # s, largest distance from the window mean
LOCK_DRIFT = 2e-12        # s, mean against the window before
RATIO_RANGE = (16, 31)    # divider moduli


class MeasurementError(ValueError):
    pass


class PhaseError(NamedTuple):
    cycle: np.ndarray      # index of the reference edge
    raw: np.ndarray        # s, divider edge minus reference edge
    corrected: np.ndarray  # s, raw less the accumulated quantization error
    ratio: np.ndarray      # VCO cycles from this divider edge to the next


class LockDecision(NamedTuple):
    locked: bool
    mean: float    # s, mean of the last window
    spread: float  # s
    drift: float   # s, last window mean less the one before


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"time and signal must be 1-D of equal length, "
                               f"got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or signal holds values that are not finite")

    k = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    fraction = (threshold - v[k]) / (v[k + 1] - v[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def corrected_phase_error(t_ref, t_div, t_vco, n_avg):
    """Divider phase error per reference cycle, with the modulator's accumulated quantization removed.

    Times are in seconds. The raw error is positive when the divider edge lags the reference edge.
    Every array of the result has one entry per paired divider edge that has a next divider edge.
    """
    t_ref = _edge_times(t_ref, "reference")
    t_div = _edge_times(t_div, "divider")
    t_vco = _edge_times(t_vco, "VCO")
    if not RATIO_RANGE[0] <= n_avg <= RATIO_RANGE[1]:
        raise MeasurementError(f"average ratio {n_avg} is outside the divider range {RATIO_RANGE}")

    # REFERENCE PERIOD
    period = (t_ref[-1] - t_ref[0]) / (t_ref.size - 1)
    irregular = np.flatnonzero(np.abs(np.diff(t_ref) - period) > 0.1 * period)
    if irregular.size:
        k = irregular[0]
        gap = t_ref[k + 1] - t_ref[k]
        raise MeasurementError(f"reference edges {k} and {k + 1} are {gap * 1e9:.3f} ns apart against a "
                               f"{period * 1e9:.3f} ns period, so an edge is missing or extra")

    # PAIR DIVIDER AND REFERENCE EDGES
    first = int(np.searchsorted(t_div, t_ref[0] - period / 2))
    if first >= t_div.size:
        raise MeasurementError("no divider edge falls inside the reference record")
    start = int(np.argmin(np.abs(t_ref - t_div[first])))
    count = min(t_div.size - first, t_ref.size - start)
    if count < 3:
        raise MeasurementError(f"only {count} divider edges pair with reference edges")
    div = t_div[first:first + count]
    raw = div - t_ref[start:start + count]
    slipped = np.flatnonzero(np.abs(raw) >= period / 2)
    if slipped.size:
        k = slipped[0]
        raise MeasurementError(f"divider edge {first + k} is {raw[k] * 1e9:.3f} ns from reference edge "
                               f"{start + k}, so the loop slipped a cycle or an edge is missing or extra")

    # DIVIDER RATIOS
    # Take each ratio as the rounded VCO phase advance between divider edges. A plain count of VCO
    # edges in (t_div[k], t_div[k+1]] agrees, but miscounts when the divider delay lies within its
    # jitter of a whole VCO period.
    if div[0] < t_vco[0] or div[-1] > t_vco[-1]:
        raise MeasurementError("VCO edges do not cover the paired divider edges")
    vco_phase = np.interp(div, t_vco, np.arange(t_vco.size, dtype=float))
    advance = np.diff(vco_phase)
    ratio = np.rint(advance).astype(int)
    wobble = np.flatnonzero(np.abs(advance - ratio) > 0.25)
    if wobble.size:
        k = wobble[0]
        raise MeasurementError(f"divider cycle {start + k} spans {advance[k]:.2f} VCO cycles, "
                               f"so the divider delay moved by more than a quarter of a VCO cycle")
    outside = np.flatnonzero((ratio < RATIO_RANGE[0]) | (ratio > RATIO_RANGE[1]))
    if outside.size:
        k = outside[0]
        raise MeasurementError(f"divider cycle {start + k} spans {ratio[k]} VCO cycles, outside "
                               f"{RATIO_RANGE}, so a divider or VCO edge is missing or extra")

    raw = raw[:-1]
    return PhaseError(np.arange(start, start + count - 1), raw,
                      raw - accumulated_quantization(ratio, n_avg, period), ratio)


def accumulated_quantization(ratio, n_avg, period):
    """Time (s) by which the modulator's ratios up to each divider edge move it from an ideal
    divider by n_avg, starting at zero on the first edge."""
    ratio = np.asarray(ratio, dtype=float)
    return np.concatenate(([0.0], np.cumsum(ratio - n_avg)[:-1])) * period / n_avg


def cycle_charges(t, current, starts, period):
    """Charge (C) that a current carries in each whole reference period from its start.

    Every window is one period long, so each holds the same share of a constant current; the
    caller starts them ahead of the reference edges by more than any divider lead, so that every
    pulse falls wholly inside its own window.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if t.ndim != 1 or current.shape != t.shape or t.size < 2:
        raise MeasurementError(f"time and current must be 1-D of equal length, "
                               f"got {t.shape} and {current.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasurementError("time or current holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must increase")
    if starts.ndim != 1 or starts.size < 1 or not np.all(np.isfinite(starts)):
        raise MeasurementError("need at least one finite window start")
    if not period > 0:
        raise MeasurementError(f"period {period} s")
    stops = starts + period
    if starts[0] < t[0] or stops[-1] > t[-1]:
        raise MeasurementError(f"charge windows {starts[0]:.6e} s to {stops[-1]:.6e} s are outside "
                               f"the trace ({t[0]:.6e} s to {t[-1]:.6e} s)")

    # CUMULATIVE CHARGE, INTERPOLATED AT THE WINDOW ENDS
    cumulative = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(t) / 2)))
    return np.interp(stops, t, cumulative) - np.interp(starts, t, cumulative)


class PumpAnswer(NamedTuple):
    slope: float     # A, charge a cycle over the raw error
    balance: float   # s, raw error at which the charge a cycle is zero
    residual: float  # C, largest distance of a cycle from the line


def pump_answer(raw, charge):
    """Straight line through the charge a cycle against the raw error of that cycle."""
    raw = np.asarray(raw, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if raw.ndim != 1 or charge.shape != raw.shape or raw.size < 3:
        raise MeasurementError(f"raw error and charge must be 1-D of equal length of at least 3, "
                               f"got {raw.shape} and {charge.shape}")
    if not (np.all(np.isfinite(raw)) and np.all(np.isfinite(charge))):
        raise MeasurementError("raw error or charge holds values that are not finite")
    if np.ptp(raw) < 10e-12:
        raise MeasurementError(f"raw error spans {np.ptp(raw) * 1e12:.2f} ps, too little for a slope")
    slope, intercept = np.polyfit(raw, charge, 1)
    residual = float(np.max(np.abs(charge - (slope * raw + intercept))))
    balance = -intercept / slope if slope else float("nan")
    return PumpAnswer(float(slope), float(balance), residual)


def lock_decision(e, window=LOCK_WINDOW):
    """Locked when the last window of corrected error stays within 10 ps of its own mean and that
    mean moves less than 2 ps from the window before. The mean is reported, not judged."""
    e = np.asarray(e, dtype=float)
    if window < 1:
        raise MeasurementError(f"lock window of {window} cycles")
    if e.ndim != 1 or e.size < 2 * window:
        raise MeasurementError(f"lock needs {2 * window} cycles of phase error, got {e.size}")
    if not np.all(np.isfinite(e[-2 * window:])):
        raise MeasurementError("phase error holds values that are not finite")

    last = e[-window:]
    previous = e[-2 * window:-window]
    mean = float(np.mean(last))
    spread = float(np.max(np.abs(last - mean)))
    drift = mean - float(np.mean(previous))
    return LockDecision(bool(spread <= LOCK_SPREAD and abs(drift) < LOCK_DRIFT), mean, spread, drift)


def average_power(t, i_supply, v_supply, t_start, t_stop):
    """Mean power (W) that a supply delivers between t_start and t_stop.

    i_supply is the ngspice branch current of the supply's voltage source, which is negative while
    the source delivers power, so the result is positive for a supply that feeds the circuit.
    v_supply can be a number or a trace on the same time points.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    if t.ndim != 1 or current.shape != t.shape or t.size < 2:
        raise MeasurementError(f"time and current must be 1-D of equal length, "
                               f"got {t.shape} and {current.shape}")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must increase")
    voltage = np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape)
    if not t_start < t_stop:
        raise MeasurementError(f"power window {t_start:.6e} s to {t_stop:.6e} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(f"power window {t_start:.6e} s to {t_stop:.6e} s is outside the trace "
                               f"({t[0]:.6e} s to {t[-1]:.6e} s)")

    # WINDOW ENDS BY INTERPOLATION
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = -current * voltage
    ends = np.interp([t_start, t_stop], t, power)
    samples = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    energy = np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2
    return float(energy / (t_stop - t_start))


def _edge_times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError(f"need at least 3 {name} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edge times must be finite and increasing")
    return edges
