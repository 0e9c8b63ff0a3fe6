from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import raw
from .ngspice import SimulationError, run, stdcell_include
from .phase import MeasurementError, rising_edges
from .refspur import read_log

ROOT = Path(__file__).resolve().parents[2]

# WINDOW
# lo is high while c1 is below WINDOW_END, hi while it is above vdd - WINDOW_END.
WINDOW_END = 0.3
C1 = 100e-12                # the loop filter's C1, which takes every kick

# RAMPS
# c1 follows a slow source through R1 with C1 on it, as in the filter, up through both window ends
# and down again. Within RAMP_SPAN of each end the source ramps at RAMP_RATE, where a point moved
# by 0.35 mV or less when the rate was halved (tt, ss, ff). Out to RAMP_WIDE it ramps five times
# faster, so that a point too far off to meet the limit still gets a figure; between the ends it
# moves fast and then waits MOVE_SETTLE before the next ramp.
RAMP_SPAN = 0.035
RAMP_WIDE = 0.15
RAMP_RATE = 1e3             # V/s, 1 mV/us
WIDE_RATE = 5e3
MOVE_RATE = 20e3
MOVE_SETTLE = 5e-6
RAMP_STEP = 0.25e-6
START = WINDOW_END - RAMP_WIDE
START_SETTLE = 3e-6         # from the operating point to the first ramp
OFF_TIME = 5e-6             # en low at the end: the block must be off and its outputs low
HOLD = 6e-6                 # plateaus on which the power is read
READ = 3e-6                 # the end of each plateau that is averaged

# KICK
# The charge into the c1 pin around each switching, less the steady current before it.
KICK_BEFORE = 2e-6
KICK_AFTER = 3e-6
KICK_BASE = 5e-6

# DELAY
# The pin driven through 1 kohm with 10 ns edges, from OVERDRIVE on one side of a measured
# switching point to OVERDRIVE on the other. With 1 ns edges two delay runs of 15 stopped on a
# time step too small.
OVERDRIVE = 0.05
STEP_EDGE = 10e-9
STEP_HOLD = 2e-6
DELAY_START = 2e-6
DELAY_STEP = 40e-9

# RETRIES
# About one run in 15 stopped on a time step too small as an output switched, the trouble node a
# rail-tied enable node (enb in the bias cell or in tunewin), under Gear or trap alike. The same
# deck at 0.8 of the maximum step ran through in 8 of 9 such cases.
RETRIES = 2
RETRY_SCALE = 0.8

SAMPLE_MATCH = 1e-6         # relative, the reference current at time 0 in both runs of one sample
SAVED = "v(c1) v(lo) v(hi) v(en) i(vkick) i(vwin) i(vib)"
MODEL_NAMES = ("win_lo_up_v", "win_lo_down_v", "win_hi_up_v", "win_hi_down_v",
               "win_lo_delay_s", "win_hi_delay_s")


class Edge(NamedTuple):
    time: float
    rising: bool


# DECKS

def _deck(title, header, netlist, vdd, drive, en_fall, stop, raw_name, max_step):
    """Bias cell and tunewin with the logic's flops on lo and hi; drive feeds the node c1.

    The block's instances come first and the stimulus last, so that both runs of a mismatch
    sample draw the same values for the block.
    """
    return f"""{title}
.include {header}
.include {netlist}
{stdcell_include()}

* BIAS AND WINDOW COMPARATOR
* The bias cell's other outputs carry diodes like their mirrors. The block takes vdd from vwin, and
* its reference current passes vib.
xbias en ib_vco ib_cp ib_div ib_buf ib_win vdda 0 bias
xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
vib ib_win ib 0
vkick c1 c1pin 0
xwin c1pin en ib lo hi vwin 0 tunewin

* LOGIC
* en from a kit buffer, lo and hi into the D inputs of the logic's first synchroniser flops
xben en ensrc vddd 0 sg13g2_buf_1
xfflo qlo qlob 0 lo vddd vddd 0 sg13g2_dfrbp_1
xffhi qhi qhib 0 hi vddd vddd 0 sg13g2_dfrbp_1

* SUPPLIES
vdda vdda 0 {vdd}
vwin vwin 0 {vdd}
vddd vddd 0 {vdd}
vensrc ensrc 0 pwl(0 {vdd} {en_fall:.6e} {vdd} {en_fall + 1e-9:.6e} 0)

* C1 DRIVE
{drive}

* Gear: trap rang point to point on the block's slow nodes once en fell. A 1 Tohm shunt on every
* node: a delay run at tt once stopped on a time step too small without it (1 pA a volt, against
* 10 to 20 pA of gate current on c1).
.options method=gear reltol=1e-4 rshunt=1e12
.tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}

.control
run
meas tran start_bias find i(vib) at=0
set filetype=binary
write {raw_name} {SAVED}
.endc
.end
"""


