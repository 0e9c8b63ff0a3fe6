import math
import re
from pathlib import Path

import numpy as np

from . import phase, raw, vco
from .fit import child_cpu_seconds
from .ngspice import run
from .noisefile import device_totals, group_of, grouped_psd, read_noise

ROOT = Path(__file__).resolve().parents[2]

METHOD = ("estimate: ISF from charge kicks in one transient, device noise from .noise at held "
          "bias points of the cycle, phase noise by Hajimiri and Lee; the tail's gate noise through "
          "a static gate sensitivity")

# KICK TRANSIENT
# Trap at 150 steps a cycle. The kicks start once the amplitude has settled and are spaced by a
# whole number of cycles plus the golden fraction, so that their phases spread evenly over the
# cycle whatever the exact period. Each kick is a triangle of charge, short against the cycle,
# pushed into tankp alone: by the symmetry of the tank the same run gives the response to a
# differential and to a common-mode charge. Against 200 steps a cycle and 30 cycles of settling,
# 150 and 20 moved the VCO's noise at 1 MHz by 0.02 dB and the jitter by 0.001 ps (tt).
STEPS_PER_CYCLE = 150
SETTLE_CYCLES = 20
KICKS = 28
SPACING_CYCLES = 9 + (math.sqrt(5) - 1) / 2
KICK_WIDTH = 8e-12
KICK_CHARGE = 20e-15
# Every LARGE_EVERY-th kick carries twice the charge. On a linear response it reads the same ISF.
LARGE_EVERY = 7
LARGE_FACTOR = 2.0
LINEARITY_LIMIT = 0.1

# PHASE STEP OF ONE KICK
# Crossings of the differential tank voltage: PRE before the kick, then POST once RECOVERY cycles
# have let the amplitude settle back. The period still drifts by about 0.01 ps a cycle 30 cycles
# in, so period, drift and step are fitted through both sets together.
PRE = 5
RECOVERY = 4
POST = 5
HARMONICS = 4

# COMMON-MODE PUSHING
# The DC term of the common-mode ISF is what slow noise sees, and the kicks read it short: after a
# common-mode charge the bias takes longer than RECOVERY cycles to settle (0.19 from the kicks
# against 0.36 static at tt, band 8). It is therefore taken from the frequency moved by a small
# static current into both tank nodes, 50 steps a cycle, with the frequency fitted through the
# crossings of the same window of both runs.
PUSH_CURRENT = 20e-6
# The push runs settle 20 ns: against 30 ns the jitter moved by 0.004 ps and the free-running
# noise at 1 MHz by up to 0.10 dB at tt, ss and ff.
PUSH_SETTLE = 20e-9
PUSH_WINDOW = 10e-9

# TAIL GATE SENSITIVITY
# Slow noise on the tail's gate moves the tail current, and with it the tank's common mode and
# its amplitude. The held runs see that current at fixed tank voltages only, and read this path
# 5 to 6 dB low (the phase noise failures of the VCO, on the tail's gate). The frequency moved by
# a static step of the mirror's reference current, over the step it gives the tail's gate, is the
# sensitivity instead; it takes the window of the pushing runs, beside the unpushed run.
REFERENCE_STEP = 2e-6
TAIL_GATE = "xvco.xcore.gate"
GATE_STEP_MIN = 0.2e-3                  # V, below which the step did not reach the gate

# DEVICE NOISE
# The tank nodes are held at NOISE_PHASES instantaneous voltages of one free-running cycle, and
# .noise gives the short-circuit differential and common-mode currents at each. The coil is
# linear and has its own held pair in the same deck.
NOISE_PHASES = 12
NOISE_PER_DECADE = 5
# The bias gives the core about 10 uA once started; the held operating point must have it.
BIAS_STARTED = 5e-6

# BASEBAND GROUPS
# Device groups of the common-mode run, by instance path in the held deck: the tail's filter
# resistor and device, its mirror, the bias cell and the cross-coupled pairs. Each group alone
# gives a baseband term of its own, printed beside the total.
BASEBAND_GROUPS = {
    "filter_resistor": ("xcore.xrf.",),
    "tail_device": ("xcore.xmt.",),
    "mirror_diode": ("xcore.xmd.",),
    "bias_cell": ("xbias.",),
    "cross_coupled_pairs": ("xcore.xmn1.", "xcore.xmn2.", "xcore.xmp1.", "xcore.xmp2."),
    "other": ("",),
}
# The groups that reach the tank through the tail's gate, taken from the gate's own noise run and
# the gate sensitivity; the tail device's noise is referred to its gate through the filter
# resistor's, since both reach the held tank nodes through the same transconductance.
TAIL_PATH = ("filter_resistor", "tail_device", "mirror_diode", "bias_cell")
GATE_NODE = "xcore.gate"
GATE_GROUPS = {"filter_resistor": ("xcore.xrf.",), "mirror_diode": ("xcore.xmd.",),
               "bias_cell": ("xbias.",), "other": ("",)}


