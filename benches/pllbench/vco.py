import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .ngspice import run, stdcell_include

ROOT = Path(__file__).resolve().parents[2]
CODES = 16
MAX_STEP = 8e-12
F_SLOWEST = 2.0e9
WINDOW_MARGIN = 0.3
SEARCH_COUNT = 2.4e6
NEAR_CHANNEL = 2.44e9

# Runs for gain and power settle for 25 ns and average 24 cycles. tune() waits longer and averages
# 64 cycles, so that its result holds to a few kHz.
SETTLE_TIME = 25e-9
COUNT = 24
# The band searches, tune's and the noise bench's, take short runs, 8 cycles after 10 ns, read
# from the span of the count. The varactors' diffusions recover from the start through their 10 k
# feeds, so such a run reads 1.5 to 2.0 MHz below one of 24 cycles after 25 ns (band 7 at tt), by
# much the same amount over the window. The tuning curves take restarted plateaus instead
# (fit.tuning_curves, VCO BENCH CURVES), which read within 0.06 MHz of settled runs in half the
# steps.
CURVE_SETTLE_TIME = 10e-9
CURVE_COUNT = 8
TUNE_SETTLE_TIME = 80e-9
TUNE_COUNT = 64
TUNE_TOLERANCE = 20e3
TUNE_ITERATIONS = 8
SLOPE_SPAN = 10     # tolerances the points must span before their own slope replaces the guess
NEAR_SPAN = 5       # tolerances from the target within which points are averaged
KVCO_GUESS = 60e6
KVCO_DELTA = 0.025

# Start-up state. The tail node is started near its average while oscillating (about a quarter of
# vdd): from its DC value (0.1 V) the step couples through the tail's gate-drain capacitance into
# the mirror and the frequency then drifts by about 9 MHz for 100 ns.
KICK = 0.02
TAIL_START = 0.25

MIXER_LOAD = 150e-15

# KLU gives the sparse solver's figures on these decks. The devices take about 86% of a step
# and the factoring most of the rest, so it saves a few percent. It breaks .noise.
SOLVER = ".options klu"

# Loaded curve: the tank drives the whole divider at a static ratio. The frequency is averaged
# over whole divider periods, since the divider's load moves it within each one.
RATIO_BASE = 16
LOADED_SETTLE_TIME = 100e-9
LOADED_PERIODS = 8
LOADED_DRIFT = 20e3


class MeasurementError(RuntimeError):
    pass


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def start_ic(vdd, prefix="", core="xvco.xcore.", tail=None):
    """Initial conditions that start the VCO close to its steady state, for any deck holding it.

    prefix leads to the tank nets and core to the vco_core instance, for example prefix "xpll."
    in the loop deck. tail (V) replaces the tail node's start of a quarter of vdd.
    """
    tail = TAIL_START * vdd if tail is None else tail
    return (f".ic v({prefix}tankp)={vdd / 2 + KICK:.4f} v({prefix}tankn)={vdd / 2 - KICK:.4f} "
            f"v({prefix}{core}tail)={tail:.4f}")


def _bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"band code {code} outside 0 to {CODES - 1}")
    return [(code >> k) & 1 for k in range(4)]


def load_lines():
    """What the tank drives in the loop besides the coil, and the VCO's bias."""
    diode = "sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u"
    return [
        "xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd 0 bias",
        "* the pump's input diode",
        f"xmcpload ib_cp ib_cp 0 0 {diode}",
        "",
        "* first divider cell dividing by 2, into its level shifter and the next cell's clock input",
        "rmodin modin 0 1k",
        "rp p 0 1k",
        "xcml23 tankp tankn modin p divp divn modout ib_div vdd 0 cml23",
        "xcml2cmos divp divn divclk vdd 0 cml2cmos",
        "cdivclk divclk 0 10f",
        "cmodout modout 0 5f",
        "",
        "* output buffer into the mixer",
        "xbuf tankp tankn lop lon en vdd 0 buffer",
        f"clop lop 0 {MIXER_LOAD:.4g}",
        f"clon lon 0 {MIXER_LOAD:.4g}",
    ]


OSCILLATOR = ["xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdd 0 vco"]


