from typing import NamedTuple

import numpy as np
from scipy import optimize

F_REF = 96e6
CHANNELS = range(40)
BANDS = 16
COUNT = 2.4e6                    # Hz, one count of the 1024-cycle band choice
FILTER = ("lf_r1", "lf_c1", "lf_c2", "lf_r3", "lf_c3")
WINDOW = ("vco_vlow", "vco_vhigh", "vdd")
CURVES = tuple(f"vco_f{power}_{band}" for band in range(BANDS) for power in range(3))
REQUIRED = ("cp_up_a",) + FILTER + WINDOW + CURVES
GRID = np.geomspace(1e3, F_REF / 2, 4000)   # Hz, search grid below the reference Nyquist


class LoopModelError(ValueError):
    pass


class LoopPoint(NamedTuple):
    channel: int
    band: int
    vtune: float          # V, where the band sits on the channel
    kvco: float           # Hz/V
    bandwidth: float      # Hz, -3 dB of the closed loop
    peaking: float        # dB, largest closed-loop gain
    crossover: float      # Hz, open-loop unity gain
    phase_margin: float   # degrees


class Worst(NamedTuple):
    bandwidth_min: LoopPoint
    bandwidth_max: LoopPoint
    peaking: LoopPoint


def channel_frequency(channel):
    if channel not in CHANNELS:
        raise LoopModelError(f"channel {channel} is outside 0 to {len(CHANNELS) - 1}")
    return 2402e6 + 2e6 * channel


def channel_ratio(channel):
    return channel_frequency(channel) / F_REF


# LOOP EQUATIONS

def filter_impedance(s, r1, c1, c2, r3, c3):
    """vtune per unit pump current: C1 in series with R1, across C2, then R3 into C3."""
    zero = 1 + s * r1 * c1
    third_pole = 1 + s * r3 * c3
    return zero / (s * (c1 * third_pole + c2 * zero * third_pole + c3 * zero))


