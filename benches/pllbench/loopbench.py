import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import agreement, fit, loopdeck, mash, ngspice, phase, pump, raw, settle, vco

ROOT = Path(__file__).resolve().parents[2]
STEP_BENCH = ROOT / "build" / "model" / "Vtb_step"
CHANNEL = 19
SETTLE_CYCLES = 192
MODEL_SETTLE_CYCLES = 1920  # ten R1 C1 time constants, so that the model's own equilibrium settles
STEP_CYCLES = 40
START_OFFSET = 40e-12
FILTER_STEP = 0.02
WINDOW = 32
FIT_SPAN = 0.05
# The run with the reference held ends past its first divider edge, which falls 4.4 to 4.6 ns after
# the divider's release; the divider delay in the loop comes from the probe's later edges.
FIRST_RUN = 16e-9
REFERENCE_BUFFER_DELAY = 85e-12
TRANSISTOR_STEP = 8e-12
PULSE_LEAD = 1.5e-9         # charge windows open this far ahead of each reference edge
PUMP_SKIP = 4               # cycles of the pump's own start, off the pump answer's line
PROBE_CYCLES = 8
PROBE_SKIP = 3              # divider periods of the VCO's start-up, off its offset
SHORT_CYCLES = 128          # fitted run that finds the settling run's own settled error
PARALLEL_RUNS = 4           # the three transistor runs and the settling chain side by side
POWER_CLOSURE = 1e-3        # the blocks' sum against the supply's own figure, as a share

# SETTLING RUN STEP
# The settling run's VCO is a phase integrator, so only the detector, pump and divider edges need
# short steps: the reference's breakpoints and the settling deck's edge grid place them. A 10 ps
# limit took about 1,060 steps a reference cycle, 25 ps with the grid about 570, with the settled
# error, spread and drift within a fraction of a ps of the 10 ps run at tt. At 50 ps the pump's
# charge moved by 1 to 2 fC a cycle and the settled error by 17 ps (the loop design failures,
# Settling run step).
SETTLE_STEP = 25e-12

# PUMP ANSWER BAND
# The pump's charge a cycle against the raw error of that cycle, over a transistor run, must lie
# within 10% of the pump bench's transfer slope near lock. The bench holds the same detector, pump
# and filter, so the two differ only by what the loop adds: the modulator's wider spread of pulse
# widths over a transfer curve that bends by about 1% across it, cp about 0.1 V from the bench's
# vdd/2, and the dump node's memory of the previous, unequal pulse (1.5% at tt). A pump at half or
# twice its current, or answering with the wrong sign, lies far outside.
PUMP_BAND = 0.10


class RunCost(NamedTuple):
    minutes: float   # CPU of the ngspice process
    steps: int       # time points of the transient

    @property
    def ms_per_step(self):
        return self.minutes * 60e3 / self.steps


def run_cost(log, cpu_s):
    """CPU minutes and time points of one ngspice run, from its process's CPU seconds and its log."""
    if not (np.isfinite(cpu_s) and cpu_s > 0):
        raise phase.MeasurementError(f"run CPU {cpu_s} s")
    minutes = cpu_s / 60
    try:
        steps = ngspice.steps_of(log)
    except ngspice.SimulationError as error:
        raise phase.MeasurementError(str(error)) from None
    if steps < 2:
        raise phase.MeasurementError(f"the transient has {steps} time points")
    return RunCost(minutes, steps)


def timed_run(deck, folder, name):
    """Run a deck and return its cost. Runs go side by side, so each takes the CPU of its own
    ngspice process from the ledger; ngspice's own transient time counts the waits for a core."""
    log = ngspice.run(deck, folder, name)
    return run_cost(log, ngspice.last_entry().cpu_s)


def model_start(band_curve, f_channel, vdd, guess):
    """Filter voltage at which the model's band curve gives the channel: the model's own lock point.

    Of the roots inside the pump window on a rising stretch of the curve, the one nearest guess.
    """
    low, high = vco.window(vdd)
    f0, f1, f2 = (float(c) for c in band_curve)
    if not all(np.isfinite((f0, f1, f2, f_channel, guess))):
        raise phase.MeasurementError(f"band curve {band_curve}, channel {f_channel}, guess {guess}")
    roots = np.polynomial.polynomial.polyroots([f0 - f_channel, f1, f2])
    real = [float(r.real) for r in np.atleast_1d(roots) if abs(r.imag) < 1e-9 * max(1.0, abs(r.real))]
    rising = [v for v in real if low <= v <= high and f1 + 2 * f2 * v > 0]
    if not rising:
        raise phase.MeasurementError(f"the band curve does not reach {f_channel / 1e6:.3f} MHz on a rising "
                                     f"stretch between {low:.3f} and {high:.3f} V")
    return min(rising, key=lambda v: abs(v - guess))


def model_blocks(header, netlist, vdd, temp, code, work):
    """Pump and detector at the lock lags, the channel's band curve over the pump window and the
    loop filter."""
    pump_figures = pump.measure_lock(header, netlist, vdd, work / "pump")
    band_curve = fit.quadratic(fit.plateau_points(vdd),
                               fit.reference_curve(header, netlist, vdd, code, work / "band", temp)[0])
    filter_values = fit.loop_filter(header, netlist, vdd, code, work / "filter")
    return pump_figures, band_curve, filter_values