def pwl(points):
    return " ".join(f"{t:.9e} {v:.6f}" for t, v in points)


class Ramp(NamedTuple):
    points: tuple           # (time, volts) of the source
    rising: tuple           # (start, stop) of the half in which c1 rises
    falling: tuple
    plateaus: dict          # name -> (start, stop) of a power reading
    en_fall: float
    off: tuple              # the end of the time with en low
    stop: float


def ramp_schedule(vdd, rate=RAMP_RATE):
    """Source points of the ramp run, its halves and its power plateaus."""
    low_end, high_end = WINDOW_END, vdd - WINDOW_END
    slow = 2 * RAMP_SPAN / rate
    wide = (RAMP_WIDE - RAMP_SPAN) / WIDE_RATE
    move = (high_end - low_end - 2 * RAMP_WIDE) / MOVE_RATE
    t = START_SETTLE
    points = [(0.0, START), (t, START)]
    plateaus = {"below": (t - READ, t)}
    rising_start = t

    def to(duration, volts):
        nonlocal t
        t += duration
        points.append((t, volts))

    def through(end, direction):
        to(wide, end - direction * RAMP_SPAN)
        to(slow, end + direction * RAMP_SPAN)
        to(wide, end + direction * RAMP_WIDE)

    through(low_end, 1)
    to(HOLD, low_end + RAMP_WIDE)
    plateaus["inside"] = (t - READ, t)
    to(move, high_end - RAMP_WIDE)
    to(MOVE_SETTLE, high_end - RAMP_WIDE)
    through(high_end, 1)
    to(HOLD, high_end + RAMP_WIDE)
    plateaus["above"] = (t - READ, t)
    rising = (rising_start, t)
    through(high_end, -1)
    to(move, low_end + RAMP_WIDE)
    to(MOVE_SETTLE, low_end + RAMP_WIDE)
    through(low_end, -1)
    to(HOLD, low_end - RAMP_WIDE)
    falling = (rising[1], t)
    en_fall = t + 1e-6
    stop = en_fall + OFF_TIME
    return Ramp(tuple(points), rising, falling, plateaus, en_fall, (stop - READ, stop), stop)


def ramp_deck(header, netlist, vdd, raw_name, rate=RAMP_RATE, max_step=RAMP_STEP):
    schedule = ramp_schedule(vdd, rate)
    drive = "\n".join([
        f"vsrc src 0 pwl({pwl(schedule.points)})",
        "xr1 src c1 0 rppd w=1u l=77.6u b=0 $ 20 k, R1",
        "xc1 c1 0 cap_cmim w=258.2u l=258.2u $ 100 pF, C1",
        f".ic v(c1)={START:.4f}",
    ])
    return _deck("piafrac window comparator, slow ramps through both window ends", header, netlist,
                 vdd, drive, schedule.en_fall, schedule.stop, raw_name, max_step), schedule


class Steps(NamedTuple):
    points: tuple
    steps: tuple            # (output name, rising output, time of the step, switching point)
    stop: float


def step_schedule(points):
    """Source points of the delay run: for each switching point, a step from OVERDRIVE on the side
    where the output rests to OVERDRIVE past it. points holds the four switching points."""
    order = (("lo", False, points["lo_up"], +1), ("lo", True, points["lo_down"], -1),
             ("hi", True, points["hi_up"], +1), ("hi", False, points["hi_down"], -1))
    t = DELAY_START
    source = [(0.0, START), (t, START)]
    steps = []
    for output, rising, level, direction in order:
        start = level - direction * OVERDRIVE
        if source[-1][1] != start:
            source.append((t + STEP_EDGE, start))
            t += STEP_HOLD
            source.append((t, start))
        source.append((t + STEP_EDGE, level + direction * OVERDRIVE))
        steps.append((output, rising, t, level))
        t += STEP_HOLD
        source.append((t, level + direction * OVERDRIVE))
    return Steps(tuple(source), tuple(steps), t)


def delay_deck(header, netlist, vdd, points, raw_name, max_step=DELAY_STEP):
    schedule = step_schedule(points)
    drive = "\n".join([
        f"vsrc src 0 pwl({pwl(schedule.points)})",
        "xrstep src c1 0 rppd w=1u l=3.9u b=0 $ 1 k",
    ])
    return _deck("piafrac window comparator, delay at 50 mV overdrive", header, netlist, vdd, drive,
                 2 * schedule.stop, schedule.stop, raw_name, max_step), schedule