def head(title, header, netlist, vdd, code, tune_comment, tune_source, tune_ohm="8k", temp=None,
         oscillator=OSCILLATOR, kit_cells=False, word=None, preset=False):
    """Title, includes, supplies, band controls, the vtune source and the oscillator with its coil.

    The controls are resistors to the rails, or with kit_cells the kit buffers that drive them in
    the loop, which also drive a divider word when one is given. preset is low, as in lock, unless
    preset is set: it closes the bypass of the tail's gate filter.
    """
    bits = _bits(code)
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT}/circuits/vco.sp"]
    if kit_cells:
        lines.append(f".include {ROOT}/circuits/mmd.sp")
    lines.append(f".include {ROOT}/benches/coil.sp")
    if kit_cells:
        lines += [stdcell_include(), "", "* SUPPLIES", f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "",
                  "* STATIC CONTROLS", "xben en vddd vddd 0 sg13g2_buf_1",
                  f"xbpreset preset {'vddd' if preset else '0'} vddd 0 sg13g2_buf_1",
                  *[f"xbband{k} b{k} {'vddd' if bit else '0'} vddd 0 sg13g2_buf_1"
                    for k, bit in enumerate(bits)]]
        if word is not None:
            lines += ["* divider word",
                      *[f"xbword{k} p{k} {'vddd' if (word >> k) & 1 else '0'} vddd 0 sg13g2_buf_1"
                        for k in range(4)]]
    else:
        lines += [*([f".temp {temp:g}"] if temp is not None else []), "", "* SUPPLY",
                  f"vdd vdd 0 {vdd}", "", "* STATIC CONTROLS", "ren en vdd 1k",
                  f"rpreset preset {'vdd' if preset else '0'} 1k",
                  *[f"rband{k} b{k} {'vdd' if bit else '0'} 1k" for k, bit in enumerate(bits)]]
    return lines + [
        tune_comment,
        f"vtunesrc vtunesrc 0 {tune_source}",
        f"rtune vtunesrc vtune {tune_ohm}",
        "ctune vtune 0 0.5p",
        "",
        "* OSCILLATOR",
        *oscillator,
        "xcoil tankp tankn 0 coil coil_q={coil_q}",
        "",
        "* LOADS",
    ]


def deck(header, netlist, vdd, code, vtune, settle=SETTLE_TIME, count=COUNT, max_step=MAX_STEP,
         power=False, span=False, spans=False):
    """Free-running VCO at one band and vtune, loaded as in the loop, with period measures.

    With power set, the two leaves are placed on their own and the core gets its own supply. With
    span set, the log also gives the span of the count, to 0.01 ps where a crossing gets 0.1 ps. With
    spans set, the two half-count spans are measured in ps, whole and fraction apart: ngspice
    prints a measure to six digits, which is 1 ps for a crossing past 100 ns.
    """
    stop = settle + (count + 3) / F_SLOWEST
    half = count // 2
    if power:
        oscillator = ["xcore tankp tankn ib_vco en preset vddcore 0 vco_core",
                      "xtune tankp tankn vtune b0 b1 b2 b3 vdd 0 vco_tune",
                      f"vddcore vddcore 0 {vdd}"]
        ic = start_ic(vdd, core="xcore.")
    else:
        oscillator = OSCILLATOR
        ic = start_ic(vdd)
    lines = [
        *head(f"piafrac vco band {code} vtune {vtune:.6f}", header, netlist, vdd, code,
              "* vtune through the output section of the loop filter", f"{vtune:.6f}",
              oscillator=oscillator),
        *load_lines(),
        "",
        ic,
        ".options method=trap",
        SOLVER,
        ".save v(tankp) v(tankn)" + (" i(vddcore) v(xcore.tail)" if power else ""),
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}",
        f".meas tran tfirst when v(tankp)=v(tankn) rise=1 td={settle:.4e}",
        f".meas tran tmiddle when v(tankp)=v(tankn) rise={1 + half} td={settle:.4e}",
        f".meas tran tlast when v(tankp)=v(tankn) rise={1 + count} td={settle:.4e}",
        f".meas tran swing pp v(tankp) from={settle:.4e} to={stop:.4e}",
    ]
    if span:
        lines.append(".meas tran span param='tlast - tfirst'")
    if spans:
        for half, difference in (("early", "tmiddle-tfirst"), ("late", "tlast-tmiddle")):
            lines += [f".meas tran {half}whole param='floor(({difference})*1e12)'",
                      f".meas tran {half}part param='({difference})*1e12-floor(({difference})*1e12)'"]
    if power:
        lines += [f".meas tran icore avg i(vddcore) from={settle:.4e} to={stop:.4e}",
                  f".meas tran tailmean avg v(xcore.tail) from={settle:.4e} to={stop:.4e}"]
    lines += [".end", ""]
    return "\n".join(lines)


def read_measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if match is None:
            raise MeasurementError(f"measure {name} missing from the ngspice log")
        values[name] = float(match.group(1))
    return values


def period_frequency(first, middle, last, count):
    """Average frequency over count cycles, and the relative change from the first half to the second."""
    if not first < middle < last:
        raise MeasurementError(f"crossings out of order: {first}, {middle}, {last}")
    half = count // 2
    early = half / (middle - first)
    late = (count - half) / (last - middle)
    return count / (last - first), (late - early) / early


