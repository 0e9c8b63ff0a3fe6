import numpy as np
from scipy import signal

from .phase import MeasurementError

F_REF = 96e6
MIN_PERIODS = 8         # offset periods the trace must span
CARRIER_ERROR = 1e-3    # largest mean frequency error, as a share of the carrier


def frac_spur_dbc(f_hz, carrier_hz, offset_hz, f_sample=F_REF):
    """Sideband level in dBc at offset_hz from a trace of VCO frequency, one value a reference cycle.

    Each value is the mean frequency over its cycle, so the sum of the values is the phase. The mean
    frequency is taken out as a linear fit of the phase. A phase deviation of peak beta (rad) at the
    offset gives sidebands of beta / 2 each side, so the level is 20 log10(beta / 2). The phase
    amplitude comes from the Hann-windowed transform at the offset itself, not the nearest bin,
    so it does not scallop.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.ndim != 1 or f_hz.size < 2:
        raise MeasurementError(f"frequency trace must be 1-D with samples, got shape {f_hz.shape}")
    if not np.all(np.isfinite(f_hz)):
        raise MeasurementError("frequency trace holds values that are not finite")
    for name, value in (("carrier", carrier_hz), ("offset", offset_hz), ("sample rate", f_sample)):
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} of {value} Hz")
    if offset_hz >= f_sample / 2:
        raise MeasurementError(f"offset {offset_hz / 1e6:g} MHz is not below half the sample rate")
    duration = f_hz.size / f_sample
    if duration * offset_hz < MIN_PERIODS:
        raise MeasurementError(f"a {duration * 1e6:.3f} us trace spans fewer than {MIN_PERIODS} periods "
                               f"of {offset_hz / 1e3:g} kHz")
    deviation = f_hz - carrier_hz
    if abs(np.mean(deviation)) > CARRIER_ERROR * carrier_hz:
        raise MeasurementError(f"trace mean {np.mean(f_hz) / 1e6:.3f} MHz is not at the carrier "
                               f"{carrier_hz / 1e6:.3f} MHz")

    # PHASE WITHOUT ITS MEAN FREQUENCY
    phase = signal.detrend(2 * np.pi * np.cumsum(deviation) / f_sample, type="linear")

    # AMPLITUDE AT THE OFFSET
    window = signal.windows.hann(phase.size, sym=False)
    n = np.arange(phase.size)
    tone = np.sum(window * phase * np.exp(-2j * np.pi * offset_hz / f_sample * n))
    beta = 2 * abs(tone) / np.sum(window)
    return float(20 * np.log10(beta / 2))