# MEASUREMENTS

def crossings(time, signal, level):
    """Every crossing of level, interpolated, as Edges in time order."""
    rises = rising_edges(time, signal, level)
    falls = rising_edges(time, -np.asarray(signal, dtype=float), -level)
    return sorted([Edge(float(t), True) for t in rises] + [Edge(float(t), False) for t in falls])


def one_edge(edges, window, rising, name):
    """The one edge of an output in window, which must go the way given; any other fails."""
    inside = [edge for edge in edges if window[0] <= edge.time <= window[1]]
    if len(inside) != 1 or inside[0].rising != rising:
        found = ", ".join(f"{'rise' if e.rising else 'fall'} at {e.time * 1e6:.3f} us" for e in inside)
        raise MeasurementError(f"{name} must {'rise' if rising else 'fall'} once between "
                               f"{window[0] * 1e6:.1f} and {window[1] * 1e6:.1f} us, found "
                               f"{found or 'no edge'}")
    return inside[0].time


def switching_from_trace(trace, vdd, schedule):
    """The four switching points (V of c1 where lo or hi crosses mid-rail) and their times."""
    time = trace["time"]
    half = vdd / 2
    lo_edges = crossings(time, trace["v(lo)"], half)
    hi_edges = crossings(time, trace["v(hi)"], half)
    times = {
        "lo_up": one_edge(lo_edges, schedule.rising, False, "lo as c1 rises"),
        "hi_up": one_edge(hi_edges, schedule.rising, True, "hi as c1 rises"),
        "hi_down": one_edge(hi_edges, schedule.falling, False, "hi as c1 falls"),
        "lo_down": one_edge(lo_edges, schedule.falling, True, "lo as c1 falls"),
    }
    points = {name: float(np.interp(t, time, trace["v(c1)"])) for name, t in times.items()}
    return points, times


def threshold_error(points, vdd):
    """Largest distance (V) of a switching point from its window end, and the point's name."""
    ends = {"lo_up": WINDOW_END, "lo_down": WINDOW_END,
            "hi_up": vdd - WINDOW_END, "hi_down": vdd - WINDOW_END}
    if set(points) != set(ends):
        raise MeasurementError(f"switching points {sorted(points)}, expected {sorted(ends)}")
    distances = {name: abs(points[name] - ends[name]) for name in ends}
    worst = max(distances, key=distances.get)
    return distances[worst], worst


