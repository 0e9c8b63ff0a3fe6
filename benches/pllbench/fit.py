import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from . import phase, pump, raw, vco
from .ngspice import bench_env, run, stdcell_include

ROOT = Path(__file__).resolve().parents[2]
CODES = vco.CODES

# VCO PLATEAUS
# A step of vtune is a 1 ns ramp through a 500 ohm source into the 0.5 pF of the loop's output
# section: with the 8 k of that section the step alone would take about 30 ns to settle. The
# varactor bias taps and diffusions move at start-up and after each step and recover with about
# 8 ns through their 10 k feeds, so each plateau is read from a restarted run (RESTARTED PLATEAUS).
PLATEAU_COUNT = 8
RAMP_TIME = 1e-9
TUNE_SOURCE_OHM = 500
PLATEAU_DRIFT = 1e-4

# SHARED VARACTOR CURVE
# The band code adds fixed capacitance across the tank and the varactors add the same
# vtune-dependent part in every band, so 1/f^2 at a vtune is the band's 1/f^2 at vdd/2 plus a
# varactor term. That term moves by a few percent from band to band with the tank's swing and the
# switches' own junctions, so it is measured over the window on four bands spread over the range
# and taken for the others by linear interpolation in 1/f^2 at vdd/2, which every band measures on
# its own plateau. Against whole-window runs of all 16 bands (merged bank, tt, one mismatch
# sample) the interpolated plateau points lie within 0.11 MHz and the gain within 0.9%; with
# bands 0, 8 and 15 alone, 0.2 MHz and 1.6%.
REFERENCE_BANDS = (0, 5, 10, 15)

# VCO PAST THE PUMP WINDOW
# Past the window the varactors run out of capacitance swing, and the model's gain falls from its
# value at the window's end by e every tail volts (model/vco.sv). The two reference bands that
# bracket the channels' bands are counted at each rail at both temperatures, restarted from the
# state at the nearer window end with vtune moved to the rail (rail_restart). The other bands take
# the varactor term at a rail as SHARED VARACTOR CURVE takes it at the window's ends, held at the
# nearer rail band outside them, and each band's width is the one whose tail passes through its
# rail point. Merged bank, tt, band 5: the restarts read 2496.26 and 2444.50 MHz at vdd and 0 V,
# where plateaus of their own in the settling run, each counted from its own restart, read
# 2496.35 and 2444.63 MHz, at about half the CPU; four cycles move them by 0.03 MHz from eight.
RAIL_BANDS = (5, 10)
RAIL_COUNT = 4
TUNE_NODE = "vtune"
TAIL_SIDES = ("low", "high")
TAIL_SHARE = (0.02, 0.98)    # of the straight tuning at the end's gain, over the distance to the rail

# TEMPERATURE
# The other end of the range from each corner's temperature, with the same process, supply and
# passives. Hot moves the bands down, by about 13.5 MHz from 27 C to 105 C at tt.
TEMP_LOW = -40.0
TEMP_HIGH = 105.0
TEMP_SHIFT_MIN = 5e6

# VCO START-UP
# The sequencer starts the VCO with en rising and preset high, so the runs start from en low and
# hold the bias cell's start, the tail gate's charge through the filter's bypass and the tank's
# growth. The VCO's start is the time from its reference current (ib_vco) reaching 90% of its
# final value to the tank reaching 90% of its settled swing; the model adds it to the bias cell's
# own start. The settled swing comes from the same oscillator started from its operating point
# with a 1 mV kick, which settles in 30 ns.
SWING_TIME = 30e-9
SWING_KICK = 0.0005
STARTUP_SHARE = 0.9
REFERENCE_SHARE = 0.9
GATE_SHARE = 0.01
STARTUP_EN_EDGE = 10e-9
STARTUP_FINAL_WINDOW = 10e-9
STARTUP_SETTLED = 0.002      # largest change of a final value over the last window
# The tank's run is the costly one, about 30 ps a step once it oscillates, so it ends soon after
# the tail gate has settled: a first run with the tank held by 50 ohm across it (its swing must
# stay under 10 mV) charges the gate alone at coarse steps, and the tank's run ends 40 ns after
# that run's gate is within 1%. In runs to 1 us after en the tank reached 90% of its swing 60 to
# 76 ns before the gate settled, at all three corners. The tank's run also halts where its swing
# first reaches STARTUP_SHARE of the settled swing, the last point that startup_times reads: at tt
# it then took 12,205 steps instead of 18,721 and gave the same 90% point.
HOLD_OHM = 50
HOLD_RUN = 1.5e-6
HOLD_MAX_STEP = 1e-9
HOLD_SWING = 0.01
STARTUP_MARGIN = 40e-9
# Until the tail conducts the tank holds only its seed, and steps of up to 100 ps serve; once the
# tank grows, ngspice's own error control takes about 30 ps steps. At tt (band 8) the 90% point
# came 7 ns later than in a run limited to 25 ps, which took twice the steps; a 1 ns limit holds
# the growth back and put it 90 ns late.
STARTUP_MAX_STEP = 100e-12
# A 0.1 uA current at the band's frequency between the tank nodes stands in for the noise that
# starts the oscillation: before the tail conducts it holds about 40 uV across the tank, near
# the tank's thermal level sqrt(kT/C) of about 50 uV. Ten times the seed moved the 90% point by
# 1 ns at tt, since the tail's slow approach to its current, not the growth, sets it.
STARTUP_SEED = 0.1e-6

# DIVIDER DELAY
DIVIDER_TIME = 38e-9
DIVIDER_WORD = 9

# BIAS START-UP
BIAS_EN_EDGE = 0.1e-6
BIAS_TIME = 4e-6
BIAS_SHARE = 0.9

# LOOP FILTER
FILTER_FREQUENCIES = (1e3, 30e3, 300e3, 1e6, 3e6, 10e6, 30e6, 100e6)

# PARAMETER NAMES
# A run that stays near lock (the loop bench's step runs) reads neither the VCO's fall-off nor the
# window comparator, and may leave those two groups out of its file (OPTIONAL).
PUMP_COMPLIANCE = [pump.compliance_name(kind, side, mv) for kind in ("up", "dn", "bleed")
                   for side in ("low", "high") for mv in pump.RAIL_MV]
VCO_TAILS = [f"{prefix}_tail_{side}_{code}" for prefix in ("vco", "vco_other") for side in TAIL_SIDES
             for code in range(CODES)]
WINDOW = ["win_lo_up_v", "win_lo_down_v", "win_hi_up_v", "win_hi_down_v", "win_lo_delay_s",
          "win_hi_delay_s"]
OPTIONAL = VCO_TAILS + WINDOW

REQUIRED = (["bias_start_s", "vco_start_s", "vco_vlow", "vco_vhigh"]
            + [f"vco_{k}_{code}" for code in range(CODES) for k in ("f0", "f1", "f2")]
            + [f"vco_other_{k}_{code}" for code in range(CODES) for k in ("f0", "f1", "f2")]
            + VCO_TAILS
            + ["div_delay_s", "pfd_reset_s", "lockerr_sample_s", "lockerr_lead_s",
               "cp_up_a", "cp_dn_a", "cp_bleed_a", "cp_q_offset_c"]
            + PUMP_COMPLIANCE
            + ["lf_r1", "lf_c1", "lf_c2", "lf_r3", "lf_c3", "lf_r_preset", "lf_v_preset"]
            + WINDOW
            + ["vdd"])


class FitError(RuntimeError):
    pass