class IsfError(RuntimeError):
    pass


# ISF FROM CROSSINGS

def kick_plan(f_hz, count=KICKS, charge=KICK_CHARGE, settle=SETTLE_CYCLES, spacing=SPACING_CYCLES):
    """(times, charges) of the kicks for a tank near f_hz."""
    period = 1 / f_hz
    times = period * (settle + spacing * np.arange(count))
    charges = np.full(count, charge)
    charges[LARGE_EVERY - 1::LARGE_EVERY] *= LARGE_FACTOR
    return times, charges


def phase_steps(crossings, kick_times, pre=PRE, recovery=RECOVERY, post=POST, guard=KICK_WIDTH / 2):
    """Phase of each kick (rad after the rising crossing), its phase step (rad, positive when the
    kick advances the oscillation) and the free-running period around it.

    A crossing less than guard before a kick's centre is moved by the kick's leading half, so it
    counts as a recovery crossing.
    """
    crossings = np.asarray(crossings, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if crossings.ndim != 1 or kick_times.ndim != 1 or kick_times.size == 0:
        raise IsfError("crossings and kick times must be non-empty 1-D arrays")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kick_times))):
        raise IsfError("crossings or kick times hold values that are not finite")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise IsfError("crossings or kick times do not increase")
    thetas, steps, periods = [], [], []
    previous_recovered = -1
    for k, t_kick in enumerate(kick_times):
        last = int(np.searchsorted(crossings, t_kick - guard)) - 1
        first_post = last + 1 + recovery
        end_post = first_post + post
        if last - pre + 1 < 0 or end_post > crossings.size:
            raise IsfError(f"kick {k} at {t_kick * 1e9:.3f} ns has too few crossings around it "
                           f"({crossings.size} crossings in all)")
        if last - pre + 1 < previous_recovered:
            raise IsfError(f"kick {k} follows kick {k - 1} too closely for {pre} clean crossings")
        if k + 1 < kick_times.size and crossings[end_post - 1] >= kick_times[k + 1]:
            raise IsfError(f"kick {k + 1} comes before the crossings that read kick {k}")
        previous_recovered = first_post
        index = np.r_[np.arange(last - pre + 1, last + 1), np.arange(first_post, end_post)]
        n = (index - last).astype(float)
        design = np.column_stack([np.ones(n.size), n, n ** 2, (n > 0).astype(float)])
        (origin, period, _, shift), *_ = np.linalg.lstsq(design, crossings[index], rcond=None)
        if not period > 0:
            raise IsfError(f"kick {k}: fitted period {period:.3e} s")
        thetas.append(2 * np.pi * ((t_kick - origin) / period % 1.0))
        steps.append(-2 * np.pi * shift / period)
        periods.append(period)
    return np.array(thetas), np.array(steps), np.array(periods)


def fourier_fit(theta, gamma, harmonics=HARMONICS):
    """Coefficients [dc, a1, b1, a2, b2, ...] of gamma = dc + sum(a_n cos n theta + b_n sin n theta)."""
    theta = np.asarray(theta, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if theta.ndim != 1 or theta.shape != gamma.shape or theta.size < 2 * harmonics + 2:
        raise IsfError(f"{theta.size} ISF samples for {harmonics} harmonics: too few")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gamma))):
        raise IsfError("ISF samples are not finite")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)
    return coefficients


def fourier_eval(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    value = np.full(theta.shape, float(coefficients[0]))
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * theta) + coefficients[2 * n] * np.sin(n * theta)
    return value