def lock_plot(path, time, vtune, cycle_time, error, corner, channel=CHANNEL):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(time * 1e6, vtune, lw=0.6)
    top.set_ylabel("vtune (V)")
    bottom.plot(cycle_time * 1e6, error * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("corrected error (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Settling run at {corner}, channel {channel}: transistor detector, pump, "
                  "filter and bias, fitted VCO and divider", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def steps_plot(path, runs, corner, channel=CHANNEL):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, (title, transistor, model) in zip(axes, runs):
        axis.plot(transistor * 1e12, ".-", ms=3, lw=0.7, label="transistors")
        axis.plot(model * 1e12, ".-", ms=3, lw=0.7, label="model")
        axis.axhline(0, color="0.6", lw=0.5)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("reference cycle")
    axes[0].set_ylabel("stepped run less its twin (ps)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Step responses at {corner}, channel {channel}: transistor runs against the fitted model",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# POWER BY BLOCK

def block_powers(time, trace, meters, vdd, t_start, t_stop, total):
    """Mean power (W) of each leaf cell over the window, instances of one cell summed, from the
    supply meters of the loop deck (positive while the block draws). The sum must meet the
    supply's own figure total, or a block is off its meter."""
    powers = {}
    for meter in meters:
        if meter.current not in trace:
            raise phase.MeasurementError(f"the trace has no {meter.current}")
        power = phase.average_power(time, -trace[meter.current], vdd, t_start, t_stop)
        powers[meter.block] = powers.get(meter.block, 0.0) + power
    if not total > 0 or abs(sum(powers.values()) / total - 1) > POWER_CLOSURE:
        raise phase.MeasurementError(f"the blocks draw {sum(powers.values()) * 1e3:.4f} mW, the supply "
                                     f"gives {total * 1e3:.4f} mW")
    return powers


# TRANSISTOR STEP RUNS

def transistor_run(header, netlist, vdd, code, vtune, n_avg, coefficients, folder, source_edge,
                   filter_step=0.0, cycles=STEP_CYCLES, channel=CHANNEL):
    """Reference cycles with every block on transistors and the modulator in d_cosim."""
    threshold = vdd / 2
    stop = source_edge + (cycles + 1.6) * loopdeck.T_REF
    cost = timed_run(loopdeck.deck(header, netlist, vdd, code, vtune, channel, stop, source_edge,
                                   "loop.raw", TRANSISTOR_STEP, filter_step), folder, "loop")
    meters = loopdeck.pll_levels()[1]
    trace = raw.read_raw(folder / "loop.raw", loopdeck.SAVED.split() + [m.current for m in meters])
    time = trace["time"]
    t_ref = phase.rising_edges(time, trace["v(ref)"], threshold)
    t_div = phase.rising_edges(time, trace["v(div)"], threshold)
    t_vco = phase.rising_edges(time, trace["v(tankp)"] - trace["v(tankn)"], 0.0)
    error = phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)
    if error.corrected.size < cycles:
        raise phase.MeasurementError(f"{folder.name}: {error.corrected.size} cycles of error, "
                                     f"{cycles} needed")
    edges = t_ref[error.cycle[:cycles]]

    # Count: each ratio against the word on p0..p3 1 ns after the divider edge that opens it.
    paired = t_div[np.searchsorted(t_div, t_ref[error.cycle[0]] - loopdeck.T_REF / 2):][:error.ratio.size + 1]
    words = sum((np.interp(paired[:-1] + 1e-9, time, trace[f"v(p{bit})"]) > threshold).astype(int) << bit
                for bit in range(4))
    expected = loopdeck.RATIO_BASE + words

    # Pump charge of each cycle from its own output current, over whole reference periods. The
    # first cycles hold the pump's own start from its operating point and are left out of the line.
    charge = phase.cycle_charges(time, trace[loopdeck.PUMP_CURRENT], edges - PULSE_LEAD, loopdeck.T_REF)
    answer = phase.pump_answer(error.raw[PUMP_SKIP:cycles], charge[PUMP_SKIP:])

    # VCO against the fit: frequency over each divider period against vtune averaged over it.
    frequency = error.ratio / np.diff(paired)
    vtunes = np.array([np.mean(np.interp(np.linspace(a, b, 64), time, trace["v(vtune)"]))
                       for a, b in zip(paired[:-1], paired[1:])])

    power = phase.average_power(time, trace["i(vdda)"], vdd, edges[-5], edges[-1])
    late = time >= edges[-5]
    return {
        "cost": cost,
        "corrected": error.corrected[:cycles],
        "raw": error.raw[:cycles],
        "ratios": error.ratio.tolist(),
        "words": expected.tolist(),
        "count_right": bool(np.array_equal(expected, error.ratio)),
        "charge": charge,
        "answer": answer,
        "vco_offset": frequency - np.polynomial.polynomial.polyval(vtunes, coefficients),
        "c1": np.interp(edges, time, trace["v(xpll.c1)"]),
        "window": float(max(np.max(trace["v(winlo)"][late]), np.max(trace["v(winhi)"][late]))),
        "power": power,
        "blocks": block_powers(time, trace, meters, vdd, edges[-5], edges[-1], power),
    }


# MODEL

def divider_and_vco_edges(raw_path, threshold):
    """Rising edges of the divider and of the tank's differential voltage in a loop deck's trace (s)."""
    trace = raw.read_raw(raw_path, ["v(div)", "v(tankp)", "v(tankn)"])
    return (phase.rising_edges(trace["time"], trace["v(div)"], threshold),
            phase.rising_edges(trace["time"], trace["v(tankp)"] - trace["v(tankn)"], 0.0))


def first_edge(raw_path, threshold):
    """First divider edge of the run with the reference held (s)."""
    t_div = divider_and_vco_edges(raw_path, threshold)[0]
    if len(t_div) < 1:
        raise SystemExit(f"the divider gave no edge in {FIRST_RUN * 1e9:.0f} ns")
    return float(t_div[0])


def loop_divider_delay(raw_path, threshold):
    """Divider delay in a loop deck's run (s): from the VCO edge before each divider edge after the
    first, modulo a VCO period, over two edges or more."""
    t_div, t_vco = divider_and_vco_edges(raw_path, threshold)
    if len(t_div) < 3:
        raise SystemExit(f"the divider gave {len(t_div)} edges, three needed for its delay")
    return float(np.mean([edge - t_vco[np.searchsorted(t_vco, edge) - 1] for edge in t_div[1:]]))


def reference_start(t_div_first, estimate):
    """Source edge of the reference whose first edge leads the first divider edge by the error
    estimate. Refuses a start whose first charge window, with the phase step's earlier reference,
    would open before time zero: the divider's hold must place its first edge later."""
    source_edge = t_div_first - estimate - REFERENCE_BUFFER_DELAY
    if not (np.isfinite(source_edge) and estimate > 0):
        raise phase.MeasurementError(f"first divider edge {t_div_first} s, estimate {estimate} s")
    opening = source_edge + REFERENCE_BUFFER_DELAY - agreement.PHASE_STEP - PULSE_LEAD
    if opening < 0:
        raise phase.MeasurementError(f"the first divider edge at {t_div_first * 1e9:.3f} ns puts the first "
                                     f"charge window at {opening * 1e9:.3f} ns, before the trace starts")
    return source_edge


def lock_point(coefficients, f_channel, guess):
    """vtune (V) where the fitted quadratic reaches f_channel, by three Newton steps from guess."""
    v = guess
    for _ in range(3):
        slope = coefficients[1] + 2 * coefficients[2] * v
        v -= (np.polynomial.polynomial.polyval(v, coefficients) - f_channel) / slope
    return float(v)


# The lock error flag's sample and lead times feed nothing that the step bench writes (the same
# step files with 3.0 and 6.0 ns, 2.5 and 0.5 ns), so the plan's values stand for them.
PLAN_LOCK_ERROR = {"lockerr_sample_s": 3.0e-9, "lockerr_lead_s": 2.5e-9}


def settling_start(coefficients, f_channel, vtune):
    """The settling run's own lock point: vtune (V) where the VCO bench's three-point fit, unshifted,
    gives the channel. Refuses a point outside the fit's three points or on a falling stretch."""
    v = lock_point(coefficients, f_channel, vtune)
    slope = coefficients[1] + 2 * coefficients[2] * v
    if not (np.isfinite(v) and abs(v - vtune) <= FIT_SPAN and slope > 0):
        raise phase.MeasurementError(f"the VCO fit gives the channel at {v} V with {slope} Hz/V, "
                                     f"against {vtune:.4f} V +- {FIT_SPAN} V from the tune")
    return v


def model_params(band_curve, code, pump_figures, divider_delay, filter_values, vdd):
    """Parameter file entries: the channel's band, pump with its compliance, divider and filter from
    this corner's block runs. Bands other than the channel's, the start-up and preset entries and
    the lock error's timing keep the plan's values; the step bench reads none of them. The VCO's
    fall-off past the window and the window comparator are left out (fit.OPTIONAL): the step runs
    stay near lock, and the model stops if vtune leaves the window."""
    low, high = vco.window(vdd)
    params = {"bias_start_s": 1.0e-6, "vco_start_s": 1.0e-6, "vco_vlow": low, "vco_vhigh": high,
              "lf_r_preset": 150.0, "lf_v_preset": vdd / 2, "vdd": vdd, "div_delay_s": divider_delay}
    for k in range(vco.CODES):
        centre = 2620e6 - 22e6 * k
        plan = (centre - 60e6 * 0.6, 60e6, 0.0)
        curve = band_curve if k == code else plan
        for name, value in zip(("f0", "f1", "f2"), curve):
            params[f"vco_{name}_{k}"] = value
        for name, value in zip(("f0", "f1", "f2"), (plan[0] - 21.9e6, plan[1], plan[2])):
            params[f"vco_other_{name}_{k}"] = value
    for name in ["cp_up_a", "cp_dn_a", "cp_bleed_a", "cp_q_offset_c", "pfd_reset_s"] + fit.PUMP_COMPLIANCE:
        params[name] = pump_figures[name]
    params.update(PLAN_LOCK_ERROR)
    params.update(filter_values)
    return params


def read_step(path):
    """Rows of a Vtb_step out file: t_ref_s, t_div_s, ratio, vtune."""
    path = Path(path)
    if not path.is_file():
        raise phase.MeasurementError(f"{path}: no such step file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise phase.MeasurementError(f"{path}:{number}: expected 4 columns, got {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise phase.MeasurementError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise phase.MeasurementError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise phase.MeasurementError(f"{path}: values that are not finite")
    return {"t_ref": table[:, 0], "t_div": table[:, 1], "ratio": table[:, 2].astype(int),
            "vtune": table[:, 3]}


def model_error(step, n_avg):
    """Corrected error of each model cycle, as the transistor runs take it."""
    raw_error = step["t_div"] - step["t_ref"]
    period = float(np.mean(np.diff(step["t_ref"])))
    return raw_error - phase.accumulated_quantization(step["ratio"], n_avg, period)


def model_step(params_path, code, start, ref_first, cycles, folder, name, channel=CHANNEL):
    """One Vtb_step run from a filter voltage and a first reference edge."""
    if not STEP_BENCH.is_file():
        raise FileNotFoundError(f"{STEP_BENCH} is missing, build it with make model")
    integer, fraction = loopdeck.channel_word(channel)[:2]
    out = Path(folder) / f"{name}.txt"
    command = [str(STEP_BENCH), f"+params={params_path}", f"+band={code}", f"+integer={integer}",
               f"+fraction={fraction}", f"+v_c1={start:.6f}", f"+v_cp={start:.6f}",
               f"+v_vtune={start:.6f}", f"+ref_first_s={ref_first:.6e}", f"+cycles={cycles}",
               f"+out={out}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"Vtb_step failed in {folder}/{name}.log: "
                           f"{(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return read_step(out)


def settle_error(folder, raw_name, n_avg, threshold):
    """Trace, reference edges and corrected error of a settling-deck run."""
    trace = raw.read_raw(folder / raw_name, ["v(ref)", "v(div)", "v(phase)", "v(vtune)", "i(vpump)"])
    t_ref = phase.rising_edges(trace["time"], trace["v(ref)"], threshold)
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], threshold)
    t_vco = settle.vco_edges(trace["time"], trace["v(phase)"])
    return trace, t_ref, phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)


def settling(header, netlist, vdd, coefficients, start, divider_delay, lead, n_avg, folder,
             channel=CHANNEL):
    """Settling run from filter voltage start, started START_OFFSET short of its own settled error,
    which a shorter run of the same deck finds first."""
    threshold = vdd / 2

    # SHORT FITTED RUN
    short_cost = timed_run(settle.deck(header, netlist, vdd, coefficients, start, divider_delay, channel,
                                       SHORT_CYCLES, lead, "short.raw", SETTLE_STEP), folder, "short")
    short = settle_error(folder, "short.raw", n_avg, threshold)[2]
    short_settled = phase.lock_decision(short.corrected, WINDOW).mean

    # SETTLING RUN
    # A later reference source edge moves every error by the same time, so the start is set from
    # the short run's first error.
    lead += short_settled - START_OFFSET - short.corrected[0]
    cost = timed_run(settle.deck(header, netlist, vdd, coefficients, start, divider_delay, channel,
                                 SETTLE_CYCLES, lead, "settle.raw", SETTLE_STEP), folder, "settle")
    return {"short_cost": short_cost, "cost": cost, "lead": lead, "short_settled": short_settled,
            "short_start": float(short.corrected[0])}


def model_run(params_path, code, start, ref_first, folder, name, n_avg, channel=CHANNEL):
    """Corrected error and lock decision of one model run."""
    step = model_step(params_path, code, start, ref_first, MODEL_SETTLE_CYCLES, folder, name, channel)
    error = model_error(step, n_avg)
    return {"error": error, "decision": phase.lock_decision(error, WINDOW)}


def print_cost(name, cost, cycles=None):
    per_cycle = f", {cost.steps / cycles:.0f} steps a reference cycle" if cycles else ""
    print(f"run {name}: {cost.steps} steps, {cost.minutes:.2f} min, {cost.ms_per_step:.2f} ms a step{per_cycle}")
    print(f"{name}_steps = {cost.steps}")
    print(f"{name}_ms_per_step = {cost.ms_per_step:.3f}")


def main(channel=CHANNEL):
    wall_start = time.monotonic()
    header, netlist, work, corner, vdd, temp = ngspice.bench_env()
    n_avg = loopdeck.channel_word(channel)[2]
    f_channel = n_avg * loopdeck.F_REF
    threshold = vdd / 2
    cpu = {}
    costs = {}

    # BAND AND FILTER VOLTAGE FOR THE CHANNEL
    code, vtune, f_tuned = vco.tune(f_channel, header, netlist, vdd, work / "tune")
    print(f"channel {channel}: band {code}, vtune {vtune:.4f} V, free-running {f_tuned / 1e6:.3f} MHz")

    pool = ThreadPoolExecutor(max_workers=PARALLEL_RUNS)
    try:
        # VCO FIT FOR THE SETTLING RUN, AND THE MODEL'S BLOCK RUNS, BESIDE THE FIRST RUN
        # Three points 50 mV apart around the lock point.
        points = [vtune - FIT_SPAN, vtune, vtune + FIT_SPAN]

        def fit_point(v):
            f = vco.frequency(code, v, header, netlist, vdd, work / "fit")
            return f, ngspice.last_entry().cpu_s / 60

        def divider_block(folder):
            delay = fit.divider_delay(header, netlist, vdd, code, folder)
            return delay, ngspice.last_entry().cpu_s / 60

        tune_minutes = ngspice.cpu_minutes()
        fit_jobs = [pool.submit(fit_point, v) for v in (points[0], points[2])]
        blocks_job = pool.submit(model_blocks, header, netlist, vdd, temp, code, work)
        # The divider's delay for the settling run and the model comes from its block run, as the
        # model bench takes it, not from the loop's first run, so that neither depends on how the
        # loop deck steps.
        divider_job = pool.submit(divider_block, work / "divider")

        # FIRST DIVIDER EDGE AND DIVIDER DELAY, TRANSISTORS, REFERENCE HELD
        first = work / "first"
        costs["first"] = timed_run(loopdeck.deck(header, netlist, vdd, code, vtune, channel, FIRST_RUN,
                                                 None, "first.raw"), first, "first")
        (f_low, low_minutes), (f_high, high_minutes) = (job.result() for job in fit_jobs)
        cpu["tune_and_fit"] = tune_minutes + low_minutes + high_minutes
        frequencies = [f_low, f_tuned, f_high]
        fit_coefficients = settle.fit_vco(points, frequencies)
        kvco = (frequencies[2] - frequencies[0]) / (2 * FIT_SPAN)
        print(f"VCO fit: {', '.join(f'{f / 1e6:.3f}' for f in frequencies)} MHz, Kvco {kvco / 1e6:.1f} MHz/V")
        v_settle = settling_start(fit_coefficients, f_channel, vtune)
        print(f"settling run's start: {v_settle:.5f} V, where the fit gives the channel "
              f"({(v_settle - vtune) * 1e3:+.2f} mV from the tuned vtune)")
        t_div_first = first_edge(first / "first.raw", threshold)
        divider_delay, cpu["divider"] = divider_job.result()
        print(f"first divider edge {t_div_first * 1e9:.3f} ns; divider delay {divider_delay * 1e12:.1f} ps "
              "in its block run")

        # LOCK POINT OF THE LOADED VCO
        # In the VCO bench the tank drives a divider cell held at divide-by-2, in the loop the whole
        # divider, so the two VCOs differ at the same vtune. A short closed-loop run near the expected
        # error measures the loop's VCO against the fit, once its start-up has passed, and the fit
        # and the filter's start move to the loop's own lock point.
        estimate = loopdeck.static_lead() - settle.quantization_mean(channel, SETTLE_CYCLES)
        source_edge = reference_start(t_div_first, estimate)
        probe = transistor_run(header, netlist, vdd, code, vtune, n_avg, fit_coefficients, work / "probe",
                               source_edge, cycles=PROBE_CYCLES, channel=channel)
        costs["probe"] = probe["cost"]
        loop_delay = loop_divider_delay(work / "probe" / "loop.raw", threshold)
        vco_offset = float(np.mean(probe["vco_offset"][PROBE_SKIP:]))
        coefficients = fit_coefficients + np.array([vco_offset, 0.0, 0.0])
        v_lock = lock_point(coefficients, f_channel, vtune)
        print(f"loop VCO against the VCO bench: {', '.join(f'{x / 1e6:+.3f}' for x in probe['vco_offset'])} "
              f"MHz by divider period, {vco_offset / 1e6:+.3f} MHz after the first {PROBE_SKIP}; "
              f"lock point {v_lock:.5f} V ({(v_lock - vtune) * 1e3:+.2f} mV from the VCO bench); "
              f"divider delay {loop_delay * 1e12:.1f} ps in the loop")

        # TRANSISTOR RUNS AND SETTLING RUN, SIDE BY SIDE
        # One start near the lock point: the probe's lock point and its error estimate. The twin is
        # unstepped; the phase step places the reference 40 ps early; the frequency step adds 20 mV
        # to every filter capacitor. The settling run takes nothing from the transistor runs: its
        # VCO is the VCO bench's fit, started where that fit gives the channel, and its divider the
        # block run's. It starts 40 ps short of its own settled error, on the side away from the
        # pump's own gain error, with the reference buffer's typical delay.
        jobs = {
            "twin": pool.submit(transistor_run, header, netlist, vdd, code, v_lock, n_avg, coefficients,
                                work / "twin", source_edge, channel=channel),
            "phase": pool.submit(transistor_run, header, netlist, vdd, code, v_lock, n_avg, coefficients,
                                 work / "phase_step", source_edge - agreement.PHASE_STEP, channel=channel),
            "frequency": pool.submit(transistor_run, header, netlist, vdd, code, v_lock, n_avg,
                                     coefficients, work / "frequency_step", source_edge, FILTER_STEP,
                                     channel=channel),
        }
        settle_folder = work / "settle"
        settle_job = pool.submit(settling, header, netlist, vdd, fit_coefficients, v_settle, divider_delay,
                                 estimate + REFERENCE_BUFFER_DELAY, n_avg, settle_folder, channel)
        runs = {name: job.result() for name, job in jobs.items()}
        settled = settle_job.result()
        pump_figures, band_curve, filter_values = blocks_job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    before_model = ngspice.cpu_minutes()
    for name, run in runs.items():
        costs[name] = run["cost"]
    costs["settle_short"] = settled["short_cost"]
    costs["settle"] = settled["cost"]
    cpu["blocks"] = (before_model - cpu["tune_and_fit"] - cpu["divider"]
                     - sum(cost.minutes for cost in costs.values()))

    pump.transfer_plot(work / f"pump_{corner}.png", pump_figures, corner)
    print(f"pump bench: up {pump_figures['cp_up_a'] * 1e6:.2f} uA, down {pump_figures['cp_dn_a'] * 1e6:.2f} uA, "
          f"bleed {pump_figures['cp_bleed_a'] * 1e6:.3f} uA at vdd/2; up {pump_figures['up_low_a'] * 1e6:.2f} "
          f"to {pump_figures['up_high_a'] * 1e6:.2f}, down {pump_figures['dn_low_a'] * 1e6:.2f} to "
          f"{pump_figures['dn_high_a'] * 1e6:.2f}, bleed {pump_figures['bleed_low_a'] * 1e6:.3f} to "
          f"{pump_figures['bleed_high_a'] * 1e6:.3f} uA from 0.3 V to vdd-0.3 V")
    print(f"pump bench: slope {pump_figures['slope_lock_a'] * 1e6:.2f} uA near lock, balance at a "
          f"{pump_figures['static_offset_s'] * 1e9:.4f} ns divider lag, model charge "
          f"{pump_figures['cp_q_offset_c'] * 1e15:+.3f} fC a cycle, reset {pump_figures['pfd_reset_s'] * 1e12:.1f} ps")
    band_kvco = band_curve[1] + 2 * band_curve[2] * vtune
    band_error = np.polynomial.polynomial.polyval(vtune, band_curve) - f_tuned
    print(f"band {code} curve over the window: f0 {band_curve[0] / 1e6:.3f} MHz, f1 "
          f"{band_curve[1] / 1e6:.3f} MHz/V, f2 {band_curve[2] / 1e6:.3f} MHz/V2; at the lock point "
          f"Kvco {band_kvco / 1e6:.1f} MHz/V and {band_error / 1e6:+.3f} MHz from the tuned frequency")
    print("filter: " + ", ".join(f"{name} {value:.4g}" for name, value in filter_values.items()))

    # SETTLING RUN
    trace, t_ref, result = settle_error(settle_folder, "settle.raw", n_avg, threshold)
    decision = phase.lock_decision(result.corrected, WINDOW)
    raw_static = float(np.mean(result.raw[-WINDOW:]))
    settle_answer = phase.pump_answer(result.raw[PUMP_SKIP:], phase.cycle_charges(
        trace["time"], trace["i(vpump)"], t_ref[result.cycle[PUMP_SKIP:]] - PULSE_LEAD, loopdeck.T_REF))
    f_start = np.polynomial.polynomial.polyval(v_settle, fit_coefficients)
    reference_delay = t_ref[0] - (settle.first_divider_edge(f_start, divider_delay)[1] - settled["lead"])
    start_offset = result.corrected[0] - decision.mean
    lock_plot(work / f"lock_{corner}.png", trace["time"], trace["v(vtune)"], t_ref[result.cycle],
              result.corrected, corner, channel)
    print(f"settling run: short run of {SHORT_CYCLES} cycles from {settled['short_start'] * 1e9:.4f} ns "
          f"settled at {settled['short_settled'] * 1e9:.4f} ns; the {SETTLE_CYCLES}-cycle run starts at "
          f"{result.corrected[0] * 1e9:.4f} ns and settles at {decision.mean * 1e9:.4f} ns "
          f"({start_offset * 1e12:+.1f} ps), reference buffer {reference_delay * 1e12:.1f} ps, "
          f"max step {SETTLE_STEP * 1e12:.0f} ps, locked {decision.locked}")
    print(f"settling run: pump answer {settle_answer.slope * 1e6:.2f} uA, balance at a "
          f"{settle_answer.balance * 1e9:.4f} ns raw error, largest cycle off the line "
          f"{settle_answer.residual * 1e15:.2f} fC")

    # MODEL, EACH RUN FROM ITS OWN LOCK STATE
    before = ngspice.cpu_minutes()
    params_path = work / "model_params.txt"
    fit.write_params(params_path, model_params(band_curve, code, pump_figures, divider_delay,
                                               filter_values, vdd), leave_out=fit.OPTIONAL)
    with params_path.open("a") as file:
        file.write(f"# band {code}, the pump with its compliance, detector, divider and filter come from "
                   "this corner's block runs; the other bands, the other temperature, the start-up and "
                   "preset entries and the lock error's sample and lead times hold the plan's values, "
                   "which the step bench does not read; the fall-off past the window and the window "
                   "comparator are left out\n")
    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    # The model's filter starts where its own band curve gives the channel. Its offset from the
    # loop's VCO at the transistors' lock point is reported, not used.
    v_model = model_start(band_curve, f_channel, vdd, v_lock)
    model_vco_offset = np.polynomial.polynomial.polyval(v_lock, band_curve) - f_channel
    band_kvco_model = band_curve[1] + 2 * band_curve[2] * v_model
    # The model's VCO starts at phase 0 at time 0, so its first divider edge is its own; the first
    # reference edge is placed from it. A first run from the transistors' error estimate finds the
    # model's settled error, and its twin and steps start there.
    probe_edge = mash.RESET_INTEGER / f_channel + divider_delay + 1e-9
    model_first = model_step(params_path, code, v_model, probe_edge, 2, folder, "first", channel)["t_div"][0]
    if not probe_edge - loopdeck.T_REF / 2 < model_first < probe_edge:
        raise phase.MeasurementError(f"the model's first divider edge at {model_first * 1e9:.3f} ns "
                                     f"does not precede the probe's reference edge at "
                                     f"{probe_edge * 1e9:.3f} ns")
    model_lock = model_run(params_path, code, v_model, model_first - estimate, folder, "lock", n_avg, channel)
    model_settled = model_lock["decision"].mean
    ref_first = model_first - model_settled
    model = {"twin": model_run(params_path, code, v_model, ref_first, folder, "twin", n_avg, channel),
             "phase": model_run(params_path, code, v_model, ref_first - agreement.PHASE_STEP, folder,
                                "phase_step", n_avg, channel),
             "frequency": model_run(params_path, code, v_model + FILTER_STEP, ref_first, folder,
                                    "frequency_step", n_avg, channel)}
    cpu["model"] = ngspice.cpu_minutes() - before

    # AGREEMENT OF THE TWIN RESPONSES
    transistor_drift = agreement.frequency_step_drift(kvco, FILTER_STEP, f_channel, loopdeck.T_REF)
    model_drift = agreement.frequency_step_drift(band_kvco_model, FILTER_STEP, f_channel, loopdeck.T_REF)
    bounds = {"phase": (agreement.step_bounds("phase"), agreement.step_bounds("phase")),
              "frequency": (agreement.step_bounds("frequency", transistor_drift),
                            agreement.step_bounds("frequency", model_drift))}
    responses = {}
    for name in ("phase", "frequency"):
        responses[name] = (runs[name]["corrected"] - runs["twin"]["corrected"],
                           model[name]["error"] - model["twin"]["error"])
        print(f"{name} step responses, first cycles (ps): transistors "
              f"{', '.join(f'{x * 1e12:+.2f}' for x in responses[name][0][:6])}; model "
              f"{', '.join(f'{x * 1e12:+.2f}' for x in responses[name][1][:6])}")
    figures = {name: agreement.step_agreement(runs[name]["corrected"], runs["twin"]["corrected"],
                                              model[name]["error"], model["twin"]["error"],
                                              *bounds[name])
               for name in ("phase", "frequency")}
    steps_plot(work / f"steps_{corner}.png",
               [(f"{name} step", responses[name][0], responses[name][1][:STEP_CYCLES])
                for name in ("phase", "frequency")], corner, channel)

    # JUDGEMENT
    slope = pump_figures["slope_lock_a"]
    stepped = {name: runs[name] for name in ("phase", "frequency")}
    count_right = all(run["count_right"] for run in stepped.values())
    correction_right = all(run["answer"].slope > 0 for run in stepped.values())
    pump_right = all(abs(run["answer"].slope / slope - 1) <= PUMP_BAND for run in stepped.values())
    transistor_minutes = sum(run["cost"].minutes for run in runs.values())
    step_ms = runs["twin"]["cost"].ms_per_step
    full_minutes = step_ms * (SETTLE_CYCLES * loopdeck.T_REF / TRANSISTOR_STEP) / 60e3
    for name, cost in costs.items():
        cpu[name] = cost.minutes
    cpu["total"] = ngspice.cpu_minutes()
    model_static = model["twin"]["decision"]

    for name, run in runs.items():
        answer = run["answer"]
        offset = run["vco_offset"]
        print(f"{name} run on transistors: ratios {run['ratios']}, words {run['words']}")
        print(f"{name} run on transistors: pump answer {answer.slope * 1e6:.2f} uA "
              f"({100 * (answer.slope / slope - 1):+.1f}% from the pump bench), balance at a "
              f"{answer.balance * 1e9:.4f} ns raw error, largest cycle off the line "
              f"{answer.residual * 1e15:.2f} fC, charge {np.sum(run['charge']) * 1e15:+.1f} fC over "
              f"{STEP_CYCLES} cycles, C1 {run['c1'][0]:.5f} to {run['c1'][-1]:.5f} V, last 8 cycles "
              f"at {np.mean(run['corrected'][-8:]) * 1e9:.4f} ns")
        print(f"{name} run on transistors: VCO against the fit moved by the probe, first three periods "
              f"{', '.join(f'{x / 1e6:+.3f}' for x in offset[:3])} MHz, then "
              f"{np.mean(offset[3:]) / 1e6:+.3f} MHz on average")
    for name in ("phase", "frequency"):
        print(f"{name} step agreement: {figures[name].error_pct:.1f}% at cycle {figures[name].cycle}, "
              f"largest transistor deviation {figures[name].deviation * 1e12:.1f} ps")
    for name, run in model.items():
        print(f"model {name} run: settled at {run['decision'].mean * 1e9:.4f} ns (spread "
              f"{run['decision'].spread * 1e12:.2f} ps, drift {run['decision'].drift * 1e12:.2f} ps)")
    print(f"model start: {v_model:.5f} V, where band {code} gives the channel (Kvco {band_kvco_model / 1e6:.1f} "
          f"MHz/V), {(v_model - v_lock) * 1e3:+.2f} mV from the transistors' lock point, where the band "
          f"curve is {model_vco_offset / 1e6:+.3f} MHz from the channel")
    print(f"static offsets: settling run {decision.mean * 1e9:.4f} ns, model "
          f"{model_static.mean * 1e9:.4f} ns, difference {(model_static.mean - decision.mean) * 1e12:+.2f} ps")
    print(f"transistor step {step_ms:.1f} ms, so a {SETTLE_CYCLES}-cycle run on transistors would take "
          f"about {full_minutes:.0f} min")
    for name, cost in costs.items():
        cycles = {"settle": SETTLE_CYCLES, "settle_short": SHORT_CYCLES, "probe": PROBE_CYCLES}.get(
            name, STEP_CYCLES if name in runs else None)
        print_cost(name, cost, cycles)
    print("cpu: " + ", ".join(f"{name} {minutes:.2f} min" for name, minutes in cpu.items()))
    print(f"start_offset_ps = {start_offset * 1e12:.1f}")
    print(f"static_offset_ns = {decision.mean * 1e9:.4f}")
    print(f"model_static_offset_ns = {model_static.mean * 1e9:.4f}")
    print(f"static_offset_difference_ps = {(model_static.mean - decision.mean) * 1e12:.2f}")
    print(f"raw_static_offset_ns = {raw_static * 1e9:.4f}")
    print(f"pump_static_offset_ns = {pump_figures['static_offset_s'] * 1e9:.4f}")
    print(f"spread_ps = {decision.spread * 1e12:.3f}")
    print(f"drift_ps = {decision.drift * 1e12:.3f}")
    print(f"model_vco_offset_mhz = {model_vco_offset / 1e6:.3f}")
    print(f"model_start_v = {v_model:.5f}")
    print(f"lock_point_v = {v_lock:.5f}")
    print(f"settle_start_v = {v_settle:.5f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.1f}")
    print(f"loop_divider_delay_ps = {loop_delay * 1e12:.1f}")
    print(f"tune_fit_cpu_min = {cpu['tune_and_fit']:.2f}")
    print(f"blocks_cpu_min = {cpu['blocks']:.2f}")
    print(f"divider_cpu_min = {cpu['divider']:.2f}")
    print(f"first_cpu_min = {cpu['first']:.2f}")
    print(f"probe_cpu_min = {cpu['probe']:.2f}")
    print(f"settle_short_cpu_min = {cpu['settle_short']:.2f}")
    print(f"settle_cpu_min = {cpu['settle']:.2f}")
    print(f"twin_cpu_min = {cpu['twin']:.2f}")
    print(f"phase_step_cpu_min = {cpu['phase']:.2f}")
    print(f"frequency_step_cpu_min = {cpu['frequency']:.2f}")
    print(f"transistor_cpu_min = {transistor_minutes:.2f}")
    print(f"model_cpu_min = {cpu['model']:.2f}")
    print(f"bench_cpu_min = {cpu['total']:.2f}")
    print(f"bench_wall_min = {(time.monotonic() - wall_start) / 60:.2f}")
    print(f"full_run_estimate_min = {full_minutes:.1f}")
    print(f"count_right = {int(count_right)}")
    print(f"correction_right = {int(correction_right)}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"pump_slope_ua = {slope * 1e6:.2f}")
    print(f"pump_gain_ua = {runs['phase']['answer'].slope * 1e6:.2f}")
    print(f"pump_gain_frequency_ua = {runs['frequency']['answer'].slope * 1e6:.2f}")
    print(f"pump_gain_settle_ua = {settle_answer.slope * 1e6:.2f}")
    print(f"pump_right = {int(pump_right)}")
    print(f"equilibrium_shift_ps = {(model['phase']['decision'].mean - decision.mean) * 1e12:.2f}")
    print(f"equilibrium_shift_frequency_ps = {(model['frequency']['decision'].mean - decision.mean) * 1e12:.2f}")
    print(f"phase_step_worst_cycle = {figures['phase'].cycle}")
    print(f"freq_step_worst_cycle = {figures['frequency'].cycle}")
    print(f"phase_step_error_pct = {figures['phase'].error_pct:.2f}")
    print(f"freq_step_error_pct = {figures['frequency'].error_pct:.2f}")
    for block, power in runs["twin"]["blocks"].items():
        print(f"power_{block}_mw = {power * 1e3:.4f}")
    print(f"power_mw = {runs['twin']['power'] * 1e3:.3f}")
    print(f"window_out_v = {runs['twin']['window']:.3f}")
    print(f"locked = {int(decision.locked and count_right and correction_right and pump_right)}")