def span_frequency(values, count):
    """Frequency from the span of the count, once it agrees with the crossings it was taken from."""
    span = values["span"]
    # the crossings are printed to six digits
    if not abs(span - (values["tlast"] - values["tfirst"])) <= 1e-5 * abs(values["tlast"]):
        raise MeasurementError(f"a span of {span:.6e} s against crossings {values['tfirst']:.6e} "
                               f"and {values['tlast']:.6e} s")
    return count / span


def half_span_frequency(early, late, count):
    """period_frequency from the two half-count spans (s)."""
    if not (np.isfinite(early) and np.isfinite(late)):
        raise MeasurementError(f"spans of {early} s and {late} s")
    return period_frequency(0.0, early, early + late, count)


def _measure(code, vtune, header, netlist, vdd, work, settle, count, power=False, span=False,
             spans=False):
    name = (f"{'power' if power else 'band'}{code:02d}_v{round(vtune * 1e6):07d}_s{round(settle * 1e9)}"
            f"_c{count}")
    log = run(deck(header, netlist, vdd, code, vtune, settle, count, power=power, span=span, spans=spans),
              work, name)
    names = (["tfirst", "tmiddle", "tlast", "swing"] + (["span"] if span else [])
             + (["icore", "tailmean"] if power else [])
             + (["earlywhole", "earlypart", "latewhole", "latepart"] if spans else []))
    values = read_measures(log, names)
    if values["swing"] < 0.1:
        raise MeasurementError(f"{name}: tank swing {values['swing']:.3f} V, the oscillator did not start")
    if spans:
        f, _ = half_span_frequency((values["earlywhole"] + values["earlypart"]) * 1e-12,
                                   (values["latewhole"] + values["latepart"]) * 1e-12, count)
    else:
        f, _ = period_frequency(values["tfirst"], values["tmiddle"], values["tlast"], count)
    return (span_frequency(values, count) if span else f), values


def frequency(code, vtune, header, netlist, vdd, work, settle=SETTLE_TIME, count=COUNT, span=False,
              spans=False):
    """Free-running frequency in Hz at band code and vtune; span reads it from the span of the
    count, spans from its two halves."""
    return _measure(code, vtune, header, netlist, vdd, work, settle, count, span=span, spans=spans)[0]


def gain_and_core(code, header, netlist, vdd, work, delta=KVCO_DELTA):
    """Small-signal gain (Hz/V) at vdd/2 from two runs delta either side, and the mean over those
    two runs of vco_core's supply power (W) and of its tail node (V) while oscillating."""
    runs = [_measure(code, vdd / 2 + side * delta, header, netlist, vdd, work, SETTLE_TIME, COUNT,
                     power=True) for side in (-1, 1)]
    (below, low), (above, high) = runs
    return {"kvco_hz_per_v": (above - below) / (2 * delta),
            "power_w": -vdd * (low["icore"] + high["icore"]) / 2,
            "tail_mean_v": (low["tailmean"] + high["tailmean"]) / 2}


