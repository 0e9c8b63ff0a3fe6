import re

import numpy as np

from .phase import MeasurementError, accumulated_quantization

F_REF = 96e6
MIN_CYCLES = 8              # reference cycles the ripple window must span
FIT_HARMONICS = 8           # harmonics fitted together with the drift
DRIFT_ORDER = 3             # polynomial order of the slow drift
SAMPLES_PER_CYCLE = 256     # uniform resampling of the window
STEPS_PER_HARMONIC = 4      # a trace sample at least this often per period of the highest fitted harmonic
WORST_OF = 3                # harmonics the spur figure takes the worst of


# DIVIDER EDGES

def divider_lags(ratios, n_avg, period, offset):
    """Lag (s) of each divider edge behind its reference edge in lock.

    Edge k lies at the static offset plus the accumulated quantization error of the ratios used
    before it, so that an ideal VCO at n_avg times the reference would give these edges.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 2:
        raise MeasurementError(f"need a 1-D sequence of ratios, got shape {ratios.shape}")
    if not (np.isfinite(offset) and period > 0):
        raise MeasurementError(f"offset {offset} s or period {period} s")
    return offset + accumulated_quantization(ratios, n_avg, period)


def pwl_square(edges, vdd, period, edge_time):
    """ngspice pwl() points of a square wave whose rising edges cross vdd/2 at edges (s), high for
    half a period less one edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 1 or np.any(np.diff(edges) < period / 2):
        raise MeasurementError("divider edges must be increasing and at least half a period apart")
    if edges[0] <= edge_time:
        raise MeasurementError(f"first edge at {edges[0] * 1e9:.3f} ns is too early for its rise")
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + period / 2 - edge_time
        points += [(edge - edge_time / 2, 0.0), (edge + edge_time / 2, vdd),
                   (fall - edge_time / 2, vdd), (fall + edge_time / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


# LOCK POINT

def check_balance(slope, balance, swing, limit):
    """The pump must answer a longer divider lag with more charge, and the lags about its balance,
    spread by the modulator's swing (s, lowest and highest about the mean), must stay inside the
    lock detector's window of limit either way. Otherwise the loop holds no lock to measure."""
    if not (np.isfinite(slope) and slope > 0):
        raise MeasurementError(f"the pump answers a longer divider lag with {slope * 1e6:.2f} uA, not more "
                               "charge, so the loop has no lock point")
    low, high = balance + swing[0], balance + swing[1]
    if not (np.isfinite(balance) and -limit < low and high < limit):
        raise MeasurementError(f"the pump balances at a {balance * 1e9:.3f} ns divider lag, so the modulator "
                               f"spreads the lags from {low * 1e9:.3f} to {high * 1e9:.3f} ns, beyond the lock "
                               f"detector's {limit * 1e9:g} ns either way, and the loop holds no lock")


# RIPPLE

def ripple_amplitudes(t, v, start, cycles, f_ref=F_REF, harmonics=FIT_HARMONICS, order=DRIFT_ORDER):
    """Peak amplitude (V) of the ripple at each harmonic k f_ref, k = 1 to harmonics.

    The window holds a whole number of reference cycles from start. Over it the trace is fitted by
    least squares with a polynomial of the given order for the slow drift and a cosine and sine at
    each harmonic, so a drift that is not a whole number of cycles long does not leak into them.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"time and voltage must be 1-D of equal length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or voltage holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must increase")
    if int(cycles) != cycles or cycles < MIN_CYCLES:
        raise MeasurementError(f"a ripple window of {cycles} cycles, need a whole number of at least {MIN_CYCLES}")
    if not (np.isfinite(f_ref) and f_ref > 0 and np.isfinite(start)):
        raise MeasurementError(f"reference {f_ref} Hz or window start {start} s")
    period = 1 / f_ref
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"ripple window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the trace "
                               f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    inside = np.flatnonzero((t >= start) & (t <= stop))
    span = np.concatenate(([start], t[inside], [stop]))
    coarsest = np.max(np.diff(span))
    if coarsest > period / (STEPS_PER_HARMONIC * harmonics):
        raise MeasurementError(f"the trace has a {coarsest * 1e12:.0f} ps gap in the window, too coarse "
                               f"for harmonic {harmonics} of {f_ref / 1e6:g} MHz")

    # UNIFORM SAMPLES OVER WHOLE CYCLES
    count = int(cycles) * SAMPLES_PER_CYCLE
    times = start + np.arange(count) * period / SAMPLES_PER_CYCLE
    samples = np.interp(times, t, v)

    # DRIFT AND HARMONICS TOGETHER
    x = 2 * (times - start) / (stop - start) - 1
    columns = [np.polynomial.legendre.legval(x, np.eye(order + 1)[n]) for n in range(order + 1)]
    phase = 2 * np.pi * f_ref * (times - start)
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution = np.linalg.lstsq(np.stack(columns, axis=1), samples, rcond=None)[0]
    cosines = solution[order + 1::2]
    sines = solution[order + 2::2]
    return np.hypot(cosines, sines)


def sideband_dbc(kvco, amplitude, f_mod):
    """Narrow-band FM: a ripple of peak amplitude (V) at f_mod on a VCO of gain kvco (Hz/V) gives a
    peak deviation of kvco A / f_mod rad, and sidebands of half that each side."""
    if not (np.isfinite(kvco) and kvco > 0):
        raise MeasurementError(f"VCO gain {kvco} Hz/V")
    if not (np.isfinite(f_mod) and f_mod > 0):
        raise MeasurementError(f"modulation frequency {f_mod} Hz")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"ripple amplitude {amplitude} V")
    return float(20 * np.log10(kvco * amplitude / (2 * f_mod)))


def worst_spur(kvco, amplitudes, f_ref=F_REF, worst_of=WORST_OF):
    """Sideband of each of the first worst_of harmonics, and the worst: (levels in dBc, worst dBc, k)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < worst_of:
        raise MeasurementError(f"need ripple amplitudes of at least {worst_of} harmonics, got {amplitudes.size}")
    levels = [sideband_dbc(kvco, amplitudes[k - 1], k * f_ref) for k in range(1, worst_of + 1)]
    worst = int(np.argmax(levels))
    return levels, levels[worst], worst + 1


# RUN LOG

def read_log(log, names):
    """Values printed as 'name = number' in an ngspice log, one line each."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise MeasurementError(f"{name} is missing from the ngspice log")
        if len(found) > 1:
            raise MeasurementError(f"{name} is printed {len(found)} times in the ngspice log")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} is {found[0]!r}, not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        values[name] = value
    return values