def kick_charge(time, current, t_switch):
    """Charge (C) into the c1 pin around a switching, less the steady current before it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start, stop = t_switch - KICK_BEFORE, t_switch + KICK_AFTER
    if start - KICK_BASE < time[0] or stop > time[-1]:
        raise MeasurementError(f"the kick window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies "
                               f"outside the trace")
    base_time = np.linspace(start - KICK_BASE, start, 201)
    base = np.trapezoid(np.interp(base_time, time, current), base_time) / KICK_BASE
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, current) - base
    return float(np.trapezoid(values, times))


def mean_power(time, supply_current, reference_current, vdd, window):
    """Mean power (W) of the block over window: its own supply and its reference current."""
    time = np.asarray(time, dtype=float)
    start, stop = window
    if start < time[0] or stop > time[-1] or not start < stop:
        raise MeasurementError(f"power window {start * 1e6:.3f} to {stop * 1e6:.3f} us is outside "
                               "the trace")
    grid = np.linspace(start, stop, 401)
    total = -np.interp(grid, time, supply_current) + np.interp(grid, time, reference_current)
    return float(vdd * np.trapezoid(total, grid) / (stop - start))


def delays_from_trace(trace, vdd, schedule):
    """Delay of each step, from the pin crossing its switching point to the output at mid-rail."""
    time = trace["time"]
    half = vdd / 2
    edges = {"lo": crossings(time, trace["v(lo)"], half), "hi": crossings(time, trace["v(hi)"], half)}
    delays = {}
    for output, rising, t_step, level in schedule.steps:
        window = (t_step, t_step + STEP_HOLD)
        name = f"{output}_{'rise' if rising else 'fall'}"
        pin = [edge for edge in crossings(time, trace["v(c1)"], level)
               if window[0] <= edge.time <= window[1]]
        if not pin:
            raise MeasurementError(f"{name}: the pin never crosses {level:.4f} V after the step")
        t_out = one_edge(edges[output], window, rising, f"{output} after its step")
        delays[name] = t_out - pin[0].time
    return delays


def check_off(trace, vdd, window):
    """The block with en low: its current (A) and its outputs, which must both sit low."""
    time = trace["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no points while en is low")
    for name in ("v(lo)", "v(hi)"):
        if np.max(trace[name][inside]) > 0.1 * vdd:
            raise MeasurementError(f"{name} reaches {np.max(trace[name][inside]):.3f} V while en is low")
    return float(np.max(np.abs(-trace["i(vwin)"][inside] + trace["i(vib)"][inside])))


def same_sample(first, second):
    if not first > 0 or abs(second / first - 1) > SAMPLE_MATCH:
        raise MeasurementError(f"the reference current reads {first * 1e6:.6f} uA in the ramp run and "
                               f"{second * 1e6:.6f} uA in the delay run, so they are not one sample")


# RUNS

def ramp_results(log, raw_path, vdd, schedule):
    """Switching points, kicks, power, off current and c1 current from the ramp run."""
    trace = raw.read_raw(raw_path, SAVED.split())
    time = trace["time"]
    points, times = switching_from_trace(trace, vdd, schedule)
    error, worst = threshold_error(points, vdd)
    return {
        "points": points,
        "threshold_error": error,
        "worst": worst,
        "hysteresis": {"lo": points["lo_up"] - points["lo_down"],
                       "hi": points["hi_up"] - points["hi_down"]},
        "kicks": {name: kick_charge(time, trace["i(vkick)"], t) for name, t in times.items()},
        "powers": {name: mean_power(time, trace["i(vwin)"], trace["i(vib)"], vdd, window)
                   for name, window in schedule.plateaus.items()},
        "off_current": check_off(trace, vdd, schedule.off),
        "c1_current": max(abs(float(np.interp(window[1], time, trace["i(vkick)"])))
                          for window in schedule.plateaus.values()),
        "reference_current": read_log(log, ["start_bias"])["start_bias"],
    }


def delay_results(log, raw_path, vdd, schedule, reference_current):
    """Delays of the step run, which must be the same mismatch sample as the ramp run."""
    same_sample(reference_current, read_log(log, ["start_bias"])["start_bias"])
    return delays_from_trace(raw.read_raw(raw_path, SAVED.split()), vdd, schedule)


def run_stepped(make_deck, max_step, work, name):
    """(log, schedule, retries) of a run whose deck make_deck(max_step) writes. A run that stops on
    a time step too small is run again at a shorter maximum step, up to RETRIES times."""
    for retries in range(RETRIES + 1):
        deck, schedule = make_deck(max_step * RETRY_SCALE ** retries)
        try:
            return run(deck, work, name), schedule, retries
        except SimulationError as error:
            if "Timestep too small" not in str(error) or retries == RETRIES:
                raise


def release_points(header, netlist, vdd, work):
    """The four switching points of the ramp run alone (lo_up, lo_down, hi_up, hi_down, V), for a
    bench that needs only where the comparator releases (the vco bench's lock window, DR41)."""
    work = Path(work)
    log, ramps, _ = run_stepped(
        lambda step: ramp_deck(header, netlist, vdd, "ramp.raw", RAMP_RATE, step), RAMP_STEP, work, "ramp")
    trace = raw.read_raw(work / "ramp.raw", SAVED.split())
    return switching_from_trace(trace, vdd, ramps)[0]


def measure(header, netlist, vdd, work, rate=RAMP_RATE):
    """Switching points, hysteresis, delays, kick, power and off current at the corner of header."""
    work = Path(work)
    log, ramps, ramp_retries = run_stepped(
        lambda step: ramp_deck(header, netlist, vdd, "ramp.raw", rate, step), RAMP_STEP, work, "ramp")
    result = ramp_results(log, work / "ramp.raw", vdd, ramps)
    log, steps, delay_retries = run_stepped(
        lambda step: delay_deck(header, netlist, vdd, result["points"], "delay.raw", step), DELAY_STEP,
        work, "delay")
    result["delays"] = delay_results(log, work / "delay.raw", vdd, steps, result["reference_current"])
    result["retries"] = ramp_retries + delay_retries
    return result


def model_parameters(result):
    """The model's names for the switching points and delays (the slower edge of each output)."""
    points, delays = result["points"], result["delays"]
    values = (points["lo_up"], points["lo_down"], points["hi_up"], points["hi_down"],
              max(delays["lo_fall"], delays["lo_rise"]), max(delays["hi_rise"], delays["hi_fall"]))
    return dict(zip(MODEL_NAMES, values))


def switching_points(header, netlist, vdd, work):
    """The window comparator's parameters for the model, from its bench's runs at this corner."""
    return model_parameters(measure(header, netlist, vdd, work))
