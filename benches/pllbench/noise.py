import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize

from . import fit, isf, ngspice, pump, vco
from .fit import child_cpu_seconds
from .ngspice import bench_env, run, stdcell_include
from .noisefile import NoiseError, device_totals, group_of, grouped_psd, read_noise  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import linear_loop  # noqa: E402

CHANNEL = 19
F_REF = linear_loop.F_REF
BAND = (10e3, 10e6)                     # Hz, the jitter row's integration band
OFFSETS = np.geomspace(1e3, 40e6, 461)  # Hz, 100 points a decade, below the reference Nyquist
REFERENCE_FLOOR = -150.0                # dBc/Hz, the crystal oscillator's datasheet floor at 96 MHz
MASH_ORDER = 3
WORKERS = 2
VCO_PLAN = -117.0                       # dBc/Hz at 1 MHz, the architecture's free-running figure
VCO_OFFSET = 1e6                        # Hz

# NOISE SWEEPS
# The pump and filter runs cover the offsets and the reference's harmonics, where the pump's
# white noise folds from. The edge runs go on to 100 GHz, past every node's own bandwidth.
SWEEP_POINTS = 20                       # a decade
SWEEP_LOW = 1e3
SWEEP_PUMP_HIGH = 1e9
SWEEP_EDGE_HIGH = 100e9

# EDGE RUN
# A sine pair with the tank's swing drives the divider, behind 100 ohm, for EDGE_TIME at the
# VCO's time step. The detector's inputs are kit buffers fed as in the pump bench.
EDGE_TIME = 20e-9
EDGE_SOURCE_OHM = 100
EDGE_LAG = 1e-9
EDGE_COUNTS = {"cml": (16, 17, 18, 19), "div": (1, 2), "up": (1, 2), "dn": (1, 2)}
DIVIDER_WORD = 9                        # ratio 25, near every channel
CML_LOAD_OHM = 2.2e3                    # the first cell's load resistors, as the level shifter's source
SLEW_WINDOW = 0.2                       # of vdd about vdd/2, over which a CMOS edge's slew is read
SLEW_WINDOW_CML = 0.1                   # V about zero, the same for the first cell's differential output
TRIP_STEP = 2e-3                        # V, input sweep that finds a switching point

# .noise READ BACK
# SPECTRUM ARITHMETIC

def resample(f_from, psd, f_to):
    """PSD at f_to, straight lines in log-log between points (in log frequency where a value is 0);
    f_to must lie inside f_from."""
    f_from = np.asarray(f_from, dtype=float)
    psd = np.asarray(psd, dtype=float)
    f_to = np.asarray(f_to, dtype=float)
    if f_from.size < 2 or psd.shape != f_from.shape:
        raise NoiseError(f"a spectrum needs two points or more, one value each (got {f_from.size} "
                         f"and {psd.size})")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseError("a spectrum holds negative or non-finite values")
    if f_to.min() < f_from[0] * (1 - 1e-9) or f_to.max() > f_from[-1] * (1 + 1e-9):
        raise NoiseError(f"offsets {f_to.min():.3g} to {f_to.max():.3g} Hz fall outside the spectrum's "
                         f"{f_from[0]:.3g} to {f_from[-1]:.3g} Hz")
    x = np.log(f_from)
    linear = np.interp(np.log(f_to), x, psd)
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(f_to), x, np.log(psd)))
    return linear


def band_power(f, psd, low, high):
    """Integral of psd over low to high, exact for a power law between points (trapezoid where a
    value is 0)."""
    f = np.asarray(f, dtype=float)
    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    values = resample(f, psd, grid)
    total_power = 0.0
    for f_a, f_b, v_a, v_b in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if v_a > 0 and v_b > 0:
            slope = math.log(v_b / v_a) / math.log(f_b / f_a)
            if abs(slope + 1) < 1e-9:
                total_power += v_a * f_a * math.log(f_b / f_a)
            else:
                total_power += v_a * f_a / (slope + 1) * ((f_b / f_a) ** (slope + 1) - 1)
        else:
            total_power += (v_a + v_b) / 2 * (f_b - f_a)
    return float(total_power)