def open_loop(f, pump_gain, kvco, ratio, filter_values, sampling_delay=True):
    """G(s) = Icp / 2 pi * Z(s) * 2 pi Kvco / (s N), at the frequencies f (Hz).

    The detector compares edges once a reference period, and the pump charge it hands the filter
    acts as a sample and hold. Half a reference period of delay stands for that hold, which costs
    1.9 degrees of phase at 1 MHz. It is kept, because the peaking row is read to a tenth of a dB.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = pump_gain * filter_impedance(s, *filter_values) * kvco / (s * ratio)
    if sampling_delay:
        gain = gain * np.exp(-s / (2 * F_REF))
    return gain


def closed_loop(f, *loop, sampling_delay=True):
    gain = open_loop(f, *loop, sampling_delay=sampling_delay)
    return gain / (1 + gain)


def loop_figures(pump_gain, kvco, ratio, filter_values, sampling_delay=True):
    """Bandwidth (Hz), peaking (dB), crossover (Hz) and phase margin (degrees) of one loop."""
    loop = (pump_gain, kvco, ratio, filter_values)

    def closed_db(f):
        return 20 * np.log10(np.abs(closed_loop(f, *loop, sampling_delay=sampling_delay)))

    def open_db(f):
        return 20 * np.log10(np.abs(open_loop(f, *loop, sampling_delay=sampling_delay)))

    # PEAKING
    level = closed_db(GRID)
    k = int(np.argmax(level))
    low, high = GRID[max(k - 1, 0)], GRID[min(k + 1, GRID.size - 1)]
    peak = optimize.minimize_scalar(lambda x: -closed_db(np.exp(x)), bounds=(np.log(low), np.log(high)),
                                    method="bounded", options={"xatol": 1e-9})
    peaking = max(float(-peak.fun), float(level[k]))

    # BANDWIDTH
    below = np.flatnonzero((level < -3) & (np.arange(GRID.size) > k))
    if below.size == 0:
        raise LoopModelError(f"the closed loop stays above -3 dB up to {GRID[-1] / 1e6:g} MHz")
    j = below[0]
    bandwidth = optimize.brentq(lambda f: closed_db(f) + 3, GRID[j - 1], GRID[j], xtol=1e-6)

    # CROSSOVER AND PHASE MARGIN
    gain = open_db(GRID)
    crossing = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if crossing.size != 1:
        raise LoopModelError(f"the open loop crosses unity gain {crossing.size} times")
    j = crossing[0]
    crossover = optimize.brentq(open_db, GRID[j], GRID[j + 1], xtol=1e-6)
    margin = np.degrees(np.angle(-open_loop(crossover, *loop, sampling_delay=sampling_delay)))
    return float(bandwidth), peaking, float(crossover), float(margin)


# BANDS THE SEARCH MAY PICK

def band_frequency(params, band, vtune):
    return params[f"vco_f0_{band}"] + params[f"vco_f1_{band}"] * vtune + params[f"vco_f2_{band}"] * vtune**2


def bands_in_use(params, channel, count=COUNT):
    """(band, vtune, Kvco) for every band the search may leave on the channel.

    A band qualifies when its preset frequency (vtune at vdd/2) lies within half the local band step
    plus one count of the channel, and its pump window reaches the channel. A band that the search
    may pick but whose window misses the channel is a band-margin fault of the VCO, not a loop
    figure, so it is left out here.
    """
    check_params(params)
    target = channel_frequency(channel)
    low, high = params["vco_vlow"], params["vco_vhigh"]

    # LOCAL STEP
    preset = np.array([band_frequency(params, band, params["vdd"] / 2) for band in range(BANDS)])
    ordered = np.sort(preset)
    k = int(np.clip(np.searchsorted(ordered, target), 1, BANDS - 1))
    bound = (ordered[k] - ordered[k - 1]) / 2 + count

    used = []
    for band in range(BANDS):
        ends = band_frequency(params, band, low) - target, band_frequency(params, band, high) - target
        if abs(preset[band] - target) > bound or ends[0] * ends[1] > 0:
            continue
        vtune = optimize.brentq(lambda v: band_frequency(params, band, v) - target, low, high, xtol=1e-12)
        kvco = params[f"vco_f1_{band}"] + 2 * params[f"vco_f2_{band}"] * vtune
        used.append((band, float(vtune), float(kvco)))
    if not used:
        raise LoopModelError(f"no band the search may pick reaches channel {channel} "
                             f"({target / 1e6:g} MHz) inside the pump window")
    return used


# SWEEP AND WORST

def sweep(params, channels=CHANNELS, pump_gain=None, sampling_delay=True):
    """Loop figures at every channel and every band the search may pick for it.

    The pump gain defaults to cp_up_a: in lock the bleed holds the pump on the up side, so a phase
    step changes the up pulse alone. The pump bench's transfer slope at the lock pulse widths can be
    given instead.
    """
    check_params(params)
    gain = params["cp_up_a"] if pump_gain is None else pump_gain
    if not (np.isfinite(gain) and gain > 0):
        raise LoopModelError(f"pump gain of {gain} A")
    filter_values = tuple(params[name] for name in FILTER)

    points = []
    for channel in channels:
        for band, vtune, kvco in bands_in_use(params, channel):
            if kvco <= 0:
                raise LoopModelError(f"band {band} has a gain of {kvco / 1e6:.2f} MHz/V on channel {channel}")
            figures = loop_figures(gain, kvco, channel_ratio(channel), filter_values, sampling_delay)
            points.append(LoopPoint(channel, band, vtune, kvco, *figures))
    return points


def worst(points):
    """Least bandwidth, greatest bandwidth and greatest peaking, ties to the lowest channel and band."""
    points = list(points)
    if not points:
        raise LoopModelError("no loop points to take the worst of")
    return Worst(min(points, key=lambda p: (p.bandwidth, p.channel, p.band)),
                 min(points, key=lambda p: (-p.bandwidth, p.channel, p.band)),
                 min(points, key=lambda p: (-p.peaking, p.channel, p.band)))


def check_params(params):
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise LoopModelError(f"loop parameters lack {', '.join(missing)}")
    bad = [name for name in REQUIRED if not np.isfinite(params[name])]
    if bad:
        raise LoopModelError(f"loop parameters {', '.join(bad)} are not finite")
    negative = [name for name in FILTER if params[name] < 0]
    if negative or params["lf_r1"] == 0 or params["lf_c1"] == 0:
        raise LoopModelError("filter needs R1 and C1 above zero and no negative part, got "
                             + ", ".join(f"{name} {params[name]:g}" for name in FILTER))
    if not 0 <= params["vco_vlow"] < params["vco_vhigh"] <= params["vdd"]:
        raise LoopModelError(f"pump window vco_vlow {params['vco_vlow']:g} V to vco_vhigh "
                             f"{params['vco_vhigh']:g} V does not lie inside 0 to vdd {params['vdd']:g} V")