def isf_dc_rms(coefficients):
    """(dc, rms) over one cycle of a Fourier series."""
    dc = float(coefficients[0])
    return dc, float(math.sqrt(dc ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


def pushing_dc(f_free, f_pushed, current, qmax):
    """DC term of the common-mode ISF from the frequency moved by current into each tank node:
    d(omega) = gamma_dc current / qmax."""
    if not (math.isfinite(f_free) and math.isfinite(f_pushed) and f_free > 0 and f_pushed > 0):
        raise IsfError(f"frequencies {f_free} and {f_pushed} Hz")
    return 2 * np.pi * qmax * (f_pushed - f_free) / current


def split_modes(coefficients):
    """Differential and common-mode ISFs from the ISF of one node.

    With the other node's ISF the same shifted by half a cycle, a charge pushed from tankn into tankp
    sees gamma(theta) - gamma(theta + pi), the odd harmonics doubled, and a charge into both nodes
    sees gamma(theta) + gamma(theta + pi), the DC and even harmonics doubled.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    differential = np.zeros_like(coefficients)
    common = np.zeros_like(coefficients)
    common[0] = 2 * coefficients[0]
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        target = differential if n % 2 else common
        target[2 * n - 1:2 * n + 1] = 2 * coefficients[2 * n - 1:2 * n + 1]
    return differential, common


# PHASE NOISE

def phase_noise(offsets_hz, qmax, harmonic_a2_hz, baseband_a2_hz=0.0):
    """SSB phase noise in dBc/Hz from ISF-weighted current densities (single-sided).

    harmonic_a2_hz is the noise near the carrier's harmonics times the ISF's mean square without its
    DC term, baseband_a2_hz the noise at each offset times the DC term squared. The phase takes
    their sum / (qmax^2 (2 pi df)^2) single-sided, and one sideband holds half of it.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    baseband = np.broadcast_to(np.asarray(baseband_a2_hz, dtype=float), offsets.shape)
    if offsets.size == 0 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise IsfError("offsets must be positive and finite")
    if not (math.isfinite(qmax) and qmax > 0):
        raise IsfError(f"qmax is {qmax}")
    if not (math.isfinite(harmonic_a2_hz) and harmonic_a2_hz >= 0):
        raise IsfError(f"harmonic density is {harmonic_a2_hz}")
    if np.any(~np.isfinite(baseband)) or np.any(baseband < 0):
        raise IsfError("baseband densities must be finite and not negative")
    if np.any(harmonic_a2_hz + baseband <= 0):
        raise IsfError("no noise at some offsets")
    return 10 * np.log10((harmonic_a2_hz + baseband) / (2 * qmax ** 2 * (2 * np.pi * offsets) ** 2))


def hajimiri(offsets_hz, isf_rms, qmax, white_a2_hz, corner_hz=0.0):
    """Stationary white noise with its 1/f^3 corner: L = isf_rms^2 i_n^2/df (1 + corner/df)
    / (2 qmax^2 (2 pi df)^2)."""
    offsets = np.asarray(offsets_hz, dtype=float)
    if not (math.isfinite(corner_hz) and corner_hz >= 0):
        raise IsfError(f"corner is {corner_hz}")
    if offsets.size == 0 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise IsfError("offsets must be positive and finite")
    weighted = isf_rms ** 2 * white_a2_hz
    return phase_noise(offsets, qmax, weighted, weighted * corner_hz / offsets)


def weighted_terms(differential, common, s_diff, s_cm, s_cm_baseband, s_coil):
    """(harmonic, baseband) ISF-weighted densities from noise that varies over the cycle.

    differential and common are the two ISFs at the held phases, spread evenly over the cycle;
    s_diff and s_cm the held densities near the carrier (A^2/Hz), s_cm_baseband the common-mode
    densities at each offset (phases along the first axis), s_coil the coil's density near the
    carrier. The noise-modulating function is taken as the square root of the held density, of
    one sign over the cycle, as for a single source.
    """
    differential, common, s_diff, s_cm = (np.asarray(x, dtype=float)
                                          for x in (differential, common, s_diff, s_cm))
    s_cm_baseband = np.asarray(s_cm_baseband, dtype=float)
    if not differential.shape == common.shape == s_diff.shape == s_cm.shape or differential.size < 2:
        raise IsfError("ISF and noise samples must match, two phases or more")
    if s_cm_baseband.ndim != 2 or s_cm_baseband.shape[0] != differential.size:
        raise IsfError("baseband densities need one row a phase")
    for name, values in (("differential", s_diff), ("common-mode", s_cm),
                         ("baseband", s_cm_baseband), ("coil", np.atleast_1d(s_coil))):
        if np.any(~np.isfinite(values)) or np.any(values < 0):
            raise IsfError(f"{name} noise densities must be finite and not negative")
    harmonic = (np.mean(differential ** 2 * s_diff) - np.mean(differential * np.sqrt(s_diff)) ** 2
                + np.mean(common ** 2 * s_cm) - np.mean(common * np.sqrt(s_cm)) ** 2
                + np.mean(differential ** 2) * s_coil)
    baseband = np.mean(common[:, None] * np.sqrt(s_cm_baseband), axis=0) ** 2
    return float(harmonic), baseband


def gate_sensitivity(f_free, f_step, gate_free, gate_step):
    """Frequency moved by the tail's gate voltage (Hz/V), from a run without and one with a step."""
    values = (f_free, f_step, gate_free, gate_step)
    if not all(math.isfinite(v) for v in values) or f_free <= 0 or f_step <= 0:
        raise IsfError(f"frequencies {f_free} and {f_step} Hz, gate at {gate_free} and {gate_step} V")
    if abs(gate_step - gate_free) < GATE_STEP_MIN:
        raise IsfError(f"the reference step moved the tail's gate by {1e3 * (gate_step - gate_free):.3f} mV")
    return (f_step - f_free) / (gate_step - gate_free)


def gate_referred(s_device_cm, s_resistor_cm, s_resistor_gate):
    """A tail device's density referred to the tail's gate (V^2/Hz at each offset), from its own and
    the filter resistor's held common-mode densities (phases along the first axis) and the
    resistor's density at the gate."""
    s_device_cm, s_resistor_cm = (np.asarray(x, dtype=float) for x in (s_device_cm, s_resistor_cm))
    s_resistor_gate = np.asarray(s_resistor_gate, dtype=float)
    if s_device_cm.shape != s_resistor_cm.shape or s_device_cm.ndim != 2 \
            or s_resistor_gate.shape != s_device_cm.shape[1:]:
        raise IsfError("held and gate densities must match, one row a phase")
    for values in (s_device_cm, s_resistor_cm, s_resistor_gate):
        if np.any(~np.isfinite(values)) or np.any(values < 0):
            raise IsfError("densities must be finite and not negative")
    if np.any(s_resistor_cm <= 0) or np.any(s_resistor_gate <= 0):
        raise IsfError("the filter resistor gives no noise to refer the tail device to")
    return np.mean(s_device_cm / s_resistor_cm, axis=0) * s_resistor_gate


def gate_phase_noise(offsets_hz, sensitivity, density):
    """SSB phase noise (linear, per Hz) of a slow voltage density (single-sided, V^2/Hz) at a node
    that moves the frequency by sensitivity (Hz/V): L = K^2 S_v / (2 df^2)."""
    offsets = np.asarray(offsets_hz, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), offsets.shape)
    if offsets.size == 0 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise IsfError("offsets must be positive and finite")
    if not math.isfinite(sensitivity):
        raise IsfError(f"gate sensitivity of {sensitivity} Hz/V")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise IsfError("gate densities must be finite and not negative")
    return sensitivity ** 2 * density / (2 * offsets ** 2)


def group_baseband(common, s_groups):
    """{source: baseband term} of each source alone, as weighted_terms forms it.

    common is the common-mode ISF at the held phases, s_groups maps a source (a device or a group
    taken as one) to its common-mode densities at each offset (phases along the first axis).
    """
    common = np.asarray(common, dtype=float)
    if not s_groups:
        raise IsfError("no device groups")
    result = {}
    for name, density in s_groups.items():
        density = np.asarray(density, dtype=float)
        if density.ndim != 2 or density.shape[0] != common.size:
            raise IsfError(f"group {name}: baseband densities need one row a phase")
        if np.any(~np.isfinite(density)) or np.any(density < 0):
            raise IsfError(f"group {name}: densities must be finite and not negative")
        result[name] = np.mean(common[:, None] * np.sqrt(density), axis=0) ** 2
    return result


# KICK RUN

def coil_inductance():
    text = (ROOT / "benches" / "coil.sp").read_text()
    match = re.search(r"lcoil\s*=\s*([0-9.]+)n", text)
    if match is None:
        raise IsfError("no lcoil in benches/coil.sp")
    return float(match.group(1)) * 1e-9


def tank_run(vdd, step, stop, raw_name, probes=()):
    """The tail of a VCO deck: start, a trapezoidal transient at the fixed step (text) to stop,
    and the tank with any probes written to raw_name."""
    vectors = " ".join(["v(tankp)", "v(tankn)", *probes])
    return [
        vco.start_ic(vdd),
        ".options method=trap",
        vco.SOLVER,
        f".save {vectors}",
        f".tran {step} {stop:.4e} 0 {step}",
        "",
        ".control",
        "run",
        "set filetype=binary",
        f"write {raw_name} {vectors}",
        ".endc",
        ".end",
        "",
    ]


def kick_deck(header, netlist, vdd, code, vtune, times, charges, f_hz, raw_name):
    """The VCO bench's deck with the kicks and 200 steps a cycle, writing the tank."""
    step = 1 / (f_hz * STEPS_PER_CYCLE)
    stop = times[-1] + (RECOVERY + POST + 2) / f_hz
    points = ["0 0"]
    for t, q in zip(times, charges):
        points += [f"{t - KICK_WIDTH / 2:.9e} 0", f"{t:.9e} {2 * q / KICK_WIDTH:.6e}",
                   f"{t + KICK_WIDTH / 2:.9e} 0"]
    return "\n".join([
        *vco.head(f"piafrac vco kicks band {code} vtune {vtune:.6f}", header, netlist, vdd, code,
                  "* vtune through the output section of the loop filter", f"{vtune:.6f}"),
        *vco.load_lines(),
        "",
        "* KICKS",
        "* charge triangles into tankp",
        "ikick 0 tankp pwl(" + " ".join(points) + ")",
        "",
        *tank_run(vdd, f"{step:.4e}", stop, raw_name),
    ])


def push_deck(header, netlist, vdd, code, vtune, current, raw_name, reference=0.0):
    """The VCO bench's deck with a static current into each tank node and a static step of the
    mirror's reference current, writing the tank and the tail's gate."""
    stop = PUSH_SETTLE + PUSH_WINDOW
    return "\n".join([
        *vco.head(f"piafrac vco pushed band {code} vtune {vtune:.6f}", header, netlist, vdd, code,
                  "* vtune through the output section of the loop filter", f"{vtune:.6f}"),
        *vco.load_lines(),
        "",
        "* COMMON-MODE CURRENT",
        f"ipushp 0 tankp dc {current:.4e}",
        f"ipushn 0 tankn dc {current:.4e}",
        "",
        "* REFERENCE STEP",
        f"ireference 0 ib_vco dc {reference:.4e}",
        "",
        *tank_run(vdd, f"{vco.MAX_STEP:.3e}", stop, raw_name, probes=(f"v({TAIL_GATE})",)),
    ])


def window_frequency(crossings, start, stop):
    """Frequency from a straight line through the crossings between start and stop."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 8:
        raise IsfError(f"{inside.size} crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1 / period


def pushed_frequency(header, netlist, vdd, code, vtune, current, work, reference=0.0):
    """(frequency, mean tail gate voltage) over the window of a static run."""
    name = (f"push{round(current * 1e9):+07d}n" if not reference
            else f"reference{round(reference * 1e9):+07d}n")
    (work / f"{name}.raw").unlink(missing_ok=True)
    run(push_deck(header, netlist, vdd, code, vtune, current, f"{name}.raw", reference), work, name)
    gate = f"v({TAIL_GATE})"
    trace = raw.read_raw(work / f"{name}.raw", ["v(tankp)", "v(tankn)", gate])
    vd = trace["v(tankp)"] - trace["v(tankn)"]
    window = (trace["time"] >= PUSH_SETTLE) & (trace["time"] <= PUSH_SETTLE + PUSH_WINDOW)
    if np.ptp(vd[trace["time"] >= PUSH_SETTLE]) < 0.2:
        raise IsfError(f"{name}: the oscillator did not start")
    crossings = phase.rising_edges(trace["time"], vd, 0.0)
    return (window_frequency(crossings, PUSH_SETTLE, PUSH_SETTLE + PUSH_WINDOW),
            float(np.mean(trace[gate][window])))


def held_points(time, tankp, tankn, crossings, before, count=NOISE_PHASES):
    """Tank voltages at count evenly spread phases of the last whole cycle before time before."""
    last = int(np.searchsorted(crossings, before)) - 2
    if last < 0:
        raise IsfError("no whole cycle before the first kick")
    start, stop = crossings[last], crossings[last + 1]
    times = start + (stop - start) * np.arange(count) / count
    return (2 * np.pi * np.arange(count) / count, np.interp(times, time, tankp),
            np.interp(times, time, tankn))


def tank_swing(time, tankp, tankn, crossings, before, cycles=PRE):
    """Differential peak voltage over the cycles before time before."""
    last = int(np.searchsorted(crossings, before)) - 1
    if last - cycles < 0:
        raise IsfError("too few cycles before the first kick")
    window = (time >= crossings[last - cycles]) & (time < crossings[last])
    vd = tankp[window] - tankn[window]
    return float((vd.max() - vd.min()) / 2)


# NOISE RUN

def noise_frequencies(offsets, f0):
    low = 10 ** math.floor(math.log10(min(offsets)) + 1e-9)
    high = 10 ** math.ceil(math.log10(max(max(offsets), 2 * f0)) - 1e-9)
    return low, high


def noise_deck(header, netlist, vdd, code, vtune, held, low, high):
    """The core, bank, loads and bias with the tank held, the coil on its own held pair, and a run
    with the tail's gate as output.

    The loads are those of the kick run. vtune comes from an ideal source, because the loop
    filter's noise is budgeted on its own.
    """
    bits = [(code >> k) & 1 for k in range(4)]
    _, tankp, tankn = held
    runs = []
    for k, (vp, vn) in enumerate(zip(tankp, tankn)):
        runs += [f"alter vholdp dc={vp:.6f}", f"alter vholdn dc={vn:.6f}", "op",
                 "let ibias = i(vbiassense)", f'echo "held {k} $&ibias"']
        # each noise run adds a spectrum plot and an integrated one; the common-mode run keeps
        # every device's contribution (a summary every point), for the baseband groups
        runs += [f"noise v(sensediff) vholdp dec {NOISE_PER_DECADE} {low:.4e} {high:.4e}",
                 f"print noise{4 * k + 1}.onoise_spectrum > held{k:02d}_diff.txt",
                 f"noise v(sensecm) vholdp dec {NOISE_PER_DECADE} {low:.4e} {high:.4e} 1",
                 f"setplot noise{4 * k + 3}", f"write held{k:02d}_cm.raw"]
    coil_plot = 4 * len(tankp) + 1
    gate_plot = coil_plot + 2
    return "\n".join([
        f"piafrac vco held noise band {code} vtune {vtune:.6f}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/coil.sp",
        "",
        "* SUPPLY AND STATIC CONTROLS",
        f"vdd vdd 0 {vdd}",
        "ren en vdd 1k",
        "* preset low: the tail filter as in lock",
        "rpreset preset 0 1k",
        *[f"rband{k} b{k} {'vdd' if bit else '0'} 1k" for k, bit in enumerate(bits)],
        f"vtune vtune 0 {vtune:.6f}",
        "",
        "* OSCILLATOR WITH THE TANK HELD",
        "xcore tankp tankn ib_core en preset vdd 0 vco_core",
        "xtune tankp tankn vtune b0 b1 b2 b3 vdd 0 vco_tune",
        "vbiassense ib_vco ib_core 0",
        "vholdp tankp 0 dc 0 ac 1",
        "vholdn tankn 0 dc 0",
        "* half the difference and half the sum of the held currents, 1 V a A",
        "hdiffp diffp 0 vholdp 0.5",
        "hdiff sensediff diffp vholdn -0.5",
        "hcmp cmp 0 vholdp 0.5",
        "hcm sensecm cmp vholdn 0.5",
        "",
        "* LOADS",
        *vco.load_lines(),
        "",
        "* COIL ON ITS OWN",
        "xcoilheld coilp coiln 0 coil coil_q={coil_q}",
        f"vcoilp coilp 0 dc {vdd / 2:.4f} ac 1",
        f"vcoiln coiln 0 dc {vdd / 2:.4f}",
        "hcoilp coilsensep 0 vcoilp 0.5",
        "hcoil coilsense coilsensep vcoiln -0.5",
        "",
        "* KLU breaks .noise",
        ".options sparse",
        ".control",
        "set filetype=ascii",
        *runs,
        f"noise v(coilsense) vcoilp dec {NOISE_PER_DECADE} {low:.4e} {high:.4e}",
        f"print noise{coil_plot}.onoise_spectrum > coil.txt",
        "* the tail's gate at the last held point, every device's contribution kept",
        f"noise v({GATE_NODE}) vholdp dec {NOISE_PER_DECADE} {low:.4e} {high:.4e} 1",
        f"setplot noise{gate_plot}",
        "write gate.raw",
        ".endc",
        ".end",
        "",
    ])


def check_bias(log, count):
    """The bias current at every held point, from the echoed lines; fails if one did not start."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] != "held":
            continue
        try:
            found[int(fields[1])] = float(fields[2])
        except ValueError:
            raise IsfError(f"garbled line {line.strip()!r}") from None
    if sorted(found) != list(range(count)):
        raise IsfError(f"bias currents for held points {sorted(found)}, expected 0 to {count - 1}")
    low = [k for k, current in found.items() if not abs(current) >= BIAS_STARTED]
    if low:
        raise IsfError(f"the bias did not start at held points {low}")
    return np.array([found[k] for k in range(count)])


def read_spectrum(path):
    """(frequency, density in A^2/Hz) from an ngspice print of onoise_spectrum (A/sqrt(Hz))."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise IsfError(f"{path}: no such noise print") from None
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit():
            continue
        try:
            frequency, density = float(fields[1]), float(fields[2])
        except ValueError:
            raise IsfError(f"{path}: garbled line {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density) and frequency > 0 and density >= 0):
            raise IsfError(f"{path}: bad values in {line.strip()!r}")
        rows.append((frequency, density ** 2))
    if len(rows) < 2:
        raise IsfError(f"{path}: {len(rows)} noise points")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0):
        raise IsfError(f"{path}: frequencies do not increase")
    return frequency, density


def at_frequencies(spectrum, frequencies):
    """Density at each frequency, interpolated in log-log; outside the sweep is an error."""
    f, s = spectrum
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies < f[0] * (1 - 1e-9)) or np.any(frequencies > f[-1] * (1 + 1e-9)):
        raise IsfError(f"noise wanted outside the sweep {f[0]:.3g} to {f[-1]:.3g} Hz")
    floor = max(s.max() * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(frequencies), np.log(f), np.log(np.maximum(s, floor))))


# ENTRY POINT

def vco_phase_noise(header, netlist, vdd, code, vtune, work, offsets_hz):
    """Free-running VCO phase noise at one band and vtune, an estimate from the ISF and held noise.

    Returns offsets_hz, l_dbc_hz, f0_hz, isf_rms (of the differential ISF), isf_dc (of the
    common-mode ISF, from the static pushing), qmax_c, kicks, noise_a2_hz (the differential
    density that, with isf_rms, gives the white part), l_baseband_dbc_hz (the slow part: the held
    common-mode term of every device off the tail path, and the tail path's gate noise through the
    gate sensitivity), l_groups_dbc_hz (what each of BASEBAND_GROUPS alone gives, the tail path's
    through the gate and the rest through the held runs; l_groups_held_dbc_hz has the held reading
    of every group), cpu_s and the working figures.
    """
    work = Path(work)
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise IsfError("offsets must be a non-empty list of positive frequencies")
    start = child_cpu_seconds()

    # COMMON-MODE PUSHING, WHICH ALSO PLANS THE KICKS
    f_free, gate_free = pushed_frequency(header, netlist, vdd, code, vtune, 0.0, work)
    f_pushed, _ = pushed_frequency(header, netlist, vdd, code, vtune, PUSH_CURRENT, work)

    # TAIL GATE SENSITIVITY
    f_step, gate_step = pushed_frequency(header, netlist, vdd, code, vtune, 0.0, work, REFERENCE_STEP)
    sensitivity = gate_sensitivity(f_free, f_step, gate_free, gate_step)

    # KICKS
    times, charges = kick_plan(f_free)
    (work / "kicks.raw").unlink(missing_ok=True)
    run(kick_deck(header, netlist, vdd, code, vtune, times, charges, f_free, "kicks.raw"), work, "kicks")
    trace = raw.read_raw(work / "kicks.raw", ["v(tankp)", "v(tankn)"])
    time, tankp, tankn = trace["time"], trace["v(tankp)"], trace["v(tankn)"]
    crossings = phase.rising_edges(time, tankp - tankn, 0.0)
    thetas, steps, periods = phase_steps(crossings, times)
    f0 = 1 / float(np.median(periods))
    v_peak = tank_swing(time, tankp, tankn, crossings, times[0])
    if v_peak < 0.1:
        raise IsfError(f"differential swing {v_peak:.3f} V: the oscillator did not start")
    c_tank = 1 / ((2 * np.pi * f0) ** 2 * coil_inductance())
    qmax = c_tank * v_peak
    gamma = steps * qmax / charges

    # FIT AND LINEARITY
    small = charges == KICK_CHARGE
    node = fourier_fit(thetas[small], gamma[small])
    residual = gamma[small] - fourier_eval(node, thetas[small])
    large_error = gamma[~small] - fourier_eval(node, thetas[~small])
    peak = float(np.max(np.abs(fourier_eval(node, np.linspace(0, 2 * np.pi, 360)))))
    linearity = float(np.max(np.abs(large_error)) / peak)
    if linearity > LINEARITY_LIMIT:
        raise IsfError(f"kicks of twice the charge read an ISF off by {linearity:.1%} of its peak: "
                       f"the kicks are not small")
    differential, common = split_modes(node)
    _, isf_rms = isf_dc_rms(differential)
    isf_dc_kicks = float(common[0])
    common[0] = pushing_dc(f_free, f_pushed, PUSH_CURRENT, qmax)
    isf_dc, common_rms = isf_dc_rms(common)

    # HELD NOISE
    held = held_points(time, tankp, tankn, crossings, times[0])
    low, high = noise_frequencies(offsets, f0)
    for stale in [*work.glob("held*.txt"), *work.glob("held*.raw"), work / "coil.txt", work / "gate.raw"]:
        stale.unlink(missing_ok=True)
    log = run(noise_deck(header, netlist, vdd, code, vtune, held, low, high), work, "held")
    bias_currents = check_bias(log, len(held[0]))
    s_diff, s_cm, s_cm_baseband = [], [], []
    s_groups = {name: [] for name in BASEBAND_GROUPS}
    s_devices = {}
    for k in range(len(held[0])):
        s_diff.append(at_frequencies(read_spectrum(work / f"held{k:02d}_diff.txt"), f0)[0])
        frequency, columns = read_noise(work / f"held{k:02d}_cm.raw")
        spectrum = (frequency, columns["onoise_spectrum"] ** 2)
        s_cm.append(at_frequencies(spectrum, f0)[0])
        s_cm_baseband.append(at_frequencies(spectrum, offsets))
        for name, density in grouped_psd(columns, BASEBAND_GROUPS).items():
            s_groups[name].append(at_frequencies((frequency, density), offsets))
        totals = device_totals(columns)
        if k and set(totals) != set(s_devices):
            raise IsfError(f"held point {k} lists other devices than held point 0")
        for path, density in totals.items():
            s_devices.setdefault(path, []).append(at_frequencies((frequency, density ** 2), offsets))
    s_coil = float(at_frequencies(read_spectrum(work / "coil.txt"), f0)[0])
    s_groups = {name: np.array(rows) for name, rows in s_groups.items()}

    # TAIL PATH AT THE GATE
    gate_f, gate_columns = read_noise(work / "gate.raw")
    s_gate = {name: at_frequencies((gate_f, density), offsets)
              for name, density in grouped_psd(gate_columns, GATE_GROUPS).items() if name != "other"}
    s_gate["tail_device"] = gate_referred(s_groups["tail_device"], s_groups["filter_resistor"],
                                          s_gate["filter_resistor"])
    tail = {name: gate_phase_noise(offsets, sensitivity, s_gate[name]) for name in TAIL_PATH}

    # HELD TERMS BY DEVICE
    # Devices are uncorrelated, so their slow terms add as powers, each device weighted by its own
    # noise-modulating function; the tail path's devices count through the gate instead.
    at_held = (fourier_eval(differential, held[0]), fourier_eval(common, held[0]))
    harmonic, _ = weighted_terms(*at_held, s_diff, s_cm, np.array(s_cm_baseband), s_coil)
    by_device = group_baseband(at_held[1], {path: np.array(rows) for path, rows in s_devices.items()})
    held_groups = {name: np.zeros(offsets.shape) for name in BASEBAND_GROUPS}
    for path, term in by_device.items():
        held_groups[group_of(path, BASEBAND_GROUPS)] += term
    baseband = sum(held_groups[name] for name in BASEBAND_GROUPS if name not in TAIL_PATH)
    scale = 2 * qmax ** 2 * (2 * np.pi * offsets) ** 2
    slow = baseband / scale + sum(tail.values())
    l_dbc_hz = 10 * np.log10(harmonic / scale + slow)
    l_groups = {name: 10 * np.log10(tail[name]) if name in tail
                else phase_noise(offsets, qmax, 0.0, held_groups[name]) for name in BASEBAND_GROUPS}
    coil_part = isf_rms ** 2 * s_coil

    return {
        "method": METHOD,
        "offsets_hz": offsets,
        "l_dbc_hz": l_dbc_hz,
        "f0_hz": f0,
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "isf_dc_kicks": isf_dc_kicks,
        "isf_cm_rms": common_rms,
        "pushing_hz_per_a": (f_pushed - f_free) / PUSH_CURRENT,
        "isf_node_coefficients": node,
        "isf_fit_residual": float(np.sqrt(np.mean(residual ** 2))),
        "linearity": linearity,
        "qmax_c": qmax,
        "v_peak": v_peak,
        "c_tank_f": c_tank,
        "kicks": int(times.size),
        "kick_charge_c": KICK_CHARGE,
        "noise_a2_hz": harmonic / isf_rms ** 2,
        "noise_diff_a2_hz": np.array(s_diff),
        "noise_cm_a2_hz": np.array(s_cm),
        "noise_coil_a2_hz": s_coil,
        "harmonic_a2_hz": harmonic,
        "baseband_a2_hz": baseband,
        "l_white_dbc_hz": phase_noise(offsets, qmax, harmonic),
        "l_coil_dbc_hz": phase_noise(offsets, qmax, coil_part),
        "l_baseband_dbc_hz": 10 * np.log10(slow),
        "l_groups_dbc_hz": l_groups,
        "l_groups_held_dbc_hz": {name: phase_noise(offsets, qmax, 0.0, term)
                                 for name, term in held_groups.items()},
        "noise_cm_groups_a2_hz": {name: np.mean(rows, axis=0) for name, rows in s_groups.items()},
        "noise_gate_v2_hz": s_gate,
        "gate_sensitivity_hz_per_v": sensitivity,
        "gate_step_v": gate_step - gate_free,
        "held_phases": held[0],
        "held_bias_a": bias_currents,
        "cpu_s": child_cpu_seconds() - start,
    }


def summary_lines(result):
    """Printable lines of a result, the first of which says that it is an estimate."""
    lines = [
        f"vco free-running phase noise, {result['method']}",
        f"f0 {result['f0_hz'] / 1e6:.2f} MHz, qmax {result['qmax_c'] * 1e12:.3f} pC "
        f"(C {result['c_tank_f'] * 1e12:.3f} pF, differential peak {result['v_peak']:.3f} V)",
        f"{result['kicks']} kicks of {result['kick_charge_c'] * 1e15:.0f} fC into tankp: differential ISF rms "
        f"{result['isf_rms']:.3f}, common-mode ISF DC {result['isf_dc']:.3f} from pushing "
        f"({result['isf_dc_kicks']:.3f} from the kicks), twice the charge within "
        f"{100 * result['linearity']:.1f}% of the ISF peak",
        f"white density {result['noise_a2_hz']:.3e} A^2/Hz with the coil's {result['noise_coil_a2_hz']:.3e}, "
        f"pushing {result['pushing_hz_per_a'] * 1e-9:.2f} kHz/uA into each node",
    ]
    for offset, total, white, baseband in zip(result["offsets_hz"], result["l_dbc_hz"],
                                              result["l_white_dbc_hz"], result["l_baseband_dbc_hz"]):
        lines.append(f"  {offset:10.3e} Hz  {total:8.2f} dBc/Hz  (white {white:8.2f}, "
                     f"common-mode baseband {baseband:8.2f})")
    lines.append(f"cpu {result['cpu_s']:.0f} s")
    return lines