def choose_band(target_hz, measure):
    """Successive approximation over b3..b0 at vdd/2, then the nearer of the last two bands.

    measure(code) gives the frequency at vdd/2; frequency falls as the code rises.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        if measure(code | bit) >= target_hz:
            code |= bit
    candidates = [code] + ([code + 1] if code < CODES - 1 else [])
    return min(candidates, key=lambda c: abs(measure(c) - target_hz))


def search_vtune(target_hz, measure, start, low, high, guess_slope=KVCO_GUESS,
                 tolerance=TUNE_TOLERANCE, iterations=TUNE_ITERATIONS):
    """(vtune, f) at which measure(vtune) lies within tolerance of target_hz.

    A measured point scatters by up to about the tolerance, so two close points can give any slope.
    Each step takes the slope of the least-squares line through every point measured, once they
    span SLOPE_SPAN tolerances (the guess before), and goes to the mean of the roots that this slope
    gives through each point within NEAR_SPAN tolerances of the target, which averages their
    scatter; with none that near, through the nearest point. A step from the guess stops at the
    window's ends; one from measured points that leaves the window raises.
    """
    if not (tolerance > 0 and iterations >= 1 and guess_slope > 0 and low < high):
        raise ValueError(f"search with tolerance {tolerance}, {iterations} steps, slope {guess_slope} "
                         f"and window {low} to {high}")
    if not low <= start <= high:
        raise ValueError(f"start {start} outside the window {low} to {high}")
    vtunes, frequencies = [], []

    def point(v):
        f = float(measure(v))
        if not np.isfinite(f):
            raise MeasurementError(f"the measure gave {f} Hz at vtune {v:.4f} V")
        vtunes.append(v)
        frequencies.append(f)
        return abs(f - target_hz) < tolerance

    if point(start):
        return start, frequencies[-1]
    for _ in range(iterations):
        v = np.array(vtunes)
        f = np.array(frequencies)
        measured = np.ptp(f) >= SLOPE_SPAN * tolerance and np.ptp(v) > 0
        slope = np.polynomial.polynomial.polyfit(v, f, 1)[1] if measured else guess_slope
        if not slope > 0:
            raise MeasurementError(f"the points measured fall with vtune ({slope / 1e6:.1f} MHz/V)")
        roots = v + (target_hz - f) / slope
        near = np.abs(f - target_hz) <= NEAR_SPAN * tolerance
        v_next = float(np.mean(roots[near]) if near.any() else roots[np.argmin(np.abs(f - target_hz))])
        if not low <= v_next <= high:
            if measured:
                raise MeasurementError(f"{target_hz / 1e6:.3f} MHz needs vtune {v_next:.3f} V, "
                                       f"outside {low:.2f} to {high:.2f} V")
            v_next = float(np.clip(v_next, low, high))
        if point(v_next):
            return v_next, frequencies[-1]
    nearest = int(np.argmin(np.abs(np.array(frequencies) - target_hz)))
    raise MeasurementError(f"vtune for {target_hz / 1e6:.3f} MHz not found in {iterations} steps "
                           f"(nearest {vtunes[nearest]:.4f} V, {frequencies[nearest] / 1e6:.4f} MHz)")


def tune(target_hz, header, netlist, vdd, work):
    """(code, vtune, f_hz) for a target: band as the band search picks it, then vtune within 20 kHz."""
    work = Path(work)
    low, high = window(vdd)
    mid = vdd / 2
    cache = {}

    # The band search takes the short runs, as the noise bench's does.
    def at_mid(code):
        if code not in cache:
            cache[code] = frequency(code, mid, header, netlist, vdd, work, CURVE_SETTLE_TIME, CURVE_COUNT,
                                    span=True)
        return cache[code]

    code = choose_band(target_hz, at_mid)

    # Crossing times past 100 ns print to 1 ps, about 93 kHz over the 64-cycle count.
    def precise(vtune):
        return frequency(code, vtune, header, netlist, vdd, work, TUNE_SETTLE_TIME, TUNE_COUNT, spans=True)

    vtune, f = search_vtune(target_hz, precise, mid, low, high)
    return code, vtune, f


def lock_window(vdd, points):
    """(low, high) vtune over which the logic can lock on a band (DR41): the pump window, 0.3 V to
    vdd - 0.3 V, cut by the window comparator's release points at the corner. lo falls as c1 rises
    past lo_up and hi falls as c1 falls past hi_down; a loop settled between the two shows neither,
    whichever side it came from. points holds the comparator's four switching points (V)."""
    names = ("lo_down", "lo_up", "hi_down", "hi_up")
    missing = [name for name in names if name not in points]
    if missing:
        raise MeasurementError(f"the window comparator gives no {', '.join(missing)}")
    values = {name: float(points[name]) for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"the window comparator's switching points are not finite: {values}")
    if not values["lo_down"] <= values["lo_up"] < values["hi_down"] <= values["hi_up"]:
        raise MeasurementError("the window comparator's switching points are out of order: "
                               + ", ".join(f"{name} {values[name]:.4f} V" for name in names))
    low, high = window(vdd)
    low, high = max(low, values["lo_up"]), min(high, values["hi_down"])
    if not low < vdd / 2 < high:
        raise MeasurementError(f"the lock window {low:.4f} to {high:.4f} V does not hold vdd/2")
    return low, high


def curve_points(vdd, fine=False, ends=None):
    """vtunes of a tuning curve: three, or five with fine, from the ends (the pump window unless
    given, else the lock window) through vdd/2, with the others halfway between."""
    low, high = window(vdd) if ends is None else ends
    mid = vdd / 2
    if not low < mid < high:
        raise MeasurementError(f"curve ends {low:.4f} and {high:.4f} V do not hold vdd/2")
    if fine:
        return [low, (low + mid) / 2, mid, (mid + high) / 2, high]
    return [low, mid, high]


def _at(curve, vtune):
    vtunes, frequencies = curve
    index = np.flatnonzero(np.isclose(vtunes, vtune, atol=1e-9))
    if index.size == 0:
        raise MeasurementError(f"no point at vtune {vtune:.3f} V")
    return frequencies[index[0]]


def nearest_band(curves, vdd, target_hz=NEAR_CHANNEL):
    return min(curves, key=lambda code: abs(_at(curves[code], vdd / 2) - target_hz))


