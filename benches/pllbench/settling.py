from typing import NamedTuple

import numpy as np

from .phase import MeasurementError

BAND = 25e3        # Hz
WINDOW = 1e-6      # s, averaging window
TAIL = 40e-6       # s, run needed past the settling point
MIN_SAMPLES = 8    # a window holds at least this many samples
SPACING = 0.1      # largest sample spacing error, as a share of the median spacing


class WindowMeans(NamedTuple):
    end: np.ndarray   # s, window end (a sample time)
    mean: np.ndarray  # Hz, mean error over the window


def window_means(t, f_err, window=WINDOW):
    """Mean frequency error over every window of the given length that ends on a sample.

    Each sample is the mean error over the reference cycle that ends at its time, so the error is
    taken as constant over that cycle and the window mean is the phase gained over the window
    divided by its length. The first sample has no cycle before it and only opens the record.
    """
    t, f_err = _trace(t, f_err, window)

    phase = np.concatenate(([0.0], np.cumsum(f_err[1:] * np.diff(t))))
    ends = t[t >= t[0] + window * (1 - 1e-9)]
    starts = np.maximum(ends - window, t[0])
    mean = (phase[-ends.size:] - np.interp(starts, t, phase)) / window
    return WindowMeans(ends, mean)


def settle_time(t, f_err, t_command, band_hz=BAND, window=WINDOW, tail=TAIL):
    """Settling time in s from the command: the end of the last window whose mean error lies outside
    the band. A run that never leaves the band settles at the command.

    The end is interpolated between the last window end outside the band and the next one. The run
    must go on for `tail` past that point, so a run that is still moving when it stops fails.
    """
    means = window_means(t, f_err, window)
    _check_command(means.end, t_command, window)

    after = means.end > t_command
    outside = np.flatnonzero(after & (np.abs(means.mean) > band_hz))
    if outside.size == 0:
        settled = t_command
    elif outside[-1] == means.end.size - 1:
        raise MeasurementError(f"the error is still outside {band_hz / 1e3:g} kHz when the run ends at "
                               f"{means.end[-1] * 1e6:.3f} us")
    else:
        settled = _crossing(means, outside[-1], band_hz)

    remaining = means.end[-1] - settled
    if remaining < tail * (1 - 1e-9):
        raise MeasurementError(f"the run ends {remaining * 1e6:.3f} us after settling at "
                               f"{(settled - t_command) * 1e6:.3f} us, short of the {tail * 1e6:g} us "
                               f"needed to show that it stays settled")
    return float(settled - t_command)


def first_entry(t, f_err, t_command, band_hz=BAND, window=WINDOW):
    """Time in s from the command at which the window mean first lies inside the band. It is printed
    beside the settling time and never judged, because a ringing error passes through the band early."""
    means = window_means(t, f_err, window)
    _check_command(means.end, t_command, window)

    after = np.flatnonzero(means.end > t_command)
    inside = after[np.abs(means.mean[after]) <= band_hz]
    if inside.size == 0:
        raise MeasurementError(f"the error never enters {band_hz / 1e3:g} kHz")
    k = inside[0]
    if k == after[0]:
        return 0.0
    return float(_crossing(means, k - 1, band_hz) - t_command)


def _crossing(means, k, band_hz):
    # window mean is linear in its end time between samples of a uniform record
    m0, m1 = means.mean[k], means.mean[k + 1]
    fraction = (np.copysign(band_hz, m0) - m0) / (m1 - m0)
    return means.end[k] + fraction * (means.end[k + 1] - means.end[k])


def _check_command(ends, t_command, window):
    if not np.isfinite(t_command):
        raise MeasurementError(f"command time {t_command} is not finite")
    if not ends[0] - window * (1 + 1e-9) <= t_command < ends[-1]:
        raise MeasurementError(f"command at {t_command * 1e6:.3f} us lies outside the record "
                               f"({(ends[0] - window) * 1e6:.3f} to {ends[-1] * 1e6:.3f} us)")


def _trace(t, f_err, window):
    t = np.asarray(t, dtype=float)
    f_err = np.asarray(f_err, dtype=float)
    if t.ndim != 1 or t.shape != f_err.shape:
        raise MeasurementError(f"time and frequency error must be 1-D of equal length, "
                               f"got {t.shape} and {f_err.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(f_err))):
        raise MeasurementError("time or frequency error holds values that are not finite")
    if not (np.isfinite(window) and window > 0):
        raise MeasurementError(f"averaging window of {window} s")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("sample times must increase")

    # SAMPLE SPACING
    step = np.diff(t)
    median = float(np.median(step))
    uneven = np.flatnonzero(np.abs(step - median) > SPACING * median)
    if uneven.size:
        k = uneven[0]
        raise MeasurementError(f"samples {k} and {k + 1} are {step[k] * 1e9:.3f} ns apart against "
                               f"{median * 1e9:.3f} ns, so a sample is missing or extra")
    if window < MIN_SAMPLES * median:
        raise MeasurementError(f"a {window * 1e6:g} us window holds fewer than {MIN_SAMPLES} samples")
    if t[-1] - t[0] < window * (1 - 1e-9):
        raise MeasurementError(f"the record of {(t[-1] - t[0]) * 1e6:.3f} us is shorter than one window")
    return t, f_err