def jitter_ps(offsets, l_dbc_hz, carrier, band=BAND):
    """rms jitter in ps from SSB phase noise: sqrt(2 * integral of L(f) df over band) / (2 pi f0)."""
    offsets = np.asarray(offsets, dtype=float)
    level = np.asarray(l_dbc_hz, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or level.shape != offsets.shape:
        raise NoiseError(f"phase noise needs matching offsets and levels, got {offsets.shape} and {level.shape}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(level))):
        raise NoiseError("phase noise holds values that are not finite")
    if np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets do not rise")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"offsets {offsets[0]:.3g} to {offsets[-1]:.3g} Hz do not cover "
                         f"{band[0]:.3g} to {band[1]:.3g} Hz")
    if not (np.isfinite(carrier) and carrier > 0):
        raise NoiseError(f"carrier of {carrier} Hz")
    power = band_power(offsets, 10 ** (level / 10), *band)
    return math.sqrt(2 * power) / (2 * math.pi * carrier) * 1e12


def dbc(l_linear):
    return 10 * np.log10(np.maximum(np.asarray(l_linear, dtype=float), 1e-300))


def total(sources):
    """Sum of the sources' SSB phase noise (linear, per Hz)."""
    if not sources:
        raise NoiseError("no sources to add")
    arrays = [np.asarray(value, dtype=float) for value in sources.values()]
    if len({a.shape for a in arrays}) != 1:
        raise NoiseError("sources on different offset grids")
    return sum(arrays)


def largest(jitters):
    """(name, ps) of the source with the most integrated jitter."""
    if not jitters:
        raise NoiseError("no source jitters to compare")
    bad = [name for name, value in jitters.items() if not (np.isfinite(value) and value >= 0)]
    if bad:
        raise NoiseError(f"source jitter of {', '.join(bad)} is not a finite positive figure")
    name = max(sorted(jitters), key=lambda key: jitters[key])
    return name, jitters[name]


# VCO FREE RUNNING

def vco_figures(free, offset=VCO_OFFSET):
    """{figure: dBc/Hz} of the free-running VCO at offset: the total, its white and common-mode
    baseband parts, and what each device group alone gives through the baseband."""
    parts = {"l": "l_dbc_hz", "white": "l_white_dbc_hz", "baseband": "l_baseband_dbc_hz"}
    missing = [key for key in ("offsets_hz", "l_groups_dbc_hz", *parts.values()) if key not in free]
    if missing:
        raise NoiseError(f"the VCO's phase noise lacks {', '.join(missing)}")
    levels = {name: free[key] for name, key in parts.items()}
    levels.update({name: level for name, level in free["l_groups_dbc_hz"].items() if name != "other"})
    label = f"{offset / 1e6:g}mhz"
    figures = {}
    for name, level in levels.items():
        level = np.asarray(level, dtype=float)
        if level.shape != np.shape(free["offsets_hz"]) or not np.all(np.isfinite(level)):
            raise NoiseError(f"the VCO's {name} phase noise is not a finite spectrum on the offsets")
        value = float(dbc(resample(free["offsets_hz"], 10 ** (level / 10), [offset]))[0])
        figures[f"vco_{name}_{label}_dbc_hz"] = value
    return figures


def plan_met(level, plan=VCO_PLAN):
    """Whether a free-running level in dBc/Hz meets the plan's figure."""
    if not np.isfinite(level):
        raise NoiseError(f"free-running level of {level} dBc/Hz")
    return bool(level <= plan)


# LOOP

class Loop(NamedTuple):
    pump_gain: float        # A, the pump bench's transfer slope near lock
    kvco: float             # Hz/V at the lock point
    ratio: float            # N
    filter_values: tuple    # R1, C1, C2, R3, C3

    def open(self, f):
        return linear_loop.open_loop(f, self.pump_gain, self.kvco, self.ratio, self.filter_values)

    def closed(self, f):
        """Input phase to VCO phase over N: G / (1 + G)."""
        gain = self.open(f)
        return gain / (1 + gain)

    def error(self, f):
        """VCO and tuning-line noise to VCO phase: 1 / (1 + G)."""
        return 1 / (1 + self.open(f))


# SOURCES, AS SSB PHASE NOISE AT THE VCO (LINEAR, PER HZ)
# L = S_phi / 2, with S_phi the one-sided phase PSD in rad^2/Hz.

def reference_noise(f, loop, floor_dbc=REFERENCE_FLOOR):
    return 10 ** (floor_dbc / 10) * loop.ratio**2 * np.abs(loop.closed(f)) ** 2


def pump_noise(f, current_psd, loop):
    """Pump output current noise (A^2/Hz) as input phase 2 pi i / Icp, times N through the loop."""
    s_phi = current_psd * (2 * np.pi / loop.pump_gain) ** 2 * loop.ratio**2 * np.abs(loop.closed(f)) ** 2
    return s_phi / 2


def timing_noise(f, time_psd, loop, f_ref=F_REF):
    """Edge timing noise (s^2/Hz) at the detector as input phase 2 pi fref t, times N through the loop."""
    s_phi = time_psd * (2 * np.pi * f_ref) ** 2 * loop.ratio**2 * np.abs(loop.closed(f)) ** 2
    return s_phi / 2


def tuning_noise(f, voltage_psd, loop):
    """Noise on vtune (V^2/Hz, open loop) as VCO phase 2 pi Kvco v / s, through 1 / (1 + G)."""
    s_phi = voltage_psd * (loop.kvco / np.asarray(f)) ** 2 * np.abs(loop.error(f)) ** 2
    return s_phi / 2


def mash_noise(f, loop, order=MASH_ORDER, f_ref=F_REF):
    """Quantization noise of a MASH of the given order, through the loop.

    The ratio error is (1 - z^-1)^order q with q uniform over one count (variance 1/12), so its
    one-sided PSD is (2 sin(pi f / fref))^(2 order) / (12 fref) * 2. The divider adds up the ratio
    error as phase, 2 pi per count, which divides by (2 sin(pi f / fref))^2. Referred to the VCO
    that phase goes through G / (1 + G).
    """
    shaping = (2 * np.sin(np.pi * np.asarray(f) / f_ref)) ** 2
    s_ratio = 2 / (12 * f_ref) * shaping**order
    s_phi = (2 * np.pi) ** 2 * s_ratio / shaping * np.abs(loop.closed(f)) ** 2
    return s_phi / 2


def vco_noise(f, l_free_dbc, loop):
    return 10 ** (np.asarray(l_free_dbc) / 10) * np.abs(loop.error(f)) ** 2


# PUMP STATES

def state_shares(static_offset, reset, period=1 / F_REF):
    """Share of the reference period in each pump state at the static offset.

    The reference leads by the static offset, so up runs alone for that long, both run for the
    reset delay, and only the bleed runs for the rest.
    """
    for name, value in (("static offset", static_offset), ("reset delay", reset), ("period", period)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"{name} of {value} s")
    if static_offset + reset >= period:
        raise NoiseError(f"up lasts {(static_offset + reset) * 1e9:.2f} ns, a whole period")
    return {"idle": 1 - (static_offset + reset) / period, "up": static_offset / period, "both": reset / period}


def gated_psd(f, states, shares, f_noise, signs=None, f_ref=F_REF):
    """Output current PSD of a switched pump at the offsets f.

    states maps each state to its current PSD on f_noise. Slow noise (flicker) goes through the
    average of the state windows: the amplitudes add with their shares and signs. Without signs
    they add as fully correlated, which bounds them. White noise folds from the reference's
    harmonics, adding (d - d^2) times its level at fref for a state of share d.
    """
    if set(states) != set(shares) or (signs is not None and set(signs) != set(states)):
        raise NoiseError(f"pump states {sorted(states)}, shares {sorted(shares)} and signs differ")
    signs = signs or {name: 1.0 for name in states}
    amplitude = sum(signs[name] * shares[name] * np.sqrt(resample(f_noise, states[name], f))
                    for name in states)
    folded = sum((shares[name] - shares[name] ** 2) * float(resample(f_noise, states[name], [f_ref])[0])
                 for name in states)
    return amplitude**2 + folded


def state_signs(up, down, bleed):
    """Sign of each state's output current. Noise that scales every mirror together (the bias and
    the pump's shared reference branch) moves each state's current in proportion to it, so its slow
    part cancels in the average at the balance point."""
    currents = {"idle": -bleed, "up": up - bleed, "both": up - down - bleed}
    return {name: float(np.sign(current)) for name, current in currents.items()}, currents


# EDGE TIMING

def edge_psd(f, f_noise, voltage_psd, slew, direct=True, f_ref=F_REF, high=SWEEP_EDGE_HIGH):
    """Timing PSD (s^2/Hz, one-sided) of an edge sampled once a reference period.

    The node's voltage noise over the edge's slew is a timing error. Noise above fref/2 folds,
    so its variance spreads evenly over 0 to fref/2; with direct set, the noise below fref/2
    is kept at its own offset.
    """
    if not (np.isfinite(slew) and slew > 0):
        raise NoiseError(f"edge slew of {slew} V/s")
    folded = band_power(f_noise, voltage_psd, f_ref / 2, min(high, f_noise[-1])) * 2 / f_ref
    psd = np.full(np.shape(f), folded)
    if direct:
        psd = psd + resample(f_noise, voltage_psd, f)
    return psd / slew**2


# DECKS

def _solver_check(log, name):
    """.noise needs the sparse solver, since KLU breaks it."""
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise NoiseError(f"{name}: ngspice did not run .noise on the sparse solver")


def _spectrum_plot(run_index):
    """Each noise run adds a spectrum plot and an integrated one, numbered in turn."""
    return f"noise{2 * run_index + 1}"


def _sweep(high):
    return f"dec {SWEEP_POINTS} {SWEEP_LOW:.4e} {high:.4e} 1"


PUMP_STATES = {"idle": (0, 0), "up": (1, 0), "both": (1, 1)}
# The bias and the pump's NMOS reference branch set the up, down and bleed currents together.
SHARED = ("xbias{state}", "xcp{state}.xmnref.", "xcp{state}.xmncref.", "xcp{state}.xrn.")


def pump_groups(state):
    return {"bias": tuple(prefix.format(state=state) for prefix in SHARED), "pump": ("",)}


def pump_noise_deck(header, netlist, vdd, cp):
    """Three pumps held by kit cells (idle, up on, both on), each with its own bias, into an
    ammeter at cp; one .noise run a pump, written as ASCII raw files."""
    blocks = []
    runs = []
    for k, (name, (up, dn)) in enumerate(PUMP_STATES.items()):
        blocks.append(pump.held_pump(name, up, dn) + f"""
v{name} out{name} out 0
h{name} sense{name} 0 v{name} 1""")
        runs.append(f"""noise v(sense{name}) vout {_sweep(SWEEP_PUMP_HIGH)}
setplot {_spectrum_plot(k)}
write pump_{name}.raw""")
    pumps = "\n\n".join(blocks)
    noise_runs = "\n".join(runs)
    return f"""piafrac pump current noise in its three states
.include {header}
.include {netlist}
{stdcell_include()}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xben en vddd vddd 0 sg13g2_buf_1

* PUMPS
* The output sits at the lock point, and each ammeter's current is read as a voltage.
vout out 0 dc {cp:.4f} ac 1
{pumps}

* KLU breaks .noise, so the sparse solver is set here whatever the header holds.
.options sparse rshunt=1e10 itl1=1000

.control
set filetype=ascii
{noise_runs}
.endc
.end
"""


def pump_currents_noise(header, netlist, vdd, cp, work):
    """{state: {group: PSD}} of the pump's output current (A^2/Hz) and the frequencies."""
    work = Path(work)
    log = run(pump_noise_deck(header, netlist, vdd, cp), work, "pump_noise")
    _solver_check(log, "pump noise")
    result = {}
    frequency = None
    for name in PUMP_STATES:
        f, columns = read_noise(work / f"pump_{name}.raw")
        if frequency is not None and not np.array_equal(f, frequency):
            raise NoiseError("pump noise runs on different frequency grids")
        frequency = f
        result[name] = grouped_psd(columns, pump_groups(name))
    return frequency, result


FILTER_GROUPS = {"r1": ("xlf.xr1.",), "r3": ("xlf.xr3.",), "filter": ("xlf.",), "other": ("",)}


def filter_noise_deck(header, netlist, vdd, code, vtune):
    """Loop filter at the lock point with the VCO's varactors on vtune; cp is left to the filter,
    held at DC through 1 Gohm, far above the filter's impedance in the band."""
    bits = vco._bits(code)
    band = "\n".join(f"rband{k} b{k} {'vdd' if bit else '0'} 1k" for k, bit in enumerate(bits))
    return f"""piafrac loop filter noise at vtune
.include {header}
.include {netlist}
.include {ROOT}/circuits/vco.sp
.include {ROOT}/benches/coil.sp
{stdcell_include()}

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xben en vddd vddd 0 sg13g2_buf_1
xbpreset preset 0 vddd 0 sg13g2_buf_1
{band}

* FILTER AND VCO
vhold hold 0 dc {vtune:.4f} ac 1
rhold hold cp 1e9
xcpwire cp 0 cparasitic c=20f
xlf cp vtune c1 preset vdd 0 loopfilter
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd 0 bias
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdd 0 vco
xcoil tankp tankn 0 coil coil_q={{coil_q}}
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* KLU breaks .noise, so the sparse solver is set here whatever the header holds.
.options sparse rshunt=1e10 itl1=1000

.control
set filetype=ascii
noise v(vtune) vhold {_sweep(SWEEP_PUMP_HIGH)}
setplot noise1
write filter.raw
.endc
.end
"""


def filter_noise(header, netlist, vdd, code, vtune, work):
    """(frequencies, {group: PSD at vtune in V^2/Hz}) for R1, R3 and the rest of the filter."""
    work = Path(work)
    log = run(filter_noise_deck(header, netlist, vdd, code, vtune), work, "filter_noise")
    _solver_check(log, "filter noise")
    f, columns = read_noise(work / "filter.raw")
    return f, grouped_psd(columns, FILTER_GROUPS)


def edge_noise_deck(header, netlist, vdd):
    """The divider's edge stages at their switching points, each with its own bias and loads.

    The first cell's clock is AC-coupled and biased by resistors, so at DC it sits balanced and
    both flops rest at their switching point. The level shifter is driven by a pair of sources
    behind the first cell's load resistance, its input offset swept to where out crosses vdd/2.
    The retimer's clock is swept with d high to where q crosses vdd/2.
    """
    half = vdd / 2
    return f"""piafrac divider edge noise at the switching points
.include {header}
.include {netlist}
{stdcell_include()}

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xben en vddd vddd 0 sg13g2_buf_1
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdda 0 bias
xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmodin modin 0 vddd 0 sg13g2_buf_1
xpword pword 0 vddd 0 sg13g2_buf_1
xdhigh dhigh vddd vddd 0 sg13g2_buf_1

* FIRST CELL AT THE BALANCED CLOCK, INTO ITS LEVEL SHIFTER
vtank tank 0 dc {half:.4f} ac 1
rtankp tank tankp {EDGE_SOURCE_OHM}
rtankn tank tankn {EDGE_SOURCE_OHM}
xcml tankp tankn modin pword outp outn modout ib_div vdda 0 cml23
xconv outp outn clk1 vdda 0 cml2cmos
xchain clk1 modin pword clk2 mod1 vdda 0 tspc23
xretload clk1 dhigh retq vdda 0 retimer
cmodout modout 0 5f

* LEVEL SHIFTER ALONE
vlsp lsp 0 dc {half:.4f}
vlsn lsn 0 dc {half:.4f} ac 1
rlsp lsp lsinp {CML_LOAD_OHM:.0f}
rlsn lsn lsinn {CML_LOAD_OHM:.0f}
xls lsinp lsinn lsout vdda 0 cml2cmos
xlschain lsout modin pword lsclk2 lsmod1 vdda 0 tspc23
xlsret lsout dhigh lsretq vdda 0 retimer

* RETIMER
vclk clk 0 dc 0 ac 1
xret clk dhigh q vdda 0 retimer
xqclock qclock q vddd 0 sg13g2_buf_1
xqpfd qpfd q vddd 0 sg13g2_buf_1

* KLU breaks .noise, so the sparse solver is set here whatever the header holds.
.options sparse rshunt=1e10 itl1=1000

.control
set filetype=ascii
op
let common = (v(outp) + v(outn)) / 2
let offset = v(outp) - v(outn)
echo "cml_balance $&common $&offset"
set common = "$&common"
let low = common - 0.1
let high = common + 0.1
set low = "$&low"
set high = "$&high"
noise v(outp,outn) vtank {_sweep(SWEEP_EDGE_HIGH)}
setplot {_spectrum_plot(0)}
write edge_cml.raw
alter vlsn dc = $common
dc vlsp $low $high {TRIP_STEP}
meas dc lstrip when v(lsout)={half:.4f} cross=1
set lstrip = "$&lstrip"
alter vlsp dc = $lstrip
noise v(lsout) vlsn {_sweep(SWEEP_EDGE_HIGH)}
setplot {_spectrum_plot(1)}
write edge_shifter.raw
dc vclk 0 {vdd:.4f} {TRIP_STEP}
meas dc clktrip when v(q)={half:.4f} cross=1
set clktrip = "$&clktrip"
alter vclk dc = $clktrip
noise v(q) vclk {_sweep(SWEEP_EDGE_HIGH)}
setplot {_spectrum_plot(2)}
write edge_retimer.raw
echo "trips $lstrip $clktrip"
.endc
.end
"""


def edge_noise(header, netlist, vdd, work):
    """{stage: (frequencies, output PSD, input-referred PSD)} in V^2/Hz at the switching points of
    the divider's edge stages."""
    work = Path(work)
    log = run(edge_noise_deck(header, netlist, vdd), work, "edge_noise")
    _solver_check(log, "edge noise")
    balance = _echo(log, "cml_balance", 2)
    if abs(balance[1]) > 1e-3:
        raise NoiseError(f"the first cell rests {balance[1] * 1e3:.2f} mV off balance, "
                         "not at its switching point")
    _echo(log, "trips", 2)
    result = {}
    for stage in ("cml", "shifter", "retimer"):
        f, columns = read_noise(work / f"edge_{stage}.raw")
        result[stage] = (f, columns["onoise_spectrum"] ** 2, columns["inoise_spectrum"] ** 2)
    return result


def unity_gain(f, output_psd, input_psd):
    """Lowest frequency at which a stage's gain, output over input-referred noise, falls below 1."""
    gain = np.sqrt(np.asarray(output_psd) / np.maximum(np.asarray(input_psd), 1e-300))
    if not gain[0] > 1:
        raise NoiseError(f"the stage has a gain of {gain[0]:.3g} at {f[0]:.3g} Hz, not an amplifier")
    below = np.flatnonzero(gain < 1)
    if below.size == 0:
        raise NoiseError("the stage's gain stays above 1 over the whole sweep")
    return float(f[below[0]])


def _echo(log, key, count):
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            if len(fields) != count + 1:
                raise NoiseError(f"garbled {key} line {line.strip()!r}")
            try:
                values = [float(x) for x in fields[1:]]
            except ValueError:
                raise NoiseError(f"garbled {key} line {line.strip()!r}") from None
            if not all(math.isfinite(v) for v in values):
                raise NoiseError(f"{key} line {line.strip()!r} holds a value that is not finite")
            return values
    raise NoiseError(f"no {key} line in the log")


def edge_slew_deck(header, netlist, vdd, f0, swing):
    """Divider and detector edges in one transient: the divider from a sine pair with the tank's
    swing, the detector from kit buffers with the divider lagging by EDGE_LAG."""
    half = vdd / 2
    period = 1 / F_REF
    word = "\n".join(f"xbword{k} p{k} {'vddd' if (DIVIDER_WORD >> k) & 1 else '0'} vddd 0 sg13g2_buf_1"
                     for k in range(4))
    measures = []
    for label, (vector, middle, window, counts) in {
            "cml": ("dcml", 0.0, SLEW_WINDOW_CML, EDGE_COUNTS["cml"]),
            "div": ("v(div)", half, SLEW_WINDOW * vdd, EDGE_COUNTS["div"]),
            "up": ("v(xfront.up)", half, SLEW_WINDOW * vdd, EDGE_COUNTS["up"]),
            "dn": ("v(xfront.dn)", half, SLEW_WINDOW * vdd, EDGE_COUNTS["dn"])}.items():
        for k in counts:
            # The window's top is read after its bottom, so that a start above it does not
            # shift the count.
            measures.append(f"meas tran low{label}{k} when {vector}={middle - window / 2:.4f} rise={k}")
            measures.append(f"meas tran high{label}{k} when {vector}={middle + window / 2:.4f} rise=1 "
                            f"td=$&low{label}{k}")
            measures.append(f"let slew{label}{k} = {window:.4f} / (high{label}{k} - low{label}{k})")
            measures.append(f'echo "slew {label} $&slew{label}{k}"')
    measure_lines = "\n".join(measures)
    return f"""piafrac divider and detector edge slews
.include {header}
.include {netlist}
.include {ROOT}/circuits/mmd.sp
.include {ROOT}/circuits/pllfront.sp
{stdcell_include()}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* TANK
* The tank's swing at the channel's frequency, behind {EDGE_SOURCE_OHM} ohm a side.
vtkp tkp 0 sin({half:.4f} {swing / 2:.4f} {f0:.6e})
vtkn tkn 0 sin({half:.4f} {-swing / 2:.4f} {f0:.6e})
rtkp tkp tankp {EDGE_SOURCE_OHM}
rtkn tkn tankn {EDGE_SOURCE_OHM}

* CONTROLS
xben en vddd vddd 0 sg13g2_buf_1
xbpreset preset 0 vddd 0 sg13g2_buf_1
{word}

* REFERENCE AND DIVIDER AT THE DETECTOR
vrefsrc refsrc 0 pulse(0 {vdd} {5e-9 - 50e-12:.4e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
vdivsrc divsrc 0 pulse(0 {vdd} {5e-9 + EDGE_LAG - 50e-12:.4e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf ref refin vddd 0 sg13g2_buf_4
xdivbuf divd divin vddd 0 sg13g2_buf_1

* BLOCKS
xfront ref divd en preset cp ib_vco ib_div ib_win lockerr vdda 0 pllfront
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf cp vtune c1 preset vdda 0 loopfilter
xvtload vtune 0 cparasitic c=0.2p
xlockload lockbuf lockerr vddd 0 sg13g2_buf_1
xmmd tankp tankn p0 p1 p2 p3 div ib_div vdda 0 mmd
xdivclock div_logic div vddd 0 sg13g2_buf_1
xdivpfd div_pfd div vddd 0 sg13g2_buf_1

.ic v(cp)={half:.4f} v(vtune)={half:.4f} v(c1)={half:.4f}
.options method=trap rshunt=1e10

.control
tran {vco.MAX_STEP:.3e} {EDGE_TIME:.4e} 0 {vco.MAX_STEP:.3e}
let dcml = v(xmmd.out0p) - v(xmmd.out0n)
{measure_lines}
.endc
.end
"""


def read_slews(log):
    """Mean slew (V/s) of each edge in the log: first cell, retimer, up and dn."""
    values = {label: [] for label in EDGE_COUNTS}
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == "slew":
            if len(fields) != 3 or fields[1] not in values:
                raise NoiseError(f"garbled slew line {line.strip()!r}")
            try:
                values[fields[1]].append(float(fields[2]))
            except ValueError:
                raise NoiseError(f"slew of {fields[1]} is {fields[2]!r}, a failed measure") from None
    slews = {}
    for label, counts in EDGE_COUNTS.items():
        if len(values[label]) != len(counts):
            raise NoiseError(f"{len(values[label])} slews of {label} in the log, the deck measures {len(counts)}")
        if not all(v > 0 and math.isfinite(v) for v in values[label]):
            raise NoiseError(f"slews of {label}: {values[label]}")
        slews[label] = float(np.mean(values[label]))
    return slews


def edge_slews(header, netlist, vdd, f0, swing, work):
    return read_slews(run(edge_slew_deck(header, netlist, vdd, f0, swing), work, "edge_slew"))


# CHANNEL, BAND AND GAIN

def channel_band(header, netlist, vdd, temp, target, work):
    """(band, vtune, Kvco, tank swing) for the target: the band as the search picks it, the
    band's curve over the pump window, and the lock point on it."""
    work = Path(work)
    swings = {}

    def at_mid(code):
        if code not in swings:
            f, values = vco._measure(code, vdd / 2, header, netlist, vdd, work / "bands",
                                     vco.CURVE_SETTLE_TIME, vco.CURVE_COUNT, span=True)
            swings[code] = (f, values["swing"])
        return swings[code][0]

    code = vco.choose_band(target, at_mid)
    points = fit.plateau_points(vdd)
    f0, f1, f2 = fit.quadratic(points, fit.reference_curve(header, netlist, vdd, code, work / "curve", temp)[0])

    def offset(v):
        return f0 + f1 * v + f2 * v**2 - target

    low, high = points[0], points[-1]
    if offset(low) * offset(high) > 0:
        raise NoiseError(f"band {code} does not reach {target / 1e6:.3f} MHz inside the pump window")
    vtune = optimize.brentq(offset, low, high, xtol=1e-9)
    kvco = f1 + 2 * f2 * vtune
    if not kvco > 0:
        raise NoiseError(f"band {code} has a gain of {kvco / 1e6:.2f} MHz/V at {vtune:.3f} V")
    return code, float(vtune), float(kvco), swings[code][1]


# BUDGET

def budget(f, loop, pump_f, pump_states, shares, signs, filter_f, filter_groups, edges, slews,
           vco_l_dbc, reference_floor=REFERENCE_FLOOR):
    """Phase noise of each source at the offsets f (linear SSB, per Hz)."""
    sources = {"reference": reference_noise(f, loop, reference_floor)}

    # PUMP AND BIAS
    # The bias group's slow noise takes the states' signs; the rest of the pump adds as correlated.
    for group, group_signs in (("pump", None), ("bias", signs)):
        states = {name: pump_states[name][group] for name in pump_states}
        sources[group] = pump_noise(f, gated_psd(f, states, shares, pump_f, group_signs), loop)

    # DETECTOR AND DIVIDER EDGES
    # Every stage's edge counts once a reference period. The first cell rests balanced, so its
    # output noise over its output slew gives its timing noise. The level shifter is an amplifier
    # at its trip point: its noise referred to its input, up to its unity-gain frequency, over the
    # slew of the first cell's output. The retimer and the detector are dynamic flops whose DC
    # switching point is set by leakage, so only the retimer's output noise above fref/2 is kept,
    # over the retimer's slew and, for the detector's two flops of the same kind, over theirs.
    cml_f, cml_out, _ = edges["cml"]
    shift_f, shift_out, shift_in = edges["shifter"]
    ret_f, ret_out, _ = edges["retimer"]
    divider = (edge_psd(f, cml_f, cml_out, slews["cml"])
               + edge_psd(f, shift_f, shift_in, slews["cml"], high=unity_gain(shift_f, shift_out, shift_in))
               + edge_psd(f, ret_f, ret_out, slews["div"], direct=False))
    detector = (edge_psd(f, ret_f, ret_out, slews["up"], direct=False)
                + edge_psd(f, ret_f, ret_out, slews["dn"], direct=False))
    sources["divider"] = timing_noise(f, divider, loop)
    sources["detector"] = timing_noise(f, detector, loop)

    # FILTER
    for group, label in (("r1", "R1"), ("r3", "R3")):
        sources[label] = tuning_noise(f, resample(filter_f, filter_groups[group], f), loop)

    # MODULATOR AND VCO
    sources["mash"] = mash_noise(f, loop)
    sources["vco"] = vco_noise(f, vco_l_dbc, loop)
    return sources


def report(f, sources, carrier):
    """Integrated jitter of each source and of the total, the largest source and L at three offsets."""
    jitters = {name: jitter_ps(f, dbc(value), carrier) for name, value in sources.items()}
    summed = total(sources)
    figures = {"jitter_ps": jitter_ps(f, dbc(summed), carrier)}
    for label, offset in (("100khz", 100e3), ("1mhz", 1e6), ("10mhz", 10e6)):
        figures[f"l_{label}_dbc_hz"] = float(dbc(resample(f, summed, [offset]))[0])
    return figures, jitters, largest(jitters)


def plot(path, f, sources, corner, view, jitter):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for name, value in sources.items():
        axes.semilogx(f, dbc(value), lw=0.9, label=name)
    axes.semilogx(f, dbc(total(sources)), color="k", lw=1.6, label="total")
    axes.axvspan(*BAND, color="0.94", zorder=0)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, channel {CHANNEL}, {view} bank: "
                   f"{jitter:.2f} ps (estimate)", fontsize=8)
    axes.legend(fontsize=6, ncol=3, loc="upper right")
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    header, netlist, work, corner, vdd, temp = bench_env()
    work.mkdir(parents=True, exist_ok=True)
    start = child_cpu_seconds()
    view = vco.bank_view(netlist)
    carrier = linear_loop.channel_frequency(CHANNEL)
    ratio = linear_loop.channel_ratio(CHANNEL)

    # BAND, PUMP AND FILTER
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the transfer near lock alone: the wide lags give the lock detector's timing, which no
        # figure here needs
        pump_job = pool.submit(pump.measure_lock, header, netlist, vdd, work / "pump")
        code, vtune, kvco, swing = channel_band(header, netlist, vdd, temp, carrier, work / "band")
        filter_job = pool.submit(fit.loop_filter, header, netlist, vdd, code, work / "filter")
        pumped = pump_job.result()
        filtered = filter_job.result()
    loop = Loop(pumped["slope_lock_a"], kvco, ratio, tuple(filtered[name] for name in linear_loop.FILTER))
    bandwidth, peaking, crossover, margin = linear_loop.loop_figures(*loop)
    print(f"channel {CHANNEL}: band {code}, lock point {vtune:.4f} V, Kvco {kvco / 1e6:.2f} MHz/V, "
          f"tank swing {swing:.3f} V, {view} bank")
    print(f"pump slope {loop.pump_gain * 1e6:.2f} uA, static offset {pumped['static_offset_s'] * 1e9:.3f} ns, "
          f"reset {pumped['pfd_reset_s'] * 1e12:.1f} ps; filter "
          + ", ".join(f"{name} {filtered[name]:.4g}" for name in linear_loop.FILTER))
    print(f"loop: bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB, crossover "
          f"{crossover / 1e6:.3f} MHz, phase margin {margin:.1f} deg")

    # DEVICE NOISE AND EDGES
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pump_job = pool.submit(pump_currents_noise, header, netlist, vdd, vtune, work / "pump_noise")
        filter_job = pool.submit(filter_noise, header, netlist, vdd, code, vtune, work / "filter_noise")
        edge_job = pool.submit(edge_noise, header, netlist, vdd, work / "edge_noise")
        slew_job = pool.submit(edge_slews, header, netlist, vdd, carrier, swing, work / "edge_slew")
        pump_f, pump_states = pump_job.result()
        filter_f, filter_groups = filter_job.result()
        edges = edge_job.result()
        slews = slew_job.result()
    shares = state_shares(pumped["static_offset_s"], pumped["pfd_reset_s"])
    signs, currents = state_signs(pumped["cp_up_a"], pumped["cp_dn_a"], pumped["cp_bleed_a"])
    balance = sum(shares[name] * currents[name] for name in shares)
    print("pump states: " + ", ".join(f"{name} {shares[name]:.4f} of the period at {currents[name] * 1e6:+.2f} uA"
                                      for name in shares)
          + f"; mean {balance * 1e6:+.3f} uA, against the bleed {pumped['cp_bleed_a'] * 1e6:.2f} uA")
    print("edge slews: " + ", ".join(f"{name} {slew / 1e9:.2f} V/ns" for name, slew in slews.items()))

    # VCO
    free = isf.vco_phase_noise(header, netlist, vdd, code, vtune, work / "isf", OFFSETS)
    vco_l = np.asarray(free["l_dbc_hz"], dtype=float)
    if vco_l.shape != OFFSETS.shape or not np.all(np.isfinite(vco_l)):
        raise NoiseError(f"the VCO's phase noise has shape {vco_l.shape} and must be finite on "
                         f"{OFFSETS.size} offsets")
    free_figures = vco_figures(free)
    level = free_figures["vco_l_1mhz_dbc_hz"]
    print(f"VCO free running: {level:.1f} dBc/Hz at 1 MHz (white {free_figures['vco_white_1mhz_dbc_hz']:.1f}, "
          f"baseband {free_figures['vco_baseband_1mhz_dbc_hz']:.1f}); the architecture's "
          f"{VCO_PLAN:.0f} dBc/Hz or better is {'MET' if plan_met(level) else 'NOT MET'} "
          f"({VCO_PLAN - level:+.1f} dB)")
    # DEVICE GROUPS OF THE BASEBAND PART
    # The held density is the cycle's mean of half the summed tank currents. The tail path's
    # groups count through the gate sensitivity, the others through the held runs.
    baseband = free_figures["vco_baseband_1mhz_dbc_hz"]
    print(f"tail gate: {free['gate_sensitivity_hz_per_v'] / 1e6:.1f} MHz/V from a "
          f"{isf.REFERENCE_STEP * 1e6:.0f} uA step of the mirror's reference "
          f"({free['gate_step_v'] * 1e3:.3f} mV at the gate)")
    at_offset = {kind: {name: float(resample(OFFSETS, value, [VCO_OFFSET])[0])
                        for name, value in free[key].items()}
                 for kind, key in (("held", "noise_cm_groups_a2_hz"), ("gate", "noise_gate_v2_hz"))}
    held = {name: float(dbc(resample(OFFSETS, 10 ** (value / 10), [VCO_OFFSET]))[0])
            for name, value in free["l_groups_held_dbc_hz"].items()}
    for name in isf.BASEBAND_GROUPS:
        line = f"  at 1 MHz, {name.replace('_', ' '):19s} held {at_offset['held'][name]:.3e} A^2/Hz"
        if name in at_offset["gate"]:
            line += f", gate {at_offset['gate'][name]:.3e} V^2/Hz"
        if name != "other":
            alone = free_figures[f"vco_{name}_1mhz_dbc_hz"]
            path = "through the gate" if name in isf.TAIL_PATH else "held"
            line += (f": {alone:.1f} dBc/Hz alone ({path}; held reading {held[name]:.1f}), "
                     f"{100 * 10 ** ((alone - baseband) / 10):.1f}% of the baseband part")
        print(line)
    for line in isf.summary_lines(free)[:4]:
        print(line)

    # BUDGET
    sources = budget(OFFSETS, loop, pump_f, pump_states, shares, signs, filter_f, filter_groups,
                     edges, slews, vco_l)
    figures, jitters, (worst, worst_ps) = report(OFFSETS, sources, carrier)
    for name, value in sorted(jitters.items(), key=lambda item: -item[1]):
        in_band = [float(dbc(resample(OFFSETS, sources[name], [offset]))[0]) for offset in (100e3, 1e6, 10e6)]
        print(f"source {name:9s} {value:7.4f} ps, L {in_band[0]:7.1f} {in_band[1]:7.1f} {in_band[2]:7.1f} "
              "dBc/Hz at 100 kHz, 1 MHz, 10 MHz")
    print(f"largest source: {worst}, {worst_ps:.3f} ps")
    print("These figures are estimates: device noise from .noise at the cycle's bias points and "
          "simulated sensitivities, shaped by the linear loop; they are not a measured jitter.")
    plot(work / "phase_noise.png", OFFSETS, sources, corner, view, figures["jitter_ps"])
    cpu = (child_cpu_seconds() - start) / 60
    print(f"cpu: {cpu:.2f} min"
          + (f", of which {free['cpu_s'] / 60:.2f} min for the VCO's phase noise" if "cpu_s" in free else ""))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in free_figures.items():
        print(f"{name} = {value:.2f}")
    print(f"vco_l_1mhz_margin_db = {VCO_PLAN - level:.2f}")
    for name, value in sorted(jitters.items()):
        print(f"jitter_{name.lower()}_ps = {value:.4f}")
    print(f"noise_cpu_min = {cpu:.2f}")
    for line in ngspice.profile_lines("noise_ngspice"):
        print(line)
    print(f"bench_cpu_min = {ngspice.cpu_minutes():.2f}")