def figures(curves, vdd, kvco_mid, ends=None):
    """Range, overlap, gain and band-search margin from the tuning curves, over the ends (the pump
    window unless given; the bench gives the lock window, DR41), where each curve has a point.

    kvco_mid is the slope in Hz/V at vdd/2 of the band nearest 2.44 GHz.
    """
    codes = sorted(curves)
    if codes != list(range(CODES)):
        raise MeasurementError(f"curves for bands {codes}, expected 0 to {CODES - 1}")
    low, high = window(vdd) if ends is None else ends
    mid = vdd / 2
    f_low = {c: _at(curves[c], low) for c in codes}
    f_mid = {c: _at(curves[c], mid) for c in codes}
    f_high = {c: _at(curves[c], high) for c in codes}
    for c in codes:
        if not f_low[c] < f_mid[c] < f_high[c]:
            raise MeasurementError(f"band {c} does not rise with vtune")
        if c and not f_mid[c] < f_mid[c - 1]:
            raise MeasurementError(f"band {c} is not below band {c - 1}")

    # ADJACENT BAND OVERLAP
    overlaps = []
    for c in codes[:-1]:
        shared = min(f_high[c], f_high[c + 1]) - max(f_low[c], f_low[c + 1])
        narrower = min(f_high[c] - f_low[c], f_high[c + 1] - f_low[c + 1])
        overlaps.append(100 * shared / narrower)

    # GAIN ACROSS THE WINDOW
    ratios = []
    for c in codes:
        vtunes, frequencies = curves[c]
        if len(vtunes) < 5:
            continue
        slopes = np.diff(frequencies) / np.diff(vtunes)
        if np.any(slopes <= 0):
            raise MeasurementError(f"band {c} has a falling segment")
        ratios.append(slopes.max() / slopes.min())
    if not ratios:
        raise MeasurementError("no band has enough points for the gain ratio")

    # BAND-SEARCH MARGIN
    margins = []
    for c in codes:
        half_range = min(f_mid[c] - f_low[c], f_high[c] - f_mid[c])
        step = max(abs(f_mid[n] - f_mid[c]) for n in (c - 1, c + 1) if n in f_mid)
        margins.append(half_range - step / 2 - SEARCH_COUNT)

    return {
        "f_low_ghz": f_low[CODES - 1] / 1e9,
        "f_high_ghz": f_high[0] / 1e9,
        "overlap_pct": min(overlaps),
        "kvco_ratio": max(ratios),
        "kvco_mhz_per_v": kvco_mid / 1e6,
        "band_margin_mhz": min(margins) / 1e6,
    }


# TAIL AND GATE FILTER
# A static current taken from the tail node adds to the tail current that the pairs carry, as the
# tail's own noise current does. Each run echoes its two half-count spans in ps (10 fs), since
# crossing times printed to six digits limit a 24-cycle count to about 25 kHz. The tail node
# starts at its mean while oscillating, taken from a probe run: from a quarter of vdd it moves by
# up to 20 mV (ss, ff) as the tank starts, which the tail's gate-drain capacitance puts on the
# filtered gate as up to 44 uV, and with the bypass open that stays for the whole run. The count
# starts 60 ns in: at ff, 1.26 V, -40 C with wcs passives, vtune behind the output section and the
# lowest varactor tap recover from the start with 15 to 20 ns, and from 40 ns the frequency still
# moved by 124 kHz between the halves of the count.
TAIL_PUSH_CURRENT = 20e-6
TAIL_SETTLE_TIME = 60e-9
TAIL_COUNT = 32
TAIL_DRIFT = 100e3
PRESET_SHIFT_LIMIT = 0.2e6
GATE = "xvco.xcore.gate"
TAIL = "xvco.xcore.tail"
DIODE = "ib_vco"