class ParamsError(ValueError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def other_temperature(temp):
    """The far end of the temperature range: -40 C pairs with 105 C, and 27 C with 105 C."""
    return TEMP_LOW if temp >= TEMP_HIGH - 1 else TEMP_HIGH


# PARAMETER FILE

def _left_out(path, leave_out):
    leave_out = set(leave_out)
    if not leave_out <= set(OPTIONAL):
        raise ParamsError(f"{path}: {', '.join(sorted(leave_out - set(OPTIONAL))[:5])} cannot be left out")
    return leave_out


def write_params(path, params, leave_out=()):
    """The parameter file of params, every name of REQUIRED but those of OPTIONAL in leave_out."""
    leave_out = _left_out(path, leave_out)
    missing = [name for name in REQUIRED if name not in params and name not in leave_out]
    if missing:
        raise ParamsError(f"{path}: no value for {', '.join(missing[:5])}")
    unknown = [name for name in params if name not in REQUIRED or name in leave_out]
    if unknown:
        raise ParamsError(f"{path}: unknown names {', '.join(unknown[:5])}")
    lines = ["# piafrac model parameters, SI units, fitted at one corner"]
    for name in REQUIRED:
        if name in leave_out:
            continue
        value = float(params[name])
        if not math.isfinite(value):
            raise ParamsError(f"{path}: {name} is {value}")
        lines.append(f"{name} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, leave_out=()):
    path = Path(path)
    leave_out = _left_out(path, leave_out)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParamsError(f"{path}: no such parameter file") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 2:
            raise ParamsError(f"{path}:{number}: expected 'name value', got {stripped!r}")
        name, value = fields
        if name not in REQUIRED or name in leave_out:
            raise ParamsError(f"{path}:{number}: unknown name {name!r}")
        if name in params:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise ParamsError(f"{path}:{number}: {name} value {value!r} is not a number") from None
        if not math.isfinite(params[name]):
            raise ParamsError(f"{path}:{number}: {name} value {value!r} is not finite")
    missing = [name for name in REQUIRED if name not in params and name not in leave_out]
    if missing:
        raise ParamsError(f"{path}: no value for {', '.join(missing[:5])}"
                          + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return params


# VCO CURVES

def plateau_points(vdd):
    low, high = vco.window(vdd)
    return [low, vdd / 2, high]


def counted_run(times, count):
    """The end of a counting deck: the tank saved on the VCO bench's step up to the end of the
    last window in times, then the measures of count_lines."""
    return [
        ".options method=trap",
        ".save v(tankp) v(tankn)",
        f".tran {vco.MAX_STEP:.3e} {times[-1][1]:.4e} 0 {vco.MAX_STEP:.3e}",
        "",
        ".control",
        "run",
        *count_lines(times, count),
        ".endc",
        ".end",
        "",
    ]


def count_lines(times, count=PLATEAU_COUNT):
    """Measures of the control section: count cycles of each plateau from its start, its two
    half-window spans echoed in ps, and the tank's swing from the first start to the last end.
    ngspice prints six digits, which limit crossing times near 80 ns to 0.1 ps, so the spans are
    echoed instead (10 fs)."""
    half = count // 2
    measures = []
    for k, (start, _) in enumerate(times):
        measures += [f"meas tran p{k}first when v(tankp)=v(tankn) rise=1 td={start:.4e}",
                     f"meas tran p{k}middle when v(tankp)=v(tankn) rise={1 + half} td={start:.4e}",
                     f"meas tran p{k}last when v(tankp)=v(tankn) rise={1 + count} td={start:.4e}"]
    echoes = []
    for k in range(len(times)):
        echoes += [f"let early = (p{k}middle - p{k}first) * 1e12",
                   f"let late = (p{k}last - p{k}middle) * 1e12",
                   f'echo "plateau {k} $&early $&late"']
    return [*measures, f"meas tran swing pp v(tankp) from={times[0][0]:.4e} to={times[-1][1]:.4e}",
            *echoes, 'echo "tankswing $&swing"']


def plateau_frequencies(log, count=PLATEAU_COUNT, plateaus=3):
    """Frequency of each plateau from its echoed half-window spans (ps); raises if one is still
    drifting."""
    spans = {}
    swing = None
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("plateau", "tankswing"):
            continue
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError:
            raise FitError(f"garbled line {line.strip()!r}") from None
        if fields[0] == "tankswing" and len(values) == 1:
            swing = values[0]
        elif fields[0] == "plateau" and len(values) == 3 and values[0] in range(plateaus):
            spans[int(values[0])] = values[1:]
        else:
            raise FitError(f"garbled line {line.strip()!r}")
    if swing is None or sorted(spans) != list(range(plateaus)):
        raise FitError(f"the log holds plateaus {sorted(spans)} and "
                       f"{'a' if swing is not None else 'no'} swing, expected plateaus 0 to "
                       f"{plateaus - 1} and a swing")
    if swing < 0.1:
        raise FitError(f"tank swing {swing:.3f} V, the oscillator did not start")
    frequencies = []
    half = count // 2
    for k in range(plateaus):
        early, late = (span * 1e-12 for span in spans[k])
        if not (early > 0 and late > 0):
            raise FitError(f"plateau {k}: spans of {early:.3e} s and {late:.3e} s")
        f = count / (early + late)
        drift = ((count - half) / late - half / early) / f
        if abs(drift) > PLATEAU_DRIFT:
            raise FitError(f"plateau {k} still drifts by {drift * f / 1e6:.3f} MHz between its halves")
        frequencies.append(f)
    return frequencies


# RESTARTED PLATEAUS
# The model bench's plateaus come from two short runs instead. In steady state the cycle mean of
# every net inside vco_tune equals its DC value, since each reaches the rest of the circuit only
# through capacitors and its linear feeds. A settling run brings the tank to its swing on each
# plateau, and its state at the last peak of the coil current before the plateau ends, with those
# nets shifted so that their cycle means sit at their DC values (the run's own values at time 0),
# starts a count run that counts after RESTART_SETTLE. At that peak the coil's voltage is zero, so
# the operating point under .ic gives the coil its current. Only the reference bands have settling
# runs; the others restart from the reference states at vdd/2 (interpolated_state). Merged bank,
# tt, against runs to 70 ns: reference plateaus read within 0.08 MHz and bands 7 and 8 restarted
# from bands 5 and 10 within 0.12 MHz, where a plateau read 30 ns after the plain start lay 0.1 to
# 0.2 MHz low; a restart without the shift still drifted by 0.3 MHz.
RESTART_FIRST = 6e-9        # first plateau of the settling run, from the plain start
RESTART_NEXT = 4e-9         # each later plateau, from its step
RESTART_SETTLE = 2e-9       # from the restart to the count
RESTART_CYCLES = 2          # cycles in each mean, one period of the first divider cell
COIL_MID = "xcoil.mid"      # between the coil's inductance and its series resistance
TUNE_NETS = "xvco.xtune."
BANK_NET = re.compile(r"xvco\.xtune\.(dp|dn|bb)(\d)")
SOURCE_NETS = ("vdd", "vtunesrc")


class Restart(NamedTuple):
    state: dict             # node to volts at the restart
    period: float           # s, of the tank at the restart


def restart_ends(plateaus):
    """End of each plateau of the settling run (s); each later plateau's ramp starts there."""
    return [RESTART_FIRST + k * RESTART_NEXT for k in range(plateaus)]


def settling_deck(header, netlist, vdd, code, points, temp=None, raw_name="settling.raw"):
    """Free-running VCO, loaded as in the loop, from the plain start through points, each held
    until its end in restart_ends, with every vector written for restart_states."""
    points = list(points)
    ends = restart_ends(len(points))
    pairs = [(0.0, points[0])]
    for k in range(1, len(points)):
        pairs += [(ends[k - 1], points[k - 1]), (ends[k - 1] + RAMP_TIME, points[k])]
    pwl = " ".join(f"{t:.4e} {v:.6f}" for t, v in pairs)
    lines = [
        *vco.head(f"piafrac vco settling run band {code}", header, netlist, vdd, code,
                  "* vtune plateaus into the output section's capacitor", f"pwl({pwl})",
                  TUNE_SOURCE_OHM, temp),
        *vco.load_lines(),
        "",
        vco.start_ic(vdd),
        f".ic v(vtune)={points[0]:.4f}",
        ".options method=trap",
        ".save all",
        f".tran {vco.MAX_STEP:.3e} {ends[-1]:.4e} 0 {vco.MAX_STEP:.3e}",
        "",
        ".control",
        "run",
        "set filetype=binary",
        f"write {raw_name}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _cycle_mean(time, values, start, end):
    """Mean of values from start to end (s), from the integral between the samples."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    return float((np.interp(end, time, integral) - np.interp(start, time, integral)) / (end - start))


def restart_states(trace, ends, cycles=RESTART_CYCLES):
    """For each plateau ending at ends (s), a Restart: the node voltages at the last peak of the
    coil current before it, each net inside vco_tune shifted by its value at time 0 less its cycle
    mean at that peak, and the period over the last cycles. The mean is taken over the last cycles
    and carried forward by its change from the cycles before.

    trace maps 'time' and every v(node) of the settling run to arrays.
    """
    try:
        time, tankp, mid = (np.asarray(trace[name], dtype=float)
                            for name in ("time", "v(tankp)", f"v({COIL_MID})"))
    except KeyError as error:
        raise FitError(f"the settling run holds no {error.args[0]}") from None
    coil = tankp - mid
    falls = np.flatnonzero((coil[:-1] > 0) & (coil[1:] <= 0))
    crossings = time[falls] + coil[falls] / (coil[falls] - coil[falls + 1]) * (time[falls + 1] - time[falls])
    states = []
    begin = 0.0
    for end in ends:
        inside = np.flatnonzero((crossings > begin) & (crossings < end))
        if inside.size < 2 * cycles + 1:
            raise FitError(f"the settling run shows {inside.size} peaks of the coil current from "
                           f"{begin * 1e9:.1f} to {end * 1e9:.1f} ns, fewer than {2 * cycles + 1}")
        k = falls[inside[-1]]
        share = coil[k] / (coil[k] - coil[k + 1])
        at, middle, early = (crossings[inside[-1 - n * cycles]] for n in range(3))
        state, shifted = {}, 0
        for name, values in trace.items():
            if not (name.startswith("v(") and name.endswith(")")) or name.startswith("v(n.") or "#" in name:
                continue
            node = name[2:-1]
            if node in SOURCE_NETS or node == COIL_MID:
                continue
            values = np.asarray(values, dtype=float)
            value = values[k] + share * (values[k + 1] - values[k])
            if node.startswith(TUNE_NETS) and "." not in node[len(TUNE_NETS):]:
                last = _cycle_mean(time, values, middle, at)
                before = _cycle_mean(time, values, early, middle)
                value += values[0] - (last + (last - before) / 2)
                shifted += 1
            state[node] = float(value)
        if not shifted:
            raise FitError("the settling run holds no net of vco_tune")
        states.append(Restart(state, float((at - middle) / cycles)))
        begin = end
    return states


def count_deck(header, netlist, vdd, code, vtune, restart, temp=None, count=PLATEAU_COUNT):
    """The settling deck's oscillator and loads with vtune held, restarted from a Restart,
    counting from RESTART_SETTLE as a plateau of plateau_frequencies. The run ends two of the
    restart's periods after the count's last edge would come, at the latest."""
    times = [(RESTART_SETTLE, RESTART_SETTLE + (count + 2) * restart.period)]
    lines = [
        *vco.head(f"piafrac vco count band {code}", header, netlist, vdd, code,
                  "* vtune held at its plateau", f"{vtune:.6f}", TUNE_SOURCE_OHM, temp),
        *vco.load_lines(),
        "",
        "* STATE OF THE SETTLING RUN",
        *(f".ic v({node})={value:.7f}" for node, value in restart.state.items()),
        *counted_run(times, count),
    ]
    return "\n".join(lines)


def _checked(log, temp, what):
    if abs(temperature_of(log) - temp) > 1e-6:
        raise FitError(f"{what}: ngspice ran at {temperature_of(log):g} C, not {temp:g} C")
    return log


def count_frequency(header, netlist, vdd, code, vtune, restart, work, name, temp, override=False):
    """Frequency of the count run from a Restart at vtune."""
    log = run(count_deck(header, netlist, vdd, code, vtune, restart, temp if override else None), work,
              name)
    return plateau_frequencies(_checked(log, temp, name), plateaus=1)[0]


def settled_restarts(header, netlist, vdd, code, points, work, temp, override=False):
    """Restarts of a band at points (V), from one settling run through them (RESTARTED
    PLATEAUS); its waveform is deleted once read."""
    work = Path(work)
    name = f"band{code:02d}_t{temp:g}"
    raw_name = f"{name}_settling.raw"
    log = run(settling_deck(header, netlist, vdd, code, points, temp if override else None, raw_name),
              work, f"{name}_settling")
    _checked(log, temp, f"{name}_settling")
    states = restart_states(raw.read_raw(work / raw_name), restart_ends(len(points)))
    (work / raw_name).unlink()
    return states


def reference_curve(header, netlist, vdd, code, work, temp, override=False):
    """A reference band over the window: (frequencies, Restarts) at the plateau points,
    from a settling run and one count run a plateau (RESTARTED PLATEAUS)."""
    work = Path(work)
    points = plateau_points(vdd)
    name = f"band{code:02d}_t{temp:g}"
    states = settled_restarts(header, netlist, vdd, code, points, work, temp, override)
    frequencies = [count_frequency(header, netlist, vdd, code, vtune, restart, work, f"{name}_count{k}",
                                   temp, override)
                   for k, (vtune, restart) in enumerate(zip(points, states))]
    return frequencies, states


def rail_restart(restart, vtune):
    """A Restart at a window end moved to vtune: the state with the tuning node at vtune. Every
    other net keeps its value, since none of their DC values depends on vtune (the varactor
    gates carry no current), and the tank takes its new frequency at once."""
    if TUNE_NODE not in restart.state:
        raise FitError(f"the restart state holds no {TUNE_NODE}")
    return Restart({**restart.state, TUNE_NODE: float(vtune)}, restart.period)


def rail_frequencies(header, netlist, vdd, code, states, work, temp, override=False):
    """(f at 0 V, f at vdd) of a rail band, each counted over RAIL_COUNT cycles from the restart of
    the nearer window end (states: the reference band's Restarts at the plateau points) with
    vtune held at the rail."""
    frequencies = []
    for side, restart, vtune in (("low", states[0], 0.0), ("high", states[-1], vdd)):
        name = f"rail{code:02d}_t{temp:g}_{side}"
        log = run(count_deck(header, netlist, vdd, code, vtune, rail_restart(restart, vtune),
                             temp if override else None, count=RAIL_COUNT), work, name)
        frequencies.append(plateau_frequencies(_checked(log, temp, name), count=RAIL_COUNT, plateaus=1)[0])
    return tuple(frequencies)


def interpolated_restart(code, references):
    """Restart of a band at a plateau point from those of the reference bands at the same point
    (code to Restart): the state of interpolated_state and the period interpolated as its
    voltages are."""
    codes = sorted(references)
    low = max((c for c in codes if c <= code), default=None)
    high = min((c for c in codes if c >= code), default=None)
    if low is None or high is None:
        raise FitError(f"band {code} lies outside the reference bands {codes}")
    share = 0.0 if high == low else (code - low) / (high - low)
    period = (1 - share) * references[low].period + share * references[high].period
    return Restart(interpolated_state(code, {c: r.state for c, r in references.items()}), period)


def interpolated_state(code, references):
    """Restart state of a band at a plateau point from those of the reference bands at the same
    point (code to state): each node's voltage interpolated linearly in the code between the
    references on either side. The
    switch nets of each bank bit come from the nearest reference whose bit is set alike, since
    the bit's switch, not the code, sets how they swing."""
    codes = sorted(references)
    below = [c for c in codes if c <= code]
    above = [c for c in codes if c >= code]
    if not below or not above:
        raise FitError(f"band {code} lies outside the reference bands {codes}")
    low, high = below[-1], above[0]
    share = 0.0 if high == low else (code - low) / (high - low)
    state = {}
    for node, value in references[low].items():
        if node not in references[high]:
            raise FitError(f"node {node} is in the state of band {low}, not of band {high}")
        bit = BANK_NET.fullmatch(node)
        if bit is None:
            state[node] = (1 - share) * value + share * references[high][node]
            continue
        k = int(bit.group(2))
        alike = [c for c in codes if (c >> k) & 1 == (code >> k) & 1]
        if not alike:
            raise FitError(f"no reference band sets bit {k} as band {code} does")
        state[node] = references[min(alike, key=lambda c: (abs(c - code), c))][node]
    return state


# VCO BENCH CURVES
# The VCO bench's tuning curves come from restarted plateaus too, every band and point counted on
# its own at its own bank code. The reference bands' settling runs go through the five points of
# the fine curve, so that every point a band may need has a state: the end bands and the band
# nearest 2.44 GHz count all five, the others the window's ends and vdd/2 (fine points 0, 2 and
# 4). The reference bands count from their own states, the others from states interpolated
# between the reference bands on either side at the same point. Runs from the plain start,
# counted after 10 ns, read low since the varactor diffusions recover from the start through
# their 10 k feeds, and their 54 runs took 105,084 of the bench's 143,814 steps. Extracted bank,
# tt: the 4 settling and 54 count runs take 52,915 steps, and against plain starts counted over
# 64 cycles after 80 ns, bands 2, 7, 8 and 13 (interpolated, ten points) read within 0.06 MHz,
# where the runs from the plain start read 1.6 to 2.3 MHz low.
CURVE_JOBS = 2          # runs at a time, as the tail runs take them


def curve_indices(vdd, fine, ends=None):
    """Indices into the fine curve's points (vco.curve_points) of a curve's points."""
    every = vco.curve_points(vdd, True, ends)
    indices = []
    for v in vco.curve_points(vdd, fine, ends):
        match = np.flatnonzero(np.isclose(every, v, rtol=0, atol=1e-9))
        if match.size != 1:
            raise FitError(f"vtune {v:.4f} V is not one of the fine curve's points")
        indices.append(int(match[0]))
    return indices


def tuning_curves(header, netlist, vdd, temp, work, fine_codes=(0, CODES - 1), jobs=CURVE_JOBS,
                  ends=None):
    """Frequencies of every band from end to end (the pump window unless ends are given),
    {code: (vtunes, frequencies)}, from restarted plateaus (VCO BENCH CURVES), jobs runs at a time.

    The bands of fine_codes and the band nearest 2.44 GHz at vdd/2 get the five points of the fine
    curve, the others three. temp (C) is the corner's, which every log must state.
    """
    work = Path(work)
    points = vco.curve_points(vdd, True, ends)
    coarse = curve_indices(vdd, False, ends)
    fine = curve_indices(vdd, True, ends)
    if not set(fine_codes) <= set(range(CODES)):
        raise FitError(f"fine bands {sorted(fine_codes)} outside 0 to {CODES - 1}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        settling = {code: pool.submit(settled_restarts, header, netlist, vdd, code, points, work, temp)
                    for code in REFERENCE_BANDS}
        states = {code: job.result() for code, job in settling.items()}

        def restart(code, k):
            if code in states:
                return states[code][k]
            return interpolated_restart(code, {c: restarts[k] for c, restarts in states.items()})

        def counts(code, indices):
            return {k: pool.submit(count_frequency, header, netlist, vdd, code, points[k], restart(code, k),
                                   work, f"band{code:02d}_t{temp:g}_p{k}_count", temp)
                    for k in indices}

        jobs_by_band = {code: counts(code, fine if code in fine_codes else coarse) for code in range(CODES)}
        found = {code: {k: job.result() for k, job in band.items()} for code, band in jobs_by_band.items()}

        def curve(code):
            indices = sorted(found[code])
            return (np.array([points[k] for k in indices]), np.array([found[code][k] for k in indices]))

        curves = {code: curve(code) for code in range(CODES)}
        near = vco.nearest_band(curves, vdd)
        more = counts(near, [k for k in fine if k not in found[near]])
        found[near].update({k: job.result() for k, job in more.items()})
        curves[near] = curve(near)
    return curves


def shared_curves(middles, references):
    """Every band's frequencies at the three plateau points from its own frequency at vdd/2 and
    the whole-window runs of the reference bands (SHARED VARACTOR CURVE).

    middles maps each code to its frequency at vdd/2; references maps each reference code to its
    three frequencies. A band outside the references' span of 1/f^2 at vdd/2 raises.
    """
    if len(references) < 2:
        raise FitError("the shared varactor curve needs two reference bands or more")
    rows = []
    for code, (low, middle, high) in references.items():
        if not low < middle < high:
            raise FitError(f"reference band {code} does not rise with vtune")
        rows.append((middle ** -2, low ** -2 - middle ** -2, high ** -2 - middle ** -2))
    rows.sort()
    spans = np.array(rows)
    if np.any(np.diff(spans[:, 0]) <= 0):
        raise FitError("two reference bands share one frequency at vdd/2")
    curves = {}
    for code, middle in middles.items():
        if code in references:
            curves[code] = list(references[code])
            continue
        y = middle ** -2
        if not spans[0, 0] <= y <= spans[-1, 0]:
            raise FitError(f"band {code} at {middle / 1e6:.2f} MHz lies outside the reference bands")
        low = np.interp(y, spans[:, 0], spans[:, 1])
        high = np.interp(y, spans[:, 0], spans[:, 2])
        curves[code] = [float((y + low) ** -0.5), float(middle), float((y + high) ** -0.5)]
    return curves


def rail_points(middles, rails):
    """Every band's frequencies at 0 V and at vdd (VCO PAST THE PUMP WINDOW).

    middles maps each code to its frequency at vdd/2; rails maps each rail band to its frequencies
    at vdd/2, 0 V and vdd. The varactor term at a rail, 1/f^2 there less 1/f^2 at vdd/2, is
    interpolated in 1/f^2 at vdd/2 and held at the nearer rail band outside them.
    """
    if not rails:
        raise FitError("the fall-off past the window needs one rail band or more")
    rows = []
    for code, (middle, zero, top) in rails.items():
        if not zero < middle < top:
            raise FitError(f"rail band {code} at 0 V, vdd/2 and vdd gives {zero / 1e6:.2f}, "
                           f"{middle / 1e6:.2f} and {top / 1e6:.2f} MHz, which do not rise with vtune")
        rows.append((middle ** -2, zero ** -2 - middle ** -2, top ** -2 - middle ** -2))
    spans = np.array(sorted(rows))
    if np.any(np.diff(spans[:, 0]) <= 0):
        raise FitError("two rail bands share one frequency at vdd/2")
    points = {}
    for code, middle in middles.items():
        if code in rails:
            points[code] = tuple(float(f) for f in rails[code][1:])
            continue
        y = middle ** -2
        points[code] = (float((y + np.interp(y, spans[:, 0], spans[:, 1])) ** -0.5),
                        float((y + np.interp(y, spans[:, 0], spans[:, 2])) ** -0.5))
    return points


def tail_width(rise, slope, distance):
    """Width w (V) of the tail slope w (1 - exp(-x / w)) that rises by rise over x = distance past
    the window's end, where the gain is slope (Hz/V)."""
    if not (slope > 0 and distance > 0):
        raise FitError(f"a gain of {slope / 1e6:.2f} MHz/V at the window's end and {distance:.3f} V "
                       "to the rail")
    share = rise / (slope * distance)
    # share = (1 - exp(-u)) / u with u = distance / w, which falls from 1 at u = 0 toward 0
    if not TAIL_SHARE[0] < share < TAIL_SHARE[1]:
        raise FitError(f"the band tunes {rise / 1e6:.2f} MHz over the {distance:.3f} V past the window, "
                       f"{share:.3f} of what the gain at its end gives straight on")
    u = brentq(lambda u: -np.expm1(-u) / u - share, 1e-9, 1e4, xtol=1e-12)
    return float(distance / u)


def tail_widths(curves, rails, vdd):
    """Width below and above the window of every band (code to (low, high), V), from its curve's
    quadratic at the window's ends and its frequencies at the rails (rail_points)."""
    points = plateau_points(vdd)
    low, high = points[0], points[-1]
    widths = {}
    for code, curve in curves.items():
        f0, f1, f2 = quadratic(points, curve)
        zero, top = rails[code]
        below = tail_width(f0 + f1 * low + f2 * low ** 2 - zero, f1 + 2 * f2 * low, low)
        above = tail_width(top - (f0 + f1 * high + f2 * high ** 2), f1 + 2 * f2 * high, vdd - high)
        widths[code] = (below, above)
    return widths


def quadratic(vtunes, frequencies):
    """(f0, f1, f2) of f = f0 + f1 v + f2 v^2 through the points."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.size < 3 or vtunes.shape != frequencies.shape:
        raise FitError("the quadratic needs three points or more, one frequency each")
    return tuple(float(c) for c in np.polynomial.polynomial.polyfit(vtunes, frequencies, 2))


def temperature_of(log):
    """Temperature that ngspice reports for the analysis."""
    match = re.search(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if match is None:
        raise FitError("the ngspice log does not state the analysis temperature")
    return float(match.group(1))


# VCO START-UP

def swing_deck(header, netlist, vdd, code):
    """VCO from its operating point with the bias running and preset high, loaded as in the loop,
    at vdd/2: its settled swing."""
    bits = vco._bits(code)
    final_from = SWING_TIME - 5e-9
    return f"""piafrac vco swing band {code}
.include {header}
.include {netlist}
.include {ROOT}/circuits/vco.sp
.include {ROOT}/benches/coil.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ren en vdd 1k
* preset high: the sequencer starts the VCO with the tail filter bypassed
rpreset preset vdd 1k
{chr(10).join(f"rband{k} b{k} {'vdd' if bit else '0'} 1k" for k, bit in enumerate(bits))}
vtunesrc vtunesrc 0 {vdd / 2:.4f}
rtune vtunesrc vtune 8k
ctune vtune 0 0.5p

* OSCILLATOR AND LOADS
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdd 0 vco
xcoil tankp tankn 0 coil coil_q={{coil_q}}
{chr(10).join(vco.load_lines())}

* A 1 mV imbalance stands in for the noise that starts the oscillation.
.ic v(tankp)={vdd / 2 + SWING_KICK:.4f} v(tankn)={vdd / 2 - SWING_KICK:.4f}
.options method=trap

.control
tran {vco.MAX_STEP:.3e} {SWING_TIME:.4e} 0 {vco.MAX_STEP:.3e}
let swing = v(tankp) - v(tankn)
meas tran final max swing from={final_from:.4e} to={SWING_TIME:.4e}
print final
.endc
.end
"""


def settled_swing(header, netlist, vdd, code, work):
    log = run(swing_deck(header, netlist, vdd, code), work, "swing")
    final = vco.read_measures(log, ["final"])["final"]
    if final < 0.2:
        raise FitError(f"VCO swing: {final:.3f} V from its operating point, it did not start")
    return final


STARTUP_SAVED = "v(en) v(tankp) v(tankn) i(vreference) v(xvco.xcore.gate)"


def startup_deck(header, netlist, vdd, code, f_seed, run_time, raw_name, held=False, halt_swing=None):
    """The VCO, loaded as in the loop at vdd/2, from en low to run_time after en rises, with preset
    high; en, preset and the band come through kit cells as from the logic.

    With held set, HOLD_OHM across the tank keeps it from oscillating and the steps are coarse:
    the tail gate's charge alone. With halt_swing (V) the run halts once v(tankp) - v(tankn)
    exceeds it.
    """
    bits = vco._bits(code)
    band = "\n".join(f"xbband{k} b{k} {'vddd' if bit else '0'} vddd 0 sg13g2_buf_1"
                     for k, bit in enumerate(bits))
    stop = STARTUP_EN_EDGE + run_time
    loads = [line.replace("xbias en ib_vco ", "xbias en ib_bias ") for line in vco.load_lines()]
    if sum("ib_bias" in line for line in loads) != 1:
        raise FitError("the VCO's loads no longer hold the bias cell on ib_vco")
    if held:
        tank = ["* TANK HELD", f"rhold tankp tankn {HOLD_OHM}"]
        max_step = HOLD_MAX_STEP
    else:
        tank = ["* NOISE STAND-IN", f"iseed tankp tankn sin(0 {STARTUP_SEED:.4e} {f_seed:.6e})"]
        max_step = STARTUP_MAX_STEP
    saved, halt = STARTUP_SAVED, ""
    if halt_swing is not None:
        tank += ["* SWING FOR THE HALT", "eswing swing 0 tankp tankn 1"]
        saved += " v(swing)"
        # A halted run prints no row count of its own. The bare echo ends the progress line,
        # which ngspice ends with a carriage return alone.
        halt = "\n".join([f"stop when v(swing) > {halt_swing:.6f}", "run", "let rows = length(time)",
                          "let last = time[rows - 1]", f"if last < {stop * (1 - 1e-6):.6e}", "  echo",
                          '  echo "No. of Data Rows : $&rows"', "end"])
    return f"""piafrac vco start from enable band {code}{', tank held' if held else ''}
.include {header}
.include {netlist}
.include {ROOT}/circuits/vco.sp
.include {ROOT}/benches/coil.sp
{stdcell_include()}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* CONTROLS
* en rises with preset high, as the sequencer starts the VCO
vensrc ensrc 0 pwl(0 0 {STARTUP_EN_EDGE:.4e} 0 {STARTUP_EN_EDGE + 100e-12:.4e} {vdd})
xben en ensrc vddd 0 sg13g2_buf_1
xbpreset preset vddd vddd 0 sg13g2_buf_1
{band}
vtunesrc vtunesrc 0 {vdd / 2:.4f}
rtune vtunesrc vtune 8k
ctune vtune 0 0.5p

* OSCILLATOR AND LOADS
* Zero volts: the VCO's reference current from the bias cell.
vreference ib_bias ib_vco 0
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdd 0 vco
xcoil tankp tankn 0 coil coil_q={{coil_q}}
{chr(10).join(loads)}

{chr(10).join(tank)}

.options method=trap
.save {saved}
.tran 10p {stop:.4e} 0 {max_step:.3e}

.control
{halt or "run"}
set filetype=binary
write {raw_name} {STARTUP_SAVED}
.endc
.end
"""


def _startup_traces(time, en, *traces, vdd):
    """Checked arrays, the time at which en rises through vdd/2, and masks of the last window and
    the one before it."""
    arrays = [np.asarray(x, dtype=float) for x in (time, en, *traces)]
    time, en = arrays[:2]
    if time.ndim != 1 or time.size < 100 or any(x.shape != time.shape for x in arrays):
        raise FitError("start-up traces must be 1-D of one length, 100 points or more")
    if not np.all(np.isfinite(np.stack(arrays))) or np.any(np.diff(time) <= 0):
        raise FitError("start-up traces hold values that are not finite, or time does not increase")
    rising = np.flatnonzero((en[:-1] < vdd / 2) & (en[1:] >= vdd / 2))
    if rising.size != 1 or en[0] > 0.1 * vdd:
        raise FitError(f"en must start low and rise once, it rises {rising.size} times")
    k = rising[0]
    edge = time[k] + (vdd / 2 - en[k]) / (en[k + 1] - en[k]) * (time[k + 1] - time[k])
    if time[-1] - edge < 20 * STARTUP_FINAL_WINDOW:
        raise FitError("the run ends too soon after en rises")
    last = time > time[-1] - STARTUP_FINAL_WINDOW
    before = (time > time[-1] - 2 * STARTUP_FINAL_WINDOW) & ~last
    return arrays, edge, last, before


def _final(trace, last, before, name):
    """Mean over the last window, which must be above zero and agree with the window before."""
    final, earlier = float(np.mean(trace[last])), float(np.mean(trace[before]))
    if not final > 0:
        raise FitError(f"the {name} ends at {final:.4g}, not above zero")
    if abs(earlier / final - 1) > STARTUP_SETTLED:
        raise FitError(f"the {name} has not settled by the end of the run: {earlier:.4g} then {final:.4g}")
    return final


def gate_settling(time, en, swing, gate, vdd):
    """Time after en rises (s) from which the tail gate stays within GATE_SHARE of its final value,
    in the run with the tank held, whose swing must stay under HOLD_SWING."""
    (time, en, swing, gate), edge, last, before = _startup_traces(time, en, swing, gate, vdd=vdd)
    if np.max(np.abs(swing)) > HOLD_SWING:
        raise FitError(f"the held tank swings by {np.max(np.abs(swing)) * 1e3:.1f} mV")
    final = _final(gate, last, before, "gate")
    outside = np.flatnonzero((time >= edge) & (np.abs(gate - final) > GATE_SHARE * final))
    return float(time[outside[-1] + 1] - edge) if outside.size else 0.0


def startup_times(time, en, swing, reference, vdd, settled):
    """Times after en rises (s): the reference current at REFERENCE_SHARE of its final value and the
    tank at STARTUP_SHARE of its settled swing.

    swing is v(tankp) - v(tankn), reference the current from the bias cell into the VCO, settled
    the swing from the operating point. The run must reach the swing, the reference must have
    settled (its means over the last two windows agree to STARTUP_SETTLED), and the tank cannot
    run before its reference is there.
    """
    (time, en, swing, reference), edge, last, before = _startup_traces(time, en, swing, reference,
                                                                       vdd=vdd)
    if not settled > 0.2:
        raise FitError(f"settled swing {settled:.3f} V")
    final = _final(reference, last, before, "reference")
    if final < 1e-6:
        raise FitError(f"the bias cell gives {final * 1e6:.2f} uA to the VCO")
    after = time >= edge

    def first(mask, what):
        hits = np.flatnonzero(mask & after)
        if hits.size == 0:
            raise FitError(f"{what} by the end of the run")
        return float(time[hits[0]] - edge)

    ready = first(reference >= REFERENCE_SHARE * final,
                  f"the reference current does not reach {100 * REFERENCE_SHARE:.0f}% of its final value")
    running = first(np.abs(swing) >= STARTUP_SHARE * settled,
                    f"the tank does not reach {100 * STARTUP_SHARE:.0f}% of its settled swing "
                    f"({np.max(np.abs(swing[after])) / settled:.1%})")
    if running <= ready:
        raise FitError(f"the tank reaches its swing {running * 1e9:.1f} ns after en, before its "
                       f"reference current ({ready * 1e9:.1f} ns)")
    return {"reference_ready_s": ready, "running_s": running, "reference_a": final}


def vco_startup(header, netlist, vdd, code, f_seed, work):
    """The VCO's start from en low: the tail gate's settling with the tank held, then the times of
    startup_times in a run that ends STARTUP_MARGIN after it or once the tank reaches
    STARTUP_SHARE of its settled swing, and the start after the reference."""
    work = Path(work)
    settled = settled_swing(header, netlist, vdd, code, work)
    run(startup_deck(header, netlist, vdd, code, f_seed, HOLD_RUN, "held.raw", held=True), work, "held")
    trace = raw.read_raw(work / "held.raw", STARTUP_SAVED.split())
    gate = gate_settling(trace["time"], trace["v(en)"], trace["v(tankp)"] - trace["v(tankn)"],
                         trace["v(xvco.xcore.gate)"], vdd)
    run(startup_deck(header, netlist, vdd, code, f_seed, gate + STARTUP_MARGIN, "startup.raw",
                     halt_swing=STARTUP_SHARE * settled), work, "startup", halt=True)
    trace = raw.read_raw(work / "startup.raw", STARTUP_SAVED.split())
    times = startup_times(trace["time"], trace["v(en)"], trace["v(tankp)"] - trace["v(tankn)"],
                          trace["i(vreference)"], vdd, settled)
    times["gate_settled_s"] = gate
    times["settled_swing_v"] = settled
    times["vco_start_s"] = times["running_s"] - times["reference_ready_s"]
    return times


# DIVIDER DELAY

def divider_deck(header, netlist, vdd, code, raw_name):
    """The loop's blocks in the band-search state: filter preset, detector held, word 25 on p0..p3.

    The reference is held low and every control comes through kit cells as in the loop deck.
    """
    bits = vco._bits(code)
    band = "\n".join(f"xbband{k} b{k} {'vddd' if bit else '0'} vddd 0 sg13g2_buf_1"
                     for k, bit in enumerate(bits))
    word = "\n".join(f"xbword{k} p{k} {'vddd' if (DIVIDER_WORD >> k) & 1 else '0'} vddd 0 sg13g2_buf_1"
                     for k in range(4))
    return f"""piafrac divider delay band {code}
.include {header}
.include {netlist}
.include {ROOT}/circuits/vco.sp
.include {ROOT}/circuits/mmd.sp
.include {ROOT}/benches/coil.sp
{stdcell_include()}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CONTROLS
vrefsrc refsrc 0 0
rref refsrc refin 50
xrefbuf ref refin vddd 0 sg13g2_buf_4
xben en vddd vddd 0 sg13g2_buf_1
xbpreset preset vddd vddd 0 sg13g2_buf_1
{band}
{word}

* BLOCKS AS IN THE PLL CELL
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdda 0 bias
xpresetb presetb preset vdda 0 sg13g2_inv_1
xpfd ref div presetb up upb dn dnb lockerr vdda 0 pfd
xcp up upb dn dnb cp ib_cp vdda 0 chargepump
xlf cp vtune c1 preset vdda 0 loopfilter
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdda 0 vco
xmmd tankp tankn p0 p1 p2 p3 div ib_div vdda 0 mmd
xbuf tankp tankn lop lon en vdda 0 buffer
xcoil tankp tankn 0 coil coil_q={{coil_q}}
clop lop 0 150f
clon lon 0 150f
xlockerr lockerr_logic lockerr vddd 0 sg13g2_buf_1
xdivclock div_logic div vddd 0 sg13g2_buf_1

{vco.start_ic(vdd, core='xvco.xcore.')}
.options method=trap rshunt=1e10
.save v(div) v(tankp) v(tankn)
.tran {vco.MAX_STEP:.3e} {DIVIDER_TIME:.4e} 0 {vco.MAX_STEP:.3e}

.control
run
set filetype=binary
write {raw_name} v(div) v(tankp) v(tankn)
.endc
.end
"""


def divider_delay_from(time, div, tankp, tankn, vdd, ratio=16 + DIVIDER_WORD):
    """Mean delay from the VCO edge before each divider edge, taken modulo a VCO period as in the
    loop bench; also checks that every divider period counts the word's ratio."""
    t_div = phase.rising_edges(time, div, vdd / 2)
    t_vco = phase.rising_edges(time, tankp - tankn, 0.0)
    if len(t_div) < 3:
        raise FitError(f"the divider gave {len(t_div)} edges in {time[-1] * 1e9:.0f} ns")
    period = np.median(np.diff(t_vco))
    counts = np.diff(t_div[1:]) / period
    if np.any(np.abs(counts - ratio) > 0.2):
        raise FitError(f"divider periods of {', '.join(f'{c:.2f}' for c in counts)} VCO cycles, "
                       f"the word asks for {ratio}")
    delays = [edge - t_vco[np.searchsorted(t_vco, edge) - 1] for edge in t_div[1:]]
    return float(np.mean(delays))


def divider_delay(header, netlist, vdd, code, work):
    work = Path(work)
    run(divider_deck(header, netlist, vdd, code, "divider.raw"), work, "divider")
    trace = raw.read_raw(work / "divider.raw", ["v(div)", "v(tankp)", "v(tankn)"])
    return divider_delay_from(trace["time"], trace["v(div)"], trace["v(tankp)"], trace["v(tankn)"], vdd)


# LOOP FILTER

def filter_deck(header, netlist, vdd, code, data_name):
    """Small-signal admittance at cp and the ratios to C1 and vtune, with the idle pump on cp and
    the VCO's varactors on vtune, biased as in the loop at vdd/2."""
    bits = vco._bits(code)
    band = "\n".join(f"rband{k} b{k} {'vdd' if bit else '0'} 1k" for k, bit in enumerate(bits))
    points = " ".join(f"{f:.6e}" for f in FILTER_FREQUENCIES)
    return f"""piafrac loop filter small-signal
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
xbup up 0 vddd 0 sg13g2_buf_1
xbupb upb vddd vddd 0 sg13g2_buf_1
xbdn dn 0 vddd 0 sg13g2_buf_1
xbdnb dnb vddd vddd 0 sg13g2_buf_1
{band}

* PUMP, FILTER AND VCO
vcp cp 0 dc {vdd / 2:.4f} ac 1
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd 0 bias
xcp up upb dn dnb cp ib_cp vdd 0 chargepump
xlf cp vtune c1 preset vdd 0 loopfilter
xvco tankp tankn vtune b0 b1 b2 b3 ib_vco en preset vdd 0 vco
xcoil tankp tankn 0 coil coil_q={{coil_q}}
xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.options rshunt=1e10

.control
foreach f {points}
  ac lin 1 $f $f
  let yr = real(-i(vcp))
  let yi = imag(-i(vcp))
  let h1r = real(v(c1))
  let h1i = imag(v(c1))
  let h3r = real(v(vtune))
  let h3i = imag(v(vtune))
  echo "filter $f $&yr $&yi $&h1r $&h1i $&h3r $&h3i"
  destroy all
end
.endc
.end
"""


def read_filter(log):
    """(frequency, admittance at cp, C1 node over cp, vtune over cp) arrays from the filter lines."""
    rows = []
    for line in log.splitlines():
        if not line.startswith("filter "):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise FitError(f"garbled filter line {line.strip()!r}")
        try:
            rows.append([float(x) for x in fields[1:]])
        except ValueError:
            raise FitError(f"garbled filter line {line.strip()!r}") from None
    if len(rows) != len(FILTER_FREQUENCIES):
        raise FitError(f"{len(rows)} filter lines in the log, the deck sweeps {len(FILTER_FREQUENCIES)}")
    table = np.array(rows)
    return (table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4],
            table[:, 5] + 1j * table[:, 6])


def _time_constant(f, ratio, what):
    """tau of a first-order low pass v = 1/(1 + s tau), from the points where it has turned."""
    s = 2j * np.pi * f
    use = (np.abs(ratio) > 0.05) & (np.abs(ratio) < 0.95)
    if np.count_nonzero(use) < 2:
        raise FitError(f"{what}: fewer than two points where the ratio has turned")
    taus = np.real((1 / ratio[use] - 1) / s[use])
    if np.ptp(taus) > 0.05 * np.mean(taus):
        raise FitError(f"{what}: time constants {', '.join(f'{t * 1e9:.3f}' for t in taus)} ns "
                       "do not agree, the section is not first order")
    return float(np.mean(taus))


def filter_values(f, admittance, c1_ratio, vtune_ratio):
    """R1, C1, C2, R3, C3 of the loop filter from its small-signal answer.

    The admittance at cp is G + s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3): the two time
    constants come from the node ratios and the three capacitors from a least-squares fit.
    """
    s = 2j * np.pi * np.asarray(f)
    tau1 = _time_constant(f, c1_ratio, "C1 node")
    tau3 = _time_constant(f, vtune_ratio, "vtune")
    columns = np.stack([np.ones_like(s), 1 / (1 + s * tau1), 1 / (1 + s * tau3), 1 / s], axis=1)
    scaled = admittance / s
    weights = 1 / np.abs(scaled)
    system = np.concatenate([(columns * weights[:, None]).real, (columns * weights[:, None]).imag])
    target = np.concatenate([(scaled * weights).real, (scaled * weights).imag])
    c2, c1, c3, conductance = np.linalg.lstsq(system, target, rcond=None)[0]
    model = columns @ np.array([c2, c1, c3, conductance])
    error = np.max(np.abs(model - scaled) / np.abs(scaled))
    if error > 0.02:
        raise FitError(f"the filter admittance departs {100 * error:.1f}% from the fitted network")
    if min(c1, c2, c3) <= 0:
        raise FitError(f"fitted capacitors C1 {c1:.3e}, C2 {c2:.3e}, C3 {c3:.3e} F")
    return {"lf_r1": float(tau1 / c1), "lf_c1": float(c1), "lf_c2": float(c2),
            "lf_r3": float(tau3 / c3), "lf_c3": float(c3)}


def loop_filter(header, netlist, vdd, code, work):
    log = run(filter_deck(header, netlist, vdd, code, "filter"), work, "filter")
    return filter_values(*read_filter(log))


# PRESET SOURCE

def preset_deck(header, netlist, vdd):
    """Preset from an empty filter, read on C1 near the end of its settling."""
    return f"""piafrac loop filter preset
.include {header}
.include {netlist}
{stdcell_include()}
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
xbpreset preset vddd vddd 0 sg13g2_buf_1
xlf cp vtune c1 preset vdd 0 loopfilter
xcpwire cp 0 cparasitic c=20f
xvtload vtune 0 cparasitic c=0.2p
.ic v(cp)=0 v(vtune)=0 v(c1)=0
.options method=trap

.control
tran 0.1n 1u uic
meas tran final find v(c1) at=1u
let near = 0.9 * final
let nearer = 0.99 * final
meas tran tnear when v(c1)=$&near rise=1
meas tran tnearer when v(c1)=$&nearer rise=1
print final tnear tnearer
.endc
.end
"""


def preset_source(header, netlist, vdd, work):
    """Preset voltage and the time constant of C1's settling tail onto it."""
    log = run(preset_deck(header, netlist, vdd), work, "preset")
    values = vco.read_measures(log, ["final", "tnear", "tnearer"])
    tau = (values["tnearer"] - values["tnear"]) / math.log(10)
    if not tau > 0:
        raise FitError(f"preset time constant {tau:.3e} s")
    return values["final"], tau


# BIAS START-UP

def bias_deck(header, netlist, vdd):
    """The bias cell, enabled through a kit buffer, into the pump and diodes like the other mirrors."""
    return f"""piafrac bias start-up
.include {header}
.include {netlist}
{stdcell_include()}
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vensrc ensrc 0 pwl(0 0 {BIAS_EN_EDGE:.4e} 0 {BIAS_EN_EDGE + 100e-12:.4e} {vdd})
xben en ensrc vddd 0 sg13g2_buf_1
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdd 0 bias
vmeter ib_cp ib_pump 0
xcp up upb dn dnb cp ib_pump vdd 0 chargepump
xbup up 0 vddd 0 sg13g2_buf_1
xbupb upb vddd vddd 0 sg13g2_buf_1
xbdn dn 0 vddd 0 sg13g2_buf_1
xbdnb dnb vddd vddd 0 sg13g2_buf_1
vcp cp 0 {vdd / 2:.4f}
xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.options method=trap

.control
tran 2n {BIAS_TIME:.4e}
meas tran settled find i(vmeter) at={BIAS_TIME - 10e-9:.4e}
let threshold = {BIAS_SHARE} * settled
meas tran ready when i(vmeter)=$&threshold rise=1
print settled ready
.endc
.end
"""


def bias_start(header, netlist, vdd, work):
    log = run(bias_deck(header, netlist, vdd), work, "bias")
    values = vco.read_measures(log, ["settled", "ready"])
    if not values["settled"] > 1e-6:
        raise FitError(f"bias gives {values['settled'] * 1e6:.2f} uA to the pump, it did not start")
    return values["ready"] - BIAS_EN_EDGE


# WINDOW COMPARATOR

def switching_points(points):
    """The six win_* parameters from the transistor comparator's switching points and delays:
    exactly those keys, finite, each comparator's rising point at or above its falling one (no
    negative hysteresis), the low end's below the high end's, and delays above zero."""
    if set(points) != set(WINDOW):
        raise FitError(f"the window comparator gives {', '.join(sorted(points))}, expected "
                       f"{', '.join(WINDOW)}")
    values = {name: float(points[name]) for name in WINDOW}
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError(f"the window comparator gives values that are not finite: {values}")
    if not values["win_lo_down_v"] <= values["win_lo_up_v"] < values["win_hi_down_v"] <= values["win_hi_up_v"]:
        raise FitError("the window comparator's switching points are out of order: low end "
                       f"{values['win_lo_down_v']:.4f} / {values['win_lo_up_v']:.4f} V, high end "
                       f"{values['win_hi_down_v']:.4f} / {values['win_hi_up_v']:.4f} V (falling / rising)")
    if not (values["win_lo_delay_s"] > 0 and values["win_hi_delay_s"] > 0):
        raise FitError(f"window comparator delays of {values['win_lo_delay_s']:.3e} and "
                       f"{values['win_hi_delay_s']:.3e} s")
    return values


# FIT AT ONE CORNER

def check_temperature_shift(curves, other_curves, temp, other):
    """The bands must move the way the temperature does: down when the other end is hotter.

    Returns the mean shift at vdd/2 in Hz, which shows that the override took effect.
    """
    shifts = np.array([other_curves[code][1] - curves[code][1] for code in range(CODES)])
    sign = -1 if other > temp else 1
    wrong = [code for code in range(CODES) if sign * shifts[code] <= 0]
    if wrong or abs(np.mean(shifts)) < TEMP_SHIFT_MIN:
        raise FitError(f"from {temp:g} to {other:g} C the bands move by {np.mean(shifts) / 1e6:.2f} MHz "
                       f"on average, and bands {wrong} the wrong way: the temperature did not take")
    return float(np.mean(shifts))


def fit(header, netlist, vdd, temp, work, workers=6):
    """Block runs at the corner of header and the model parameters fitted to them.

    Returns (params, details); details holds the plateau frequencies at both temperatures, the
    pump bench's own figures, the temperature shift and the CPU time of the runs in seconds.
    """
    from . import tunewin

    work = Path(work)
    start = child_cpu_seconds()
    other = other_temperature(temp)
    points = plateau_points(vdd)

    # VCO BANDS AT BOTH TEMPERATURES, PUMP, WINDOW COMPARATOR, PRESET AND BIAS
    # The reference bands run over the whole window, the others at vdd/2 alone, and the rail
    # bands at both rails, each restarted from the reference bands' states once those are known.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def references(folder, at, override):
            return {code: pool.submit(reference_curve, header, netlist, vdd, code, work / folder, at,
                                      override) for code in REFERENCE_BANDS}

        def middles(jobs, folder, at, override):
            done = {code: job.result() for code, job in jobs.items()}
            starts = {code: states[1] for code, (_, states) in done.items()}
            middle = {code: pool.submit(count_frequency, header, netlist, vdd, code, points[1],
                                        interpolated_restart(code, starts), work / folder,
                                        f"band{code:02d}_t{at:g}_p1_count0", at, override)
                      for code in range(CODES) if code not in REFERENCE_BANDS}
            rails = {code: pool.submit(rail_frequencies, header, netlist, vdd, code, done[code][1],
                                       work / folder, at, override) for code in RAIL_BANDS}
            return {code: frequencies for code, (frequencies, _) in done.items()}, middle, rails

        here = references("vco", temp, False)
        there = references("vco_other", other, True)
        pump_job = pool.submit(pump.measure, header, netlist, vdd, work / "pump")
        window_job = pool.submit(tunewin.switching_points, header, netlist, vdd, work / "tunewin")
        preset_job = pool.submit(preset_source, header, netlist, vdd, work / "preset")
        bias_job = pool.submit(bias_start, header, netlist, vdd, work / "bias")
        here = middles(here, "vco", temp, False)
        there = middles(there, "vco_other", other, True)

        def collect(whole, middle, rails):
            frequencies = {code: job.result() for code, job in middle.items()}
            frequencies.update({code: curve[1] for code, curve in whole.items()})
            frequencies = dict(sorted(frequencies.items()))
            rails = {code: (whole[code][1], *job.result()) for code, job in rails.items()}
            return shared_curves(frequencies, whole), rail_points(frequencies, rails)

        curves, rails = collect(*here)
        other_curves, other_rails = collect(*there)
        shift = check_temperature_shift(curves, other_curves, temp, other)
        tails = {"vco": tail_widths(curves, rails, vdd), "vco_other": tail_widths(other_curves, other_rails, vdd)}

        # BLOCKS NEAR THE MIDDLE CHANNEL
        near = min(range(CODES), key=lambda code: abs(curves[code][1] - vco.NEAR_CHANNEL))
        filter_job = pool.submit(loop_filter, header, netlist, vdd, near, work / "filter")
        startup_job = pool.submit(vco_startup, header, netlist, vdd, near, curves[near][1],
                                  work / "startup")
        divider_job = pool.submit(divider_delay, header, netlist, vdd, near, work / "divider")
        filtered = filter_job.result()
        preset_voltage, preset_tau = preset_job.result()
        pumped = pump_job.result()
        window = switching_points(window_job.result())
        startup = startup_job.result()
        params = {
            "bias_start_s": bias_job.result(),
            "vco_start_s": startup["vco_start_s"],
            "div_delay_s": divider_job.result(),
        }

    # PARAMETERS
    params["vco_vlow"], params["vco_vhigh"] = points[0], points[-1]
    for prefix, table in (("vco", curves), ("vco_other", other_curves)):
        for code in range(CODES):
            for power, value in enumerate(quadratic(points, table[code])):
                params[f"{prefix}_f{power}_{code}"] = value
    for prefix, widths in tails.items():
        for code, pair in widths.items():
            for side, width in zip(TAIL_SIDES, pair):
                params[f"{prefix}_tail_{side}_{code}"] = width
    for name in ["pfd_reset_s", "lockerr_sample_s", "lockerr_lead_s", "cp_up_a", "cp_dn_a",
                 "cp_bleed_a", "cp_q_offset_c"] + PUMP_COMPLIANCE:
        if name not in pumped:
            raise FitError(f"the pump bench gives no {name}")
        params[name] = float(pumped[name])
    params.update(filtered)
    params.update(window)
    # The Thevenin resistance is the one that gives C1 its measured settling.
    params["lf_v_preset"] = preset_voltage
    params["lf_r_preset"] = preset_tau / filtered["lf_c1"]
    params["vdd"] = vdd
    details = {"curves": curves, "other_curves": other_curves, "other_temp": other, "shift": shift,
               "rails": rails, "other_rails": other_rails, "tails": tails,
               "near_band": near, "pump": pumped, "startup": startup,
               "cpu_s": child_cpu_seconds() - start}
    return params, details


def fit_from_environment():
    """fit() at the corner that signoff sets, with the runs in $SIGNOFF_DIR/fit."""
    header, netlist, work, _corner, vdd, temp = bench_env()
    return fit(header, netlist, vdd, temp, work / "fit")