def tail_deck(header, netlist, vdd, code, vtune, tail_current=0.0, preset=False, tail_start=None,
              settle=TAIL_SETTLE_TIME, count=TAIL_COUNT, max_step=MAX_STEP):
    """Free-running VCO loaded as in the loop, with a static current tail_current (A) taken from
    the tail node and preset high or low; echoes the spans, the swing, the gate against the diode
    and the tail node's mean. tail_start (V) is the tail node's start.

    With preset low the operating point is the gate filter's settled state: no current in the
    resistor but the gate's leakage. The transient starts from it.
    """
    stop = settle + (count + 3) / F_SLOWEST
    half = count // 2
    return "\n".join([
        *head(f"piafrac vco tail band {code} vtune {vtune:.6f} current {tail_current:.3e} "
              f"preset {int(preset)}", header, netlist, vdd, code,
              "* vtune through the output section of the loop filter", f"{vtune:.6f}",
              preset=preset),
        *load_lines(),
        "",
        "* STATIC CURRENT TAKEN FROM THE TAIL NODE",
        f"ipushtail {TAIL} 0 dc {tail_current:.4e}",
        "",
        "* GATE BELOW THE DIODE IN MV, SO THAT SIX PRINTED DIGITS REACH 10 NV",
        f"bgatebelow gatebelow 0 v=1e3*(v({DIODE})-v({GATE}))",
        "",
        start_ic(vdd, tail=tail_start),
        ".options method=trap",
        SOLVER,
        f".save v(tankp) v(tankn) v({GATE}) v(gatebelow) v({TAIL})",
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}",
        "",
        ".control",
        "run",
        f"meas tran tfirst when v(tankp)=v(tankn) rise=1 td={settle:.4e}",
        f"meas tran tmiddle when v(tankp)=v(tankn) rise={1 + half} td={settle:.4e}",
        f"meas tran tlast when v(tankp)=v(tankn) rise={1 + count} td={settle:.4e}",
        f"meas tran swing pp v(tankp) from={settle:.4e} to={stop:.4e}",
        f"meas tran gateop find v({GATE}) at=0",
        "meas tran belowop find v(gatebelow) at=0",
        "* the tail node's ripple reaches the gate, so the gate is averaged over whole cycles",
        "meas tran belowmean avg v(gatebelow) from=$&tfirst to=$&tlast",
        f"meas tran gateearly avg v({GATE}) from=$&tfirst to=$&tmiddle",
        f"meas tran gatelate avg v({GATE}) from=$&tmiddle to=$&tlast",
        f"meas tran tailmean avg v({TAIL}) from=$&tfirst to=$&tlast",
        "let early = (tmiddle - tfirst) * 1e12",
        "let late = (tlast - tmiddle) * 1e12",
        'echo "spans $&early $&late"',
        'echo "tankswing $&swing"',
        "let drift = (gatelate - gateearly) * 1e6",
        'echo "gate $&gateop $&belowop $&belowmean $&drift"',
        'echo "tailnode $&tailmean"',
        ".endc",
        ".end",
        "",
    ])


def read_tail_run(log, count=TAIL_COUNT):
    """Frequency, drift between the halves of the count (Hz), swing and gate figures of one tail
    run from its echoed lines. The gate figures are its voltage at the operating point, how far
    it sits below the diode there and over the count (uV), and its drift over the count (uV): its
    mean over the second half of the count less that over the first."""
    found = {}
    shapes = {"spans": 2, "tankswing": 1, "gate": 4, "tailnode": 1}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in shapes:
            continue
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError:
            raise MeasurementError(f"garbled line {line.strip()!r}") from None
        if len(values) != shapes[fields[0]] or not np.all(np.isfinite(values)):
            raise MeasurementError(f"garbled line {line.strip()!r}")
        if fields[0] in found:
            raise MeasurementError(f"line {fields[0]!r} twice in the log")
        found[fields[0]] = values
    missing = sorted(set(shapes) - set(found))
    if missing:
        raise MeasurementError(f"lines {', '.join(missing)} missing from the ngspice log")
    swing = found["tankswing"][0]
    if swing < 0.1:
        raise MeasurementError(f"tank swing {swing:.3f} V, the oscillator did not start")
    early, late = (span * 1e-12 for span in found["spans"])
    if not (early > 0 and late > 0):
        raise MeasurementError(f"spans of {early:.3e} s and {late:.3e} s")
    f, change = period_frequency(0.0, early, early + late, count)
    # gate in V, its depth below the diode in mV, its drift in uV
    gate, below_op, below_mean, drift = found["gate"]
    return {"f_hz": f, "drift_hz": change * f, "swing_v": swing, "gate_v": gate,
            "gate_below_diode_op_uv": below_op * 1e3, "gate_below_diode_uv": below_mean * 1e3,
            "gate_drift_uv": drift, "tail_mean_v": found["tailnode"][0]}


def tail_run(code, vtune, header, netlist, vdd, work, tail_current=0.0, preset=False,
             tail_start=None):
    """One tail run; fails if the frequency still moves by more than TAIL_DRIFT."""
    name = (f"tail{code:02d}_i{round(tail_current * 1e9):+07d}n_p{int(preset)}"
            + ("_probe" if tail_start is None else ""))
    log = run(tail_deck(header, netlist, vdd, code, vtune, tail_current, preset, tail_start),
              work, name)
    result = read_tail_run(log)
    if abs(result["drift_hz"]) > TAIL_DRIFT:
        raise MeasurementError(f"{name}: frequency still moving by {result['drift_hz'] / 1e3:.1f} kHz "
                               f"between the halves of the count")
    return result


def pushing(f_added, f_alone, current):
    """Tail pushing in Hz/A from a run with current added to the tail and one without."""
    if not current > 0:
        raise ValueError(f"push current {current} must be positive")
    return (f_added - f_alone) / current


def preset_shift(f_preset_high, f_preset_low):
    """Frequency with the bypass open (preset low) less with it closed (preset high), Hz."""
    return f_preset_low - f_preset_high


def preset_verdict(shift_hz, limit=PRESET_SHIFT_LIMIT):
    """None when the bypass moves the frequency by limit or less, else the failure to print."""
    if not np.isfinite(shift_hz):
        return f"the preset shift is {shift_hz}, not a number"
    if abs(shift_hz) <= limit:
        return None
    return (f"the frequency with preset low differs from that with preset high by "
            f"{shift_hz / 1e6:+.4f} MHz, more than {limit / 1e6:.1f} MHz: the filtered tail gate "
            f"does not sit at the diode's voltage, and search and lock would run at different "
            f"frequencies")


def tail_figures(code, vtune, header, netlist, vdd, work, current=TAIL_PUSH_CURRENT, jobs=2,
                 start=None, start_from="the gain runs"):
    """Pushing and the bypass's frequency shift at band code and vtune, jobs runs at a time.

    Pushing comes from current added to the tail against none, both with preset high: with the
    bypass closed the gate follows the diode, as it does at DC once the filter has settled, while
    with it open the start's step on the tail node stays on the gate for the whole run. The shift
    is preset low less preset high with no added current. The three runs start the tail node at
    its mean while oscillating, start (V) as start_from measured it, or else from a probe run with
    preset high, and share that start, so that its transient cancels in both differences.
    """
    if start is None:
        start = tail_run(code, vtune, header, netlist, vdd, work, 0.0, True)["tail_mean_v"]
        start_from = "a probe run"
    if not 0 < start < vdd:
        raise MeasurementError(f"tail node mean {start:.4f} V outside the rails")
    cases = {"preset_high": (0.0, True), "added": (current, True), "preset_low": (0.0, False)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        jobs_by_case = {case: pool.submit(tail_run, code, vtune, header, netlist, vdd, work, i, p,
                                          start)
                        for case, (i, p) in cases.items()}
        runs = {case: job.result() for case, job in jobs_by_case.items()}
    return {
        "runs": runs,
        "tail_start_v": start,
        "tail_start_from": start_from,
        "pushing_hz_per_a": pushing(runs["added"]["f_hz"], runs["preset_high"]["f_hz"], current),
        "preset_shift_hz": preset_shift(runs["preset_high"]["f_hz"], runs["preset_low"]["f_hz"]),
    }


def tail_lines(tail, code, vdd):
    """Printable lines of tail_figures at band code and vtune vdd/2, its figures last."""
    runs = tail["runs"]
    current = TAIL_PUSH_CURRENT
    # the operating point with preset low is the filter after many time constants: no current
    # in its resistor but the gate's leakage
    lines = [f"tail runs on band {code} at vtune {vdd / 2:.3f} V, {TAIL_COUNT} cycles after "
             f"{TAIL_SETTLE_TIME * 1e9:.0f} ns, each from its operating point with the tail node "
             f"at {tail['tail_start_v']:.4f} V, its mean in {tail['tail_start_from']}:"]
    for case, label in (("preset_high", "preset high"),
                        ("added", f"preset high, {current * 1e6:.0f} uA more tail current"),
                        ("preset_low", "preset low, from the filter's settled state")):
        result = runs[case]
        lines.append(f"  {label}: {result['f_hz'] / 1e6:.4f} MHz, {result['drift_hz'] / 1e3:+.1f} kHz "
                     f"between the halves, gate {result['gate_v']:.6f} V, "
                     f"{result['gate_below_diode_op_uv']:.3f} uV below the diode at the operating "
                     f"point, {result['gate_below_diode_uv']:.3f} uV below its mean over the count, "
                     f"drift {result['gate_drift_uv']:+.2f} uV over the count")
    low = runs["preset_low"]
    return lines + [
        f"tail_pushing_khz_per_ua = {tail['pushing_hz_per_a'] * 1e-9:.4f}",
        f"f_preset_high_mhz = {runs['preset_high']['f_hz'] / 1e6:.4f}",
        f"f_preset_low_mhz = {low['f_hz'] / 1e6:.4f}",
        f"preset_shift_mhz = {tail['preset_shift_hz'] / 1e6:.4f}",
        f"gate_below_diode_uv = {low['gate_below_diode_op_uv']:.3f}",
        f"gate_drift_uv = {low['gate_drift_uv']:.2f}",
    ]


# VCO LOADED AS IN THE LOOP

def loaded_deck(header, netlist, vdd, code, vtune, ratio, settle=LOADED_SETTLE_TIME,
                periods=LOADED_PERIODS, max_step=MAX_STEP):
    """VCO with the whole divider at a static ratio, the buffer into the mixer and the bias.

    The word on p0..p3 comes from kit cells as the modulator's does, the divider output drives
    the loop's two kit buffers (clock and detector input), and vtune comes through the output
    section of the loop filter.
    """
    word = ratio - RATIO_BASE
    if not 0 <= word < CODES:
        raise ValueError(f"divider ratio {ratio} outside {RATIO_BASE} to {RATIO_BASE + CODES - 1}")
    count = ratio * periods
    half = ratio * (periods // 2)
    stop = settle + (count + 3) / F_SLOWEST
    return "\n".join([
        *head(f"piafrac loaded vco band {code} vtune {vtune:.6f} ratio {ratio}", header, netlist,
              vdd, code, "* vtune through the output section of the loop filter", f"{vtune:.6f}",
              kit_cells=True, word=word),
        "xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd 0 bias",
        "* the pump's input diode",
        "xmcpload ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "xmmd tankp tankn p0 p1 p2 p3 div ib_div vdd 0 mmd",
        "* clock buffer and detector input",
        "xdivclock div_logic div vddd 0 sg13g2_buf_1",
        "xdivpfd div_pfd div vddd 0 sg13g2_buf_1",
        "xbuf tankp tankn lop lon en vdd 0 buffer",
        f"clop lop 0 {MIXER_LOAD:.4g}",
        f"clon lon 0 {MIXER_LOAD:.4g}",
        "",
        start_ic(vdd),
        "* the kit cells' inputs tied to a rail leave floating internal nodes at DC",
        ".options method=trap rshunt=1e10",
        ".save v(tankp) v(tankn) v(div) v(vtune)",
        f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}",
        f".meas tran tfirst when v(tankp)=v(tankn) rise=1 td={settle:.4e}",
        f".meas tran tmiddle when v(tankp)=v(tankn) rise={1 + half} td={settle:.4e}",
        f".meas tran tlast when v(tankp)=v(tankn) rise={1 + count} td={settle:.4e}",
        f".meas tran swing pp v(tankp) from={settle:.4e} to={stop:.4e}",
        f".meas tran dfirst when v(div)={vdd / 2:.4f} rise=1 td={settle:.4e}",
        f".meas tran dlast when v(div)={vdd / 2:.4f} rise={1 + periods} td={settle:.4e}",
        f".meas tran vtune_mean avg v(vtune) from={settle:.4e} to={stop:.4e}",
        ".end",
        "",
    ])


def loaded_frequency(code, vtune, ratio, header, netlist, vdd, work, settle=LOADED_SETTLE_TIME,
                     periods=LOADED_PERIODS):
    """Frequency in Hz of the VCO loaded as in the loop, over whole divider periods.

    Fails if the divider does not divide by ratio or the frequency still moves by more than
    LOADED_DRIFT between the two halves of the count.
    """
    name = f"loaded{code:02d}_r{ratio}_v{round(vtune * 1e6):07d}"
    log = run(loaded_deck(header, netlist, vdd, code, vtune, ratio, settle, periods), work, name)
    values = read_measures(log, ["tfirst", "tmiddle", "tlast", "swing", "dfirst", "dlast"])
    if values["swing"] < 0.1:
        raise MeasurementError(f"{name}: tank swing {values['swing']:.3f} V, the oscillator did not start")
    count = ratio * periods
    f, change = period_frequency(values["tfirst"], values["tmiddle"], values["tlast"], count)
    return loaded_check(f, change, values["dlast"] - values["dfirst"], ratio, periods, name)


def loaded_check(f, change, divider_time, ratio, periods, name="loaded"):
    """The loaded frequency, once its divider and its settling are checked."""
    measured_ratio = f * divider_time / periods
    if abs(measured_ratio - ratio) > 0.05:
        raise MeasurementError(f"{name}: the divider divides by {measured_ratio:.3f}, not {ratio}")
    if abs(change * f) > LOADED_DRIFT:
        raise MeasurementError(f"{name}: frequency still moving by {change * f / 1e3:.1f} kHz "
                               f"between the halves of the count")
    return f


def loaded_curve(code, vtunes, ratio, header, netlist, vdd, work, jobs=2):
    """Loaded frequencies at each vtune, jobs runs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [job.result() for job in [pool.submit(loaded_frequency, code, v, ratio, header, netlist,
                                                     vdd, work) for v in vtunes]]


# NETLIST VIEW

def _device_lines(text):
    lines = set()
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].strip().lower()
        if line and not line.startswith("*") and not line.startswith("."):
            lines.add(" ".join(line.split()))
    return lines


def bank_view(netlist):
    """'schematic' when the netlist's vco_tune holds the schematic's devices, else 'extracted'."""
    text = Path(netlist).read_text()
    start = text.lower().find(".subckt vco_tune ")
    if start < 0:
        raise MeasurementError(f"{netlist} holds no vco_tune")
    end = text.lower().find(".ends", start)
    body = text[start:end]
    schematic = (ROOT / "circuits" / "vco_tune.sp").read_text()
    return "schematic" if _device_lines(body) == _device_lines(schematic) else "extracted"
