import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
FIRST_RUN = 40e-9
REFERENCE_BUFFER_DELAY = 85e-12
TRANSISTOR_STEP = 8e-12
PULSE_LEAD = 1.5e-9         # charge windows open this far ahead of each reference edge
PUMP_SKIP = 4               # cycles of the pump's own start, off the pump answer's line
PROBE_CYCLES = 8
PROBE_SKIP = 3              # divider periods of the VCO's start-up, off its offset

# PUMP ANSWER BAND
# The pump's charge a cycle against the raw error of that cycle, over a transistor run, must lie
# within 10% of the pump bench's transfer slope near lock. The bench holds the same detector, pump
# and filter, so the two differ only by what the loop adds: the modulator's wider spread of pulse
# widths over a transfer curve that bends by about 1% across it, cp about 0.1 V from the bench's
# vdd/2, and the dump node's memory of the previous, unequal pulse (1.5% at tt). A pump at half or
# twice its current, or answering with the wrong sign, lies far outside.
PUMP_BAND = 0.10


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def analysis_minutes(log):
    """CPU minutes of the transient, as ngspice reports them for its own run."""
    match = re.search(r"^\s*Transient analysis time\s*=\s*(\S+)", log, re.MULTILINE)
    if match is None:
        raise phase.MeasurementError("the ngspice log gives no transient analysis time")
    try:
        seconds = float(match.group(1))
    except ValueError:
        raise phase.MeasurementError(f"transient analysis time {match.group(1)!r}") from None
    return seconds / 60


def timed_run(deck, folder, name):
    """Run a deck that reports its transient time, and return that time in minutes. Runs go two
    at a time, so each takes its time from its own log."""
    return analysis_minutes(ngspice.run(deck, folder, name))


def model_blocks(header, netlist, vdd, temp, code, work):
    """Pump and detector, the channel's band curve over the pump window and the loop filter."""
    pump_figures = pump.measure(header, netlist, vdd, work / "pump")
    band_curve = fit.quadratic(fit.plateau_points(vdd),
                               fit.band_curve(header, netlist, vdd, code, work / "band", temp))
    filter_values = fit.loop_filter(header, netlist, vdd, code, work / "filter")
    return pump_figures, band_curve, filter_values


def lock_plot(path, time, vtune, cycle_time, error, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(time * 1e6, vtune, lw=0.6)
    top.set_ylabel("vtune (V)")
    bottom.plot(cycle_time * 1e6, error * 1e12, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("corrected error (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Settling run at {corner}, channel {CHANNEL}: transistor detector, pump, "
                  "filter and bias, fitted VCO and divider", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def steps_plot(path, runs, corner):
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
    axes[0].set_ylabel("corrected error less its equilibrium (ps)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Step responses at {corner}, channel {CHANNEL}: schematic against the fitted model",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# TRANSISTOR STEP RUNS

def transistor_run(header, netlist, vdd, code, vtune, n_avg, coefficients, folder, source_edge,
                   filter_step=0.0, cycles=STEP_CYCLES):
    """Reference cycles with every block on transistors and the modulator in d_cosim."""
    threshold = vdd / 2
    stop = source_edge + (cycles + 1.6) * loopdeck.T_REF
    minutes = timed_run(loopdeck.deck(header, netlist, vdd, code, vtune, CHANNEL, stop, source_edge,
                                      "loop.raw", TRANSISTOR_STEP, filter_step), folder, "loop")
    trace = raw.read_raw(folder / "loop.raw", loopdeck.SAVED.split())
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
    charge = phase.cycle_charges(time, trace["i(v.xpll.vpump)"], edges - PULSE_LEAD, loopdeck.T_REF)
    answer = phase.pump_answer(error.raw[PUMP_SKIP:cycles], charge[PUMP_SKIP:])

    # VCO against the fit: frequency over each divider period against vtune averaged over it.
    frequency = error.ratio / np.diff(paired)
    vtunes = np.array([np.mean(np.interp(np.linspace(a, b, 64), time, trace["v(vtune)"]))
                       for a, b in zip(paired[:-1], paired[1:])])

    return {
        "minutes": minutes,
        "steps": len(time),
        "corrected": error.corrected[:cycles],
        "raw": error.raw[:cycles],
        "ratios": error.ratio.tolist(),
        "words": expected.tolist(),
        "count_right": bool(np.array_equal(expected, error.ratio)),
        "charge": charge,
        "answer": answer,
        "vco_offset": frequency - np.polynomial.polynomial.polyval(vtunes, coefficients),
        "c1": np.interp(edges, time, trace["v(xpll.xlf.c1node)"]),
        "power": phase.average_power(time, trace["i(vdda)"], vdd, edges[-5], edges[-1]),
    }


# MODEL

def model_params(band_curve, code, pump_figures, divider_delay, filter_values, vdd):
    """Parameter file entries: the channel's band, pump, divider and filter from this corner's block
    runs. Bands other than the channel's and the start-up and preset entries keep the plan's
    values; the step bench reads none of them."""
    low, high = vco.window(vdd)
    params = {"bias_start_s": 1.0e-6, "vco_start_s": 1.0e-6, "vco_vlow": low, "vco_vhigh": high,
              "vco_tail_v": fit.VARACTOR_TAIL_V, "lf_r_preset": 150.0, "lf_v_preset": vdd / 2, "vdd": vdd, "div_delay_s": divider_delay}
    for k in range(vco.CODES):
        centre = 2620e6 - 22e6 * k
        plan = (centre - 60e6 * 0.6, 60e6, 0.0)
        curve = band_curve if k == code else plan
        for name, value in zip(("f0", "f1", "f2"), curve):
            params[f"vco_{name}_{k}"] = value
        for name, value in zip(("f0", "f1", "f2"), (plan[0] - 21.9e6, plan[1], plan[2])):
            params[f"vco_other_{name}_{k}"] = value
    for name in ["cp_up_a", "cp_dn_a", "cp_bleed_a", "cp_q_offset_c", "pfd_reset_s",
                 "lockerr_sample_s", "lockerr_lead_s"] + fit.PUMP_COMPLIANCE:
        params[name] = pump_figures[name]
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


def model_step(params_path, code, start, ref_first, cycles, folder, name):
    """One Vtb_step run from a filter voltage and a first reference edge."""
    if not STEP_BENCH.is_file():
        raise FileNotFoundError(f"{STEP_BENCH} is missing, build it with make model")
    integer, fraction = loopdeck.channel_word(CHANNEL)[:2]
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


def main():
    header, netlist, work, corner, vdd, temp = ngspice.bench_env()
    n_avg = loopdeck.channel_word(CHANNEL)[2]
    threshold = vdd / 2
    cpu = {}

    # BAND AND FILTER VOLTAGE FOR THE CHANNEL
    code, vtune, f_tuned = vco.tune(n_avg * loopdeck.F_REF, header, netlist, vdd, work / "tune")
    print(f"channel {CHANNEL}: band {code}, vtune {vtune:.4f} V, free-running {f_tuned / 1e6:.3f} MHz")

    # VCO FIT FOR THE SETTLING RUN
    # Three points 50 mV apart around the lock point.
    points = [vtune - FIT_SPAN, vtune, vtune + FIT_SPAN]
    frequencies = [vco.frequency(code, v, header, netlist, vdd, work / "fit") if v != vtune else f_tuned
                   for v in points]
    coefficients = settle.fit_vco(points, frequencies)
    kvco = (frequencies[2] - frequencies[0]) / (2 * FIT_SPAN)
    print(f"VCO fit: {', '.join(f'{f / 1e6:.3f}' for f in frequencies)} MHz, Kvco {kvco / 1e6:.1f} MHz/V")
    cpu["tune_and_fit"] = child_cpu_minutes()

    # FIRST DIVIDER EDGE AND DIVIDER DELAY, TRANSISTORS, REFERENCE HELD
    first = work / "first"
    cpu["first"] = timed_run(loopdeck.deck(header, netlist, vdd, code, vtune, CHANNEL, FIRST_RUN, None,
                                           "first.raw"), first, "first")
    trace = raw.read_raw(first / "first.raw", ["v(div)", "v(tankp)", "v(tankn)"])
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], threshold)
    t_vco = phase.rising_edges(trace["time"], trace["v(tankp)"] - trace["v(tankn)"], 0.0)
    if len(t_div) < 3:
        raise SystemExit(f"the divider gave {len(t_div)} edges in {FIRST_RUN * 1e9:.0f} ns")
    # Delay from the VCO edge before each divider edge, taken modulo a VCO period.
    delays = [edge - t_vco[np.searchsorted(t_vco, edge) - 1] for edge in t_div[1:]]
    divider_delay = float(np.mean(delays))
    t_div_first = t_div[0]
    print(f"first divider edge {t_div_first * 1e9:.3f} ns, divider delay {divider_delay * 1e12:.1f} ps")

    # LOCK POINT OF THE LOADED VCO
    # In the VCO bench the tank drives a divider cell held at divide-by-2, in the loop the whole
    # divider, so the two VCOs differ at the same vtune. A short closed-loop run near the expected
    # error measures the loop's VCO against the fit, once its start-up has passed, and the fit and
    # the filter's start move to the loop's own lock point.
    estimate = loopdeck.static_lead() - settle.quantization_mean(CHANNEL, SETTLE_CYCLES)
    probe = transistor_run(header, netlist, vdd, code, vtune, n_avg, coefficients, work / "probe",
                           t_div_first - estimate - REFERENCE_BUFFER_DELAY, cycles=PROBE_CYCLES)
    cpu["probe"] = probe["minutes"]
    vco_offset = float(np.mean(probe["vco_offset"][PROBE_SKIP:]))
    coefficients = coefficients + np.array([vco_offset, 0.0, 0.0])
    v_lock = vtune
    for _ in range(3):
        slope = coefficients[1] + 2 * coefficients[2] * v_lock
        v_lock -= (np.polynomial.polynomial.polyval(v_lock, coefficients) - n_avg * loopdeck.F_REF) / slope
    print(f"loop VCO against the VCO bench: {', '.join(f'{x / 1e6:+.3f}' for x in probe['vco_offset'])} "
          f"MHz by divider period, {vco_offset / 1e6:+.3f} MHz after the first {PROBE_SKIP}; "
          f"lock point {v_lock:.5f} V ({(v_lock - vtune) * 1e3:+.2f} mV from the VCO bench)")

    # SETTLING RUN, WITH THE MODEL'S BLOCK RUNS BESIDE IT
    # The corrected error settles near the bleed's lead less the modulator's mean accumulated error.
    # The run starts 40 ps short of that, on the side away from the pump's own gain error, and the
    # reference buffer's delay is added at its typical value.
    lead = (loopdeck.static_lead() - settle.quantization_mean(CHANNEL, SETTLE_CYCLES) - START_OFFSET
            + REFERENCE_BUFFER_DELAY)
    folder = work / "settle"
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(timed_run, settle.deck(header, netlist, vdd, coefficients, v_lock,
                                                        divider_delay, CHANNEL, SETTLE_CYCLES, lead,
                                                        "settle.raw"), folder, "settle")
        blocks_job = pool.submit(model_blocks, header, netlist, vdd, temp, code, work)
        cpu["settle"] = settle_job.result()
        pump_figures, band_curve, filter_values = blocks_job.result()

    pump.transfer_plot(work / f"pump_{corner}.png", pump_figures, corner)
    print(f"pump bench: up {pump_figures['cp_up_a'] * 1e6:.2f} uA, down {pump_figures['cp_dn_a'] * 1e6:.2f} uA, "
          f"bleed {pump_figures['cp_bleed_a'] * 1e6:.3f} uA at vdd/2; up {pump_figures['up_low_a'] * 1e6:.2f} "
          f"to {pump_figures['up_high_a'] * 1e6:.2f}, down {pump_figures['dn_low_a'] * 1e6:.2f} to "
          f"{pump_figures['dn_high_a'] * 1e6:.2f}, bleed {pump_figures['bleed_low_a'] * 1e6:.3f} to "
          f"{pump_figures['bleed_high_a'] * 1e6:.3f} uA from 0.3 V to vdd-0.3 V")
    print(f"pump bench: slope {pump_figures['slope_lock_a'] * 1e6:.2f} uA near lock, balance at a "
          f"{pump_figures['static_offset_s'] * 1e9:.4f} ns divider lag, model charge "
          f"{pump_figures['cp_q_offset_c'] * 1e15:+.3f} fC a cycle, reset {pump_figures['pfd_reset_s'] * 1e12:.1f} ps, "
          f"lock error sample {pump_figures['lockerr_sample_s'] * 1e9:.3f} ns and lead "
          f"{pump_figures['lockerr_lead_s'] * 1e9:.3f} ns")
    band_kvco = band_curve[1] + 2 * band_curve[2] * vtune
    band_error = np.polynomial.polynomial.polyval(vtune, band_curve) - f_tuned
    print(f"band {code} curve over the window: f0 {band_curve[0] / 1e6:.3f} MHz, f1 "
          f"{band_curve[1] / 1e6:.3f} MHz/V, f2 {band_curve[2] / 1e6:.3f} MHz/V2; at the lock point "
          f"Kvco {band_kvco / 1e6:.1f} MHz/V and {band_error / 1e6:+.3f} MHz from the tuned frequency")
    print("filter: " + ", ".join(f"{name} {value:.4g}" for name, value in filter_values.items()))

    trace = raw.read_raw(folder / "settle.raw", ["v(ref)", "v(div)", "v(phase)", "v(vtune)", "i(vpump)"])
    t_ref = phase.rising_edges(trace["time"], trace["v(ref)"], threshold)
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], threshold)
    t_vco = settle.vco_edges(trace["time"], trace["v(phase)"])
    result = phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)
    decision = phase.lock_decision(result.corrected, WINDOW)
    raw_static = float(np.mean(result.raw[-WINDOW:]))
    settle_answer = phase.pump_answer(result.raw[PUMP_SKIP:], phase.cycle_charges(
        trace["time"], trace["i(vpump)"], t_ref[result.cycle[PUMP_SKIP:]] - PULSE_LEAD, loopdeck.T_REF))
    f_start = np.polynomial.polynomial.polyval(v_lock, coefficients)
    reference_delay = t_ref[0] - (settle.first_divider_edge(f_start, divider_delay)[1] - lead)
    lock_plot(work / f"lock_{corner}.png", trace["time"], trace["v(vtune)"], t_ref[result.cycle],
              result.corrected, corner)
    print(f"settling run: {len(result.corrected)} cycles, {len(trace['time'])} steps, "
          f"{cpu['settle']:.1f} min, reference buffer {reference_delay * 1e12:.1f} ps, "
          f"locked {decision.locked}")
    print(f"settling run: pump answer {settle_answer.slope * 1e6:.2f} uA, balance at a "
          f"{settle_answer.balance * 1e9:.4f} ns raw error, largest cycle off the line "
          f"{settle_answer.residual * 1e15:.2f} fC")

    # TRANSISTOR STEP RUNS, SIDE BY SIDE
    # Phase step: the reference placed 40 ps early, so the divider starts 40 ps behind the settled
    # error. Frequency step: the settled error, with 20 mV more on every filter capacitor.
    equilibrium = decision.mean
    phase_start = equilibrium + START_OFFSET
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {
            "phase": pool.submit(transistor_run, header, netlist, vdd, code, v_lock, n_avg, coefficients,
                                 work / "phase_step", t_div_first - phase_start - reference_delay),
            "frequency": pool.submit(transistor_run, header, netlist, vdd, code, v_lock, n_avg,
                                     coefficients, work / "frequency_step",
                                     t_div_first - equilibrium - reference_delay, FILTER_STEP),
        }
        runs = {name: job.result() for name, job in jobs.items()}
    for name, run in runs.items():
        cpu[f"{name}_step"] = run["minutes"]

    # MODEL FROM THE SAME STARTS
    before = child_cpu_minutes()
    params_path = work / "model_params.txt"
    fit.write_params(params_path, model_params(band_curve, code, pump_figures, divider_delay,
                                               filter_values, vdd))
    with params_path.open("a") as file:
        file.write(f"# band {code}, the pump, detector, divider and filter come from this corner's block "
                   "runs; the other bands, the other temperature, the start-up and preset entries hold "
                   "the plan's values, which the step bench does not read\n")
    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    # The model's VCO starts at phase 0 at time 0, so its first divider edge is its own. The
    # probe's reference follows that edge, so the pump cannot move it. Each model run then starts
    # with the filter and the first error that its transistor run had.
    estimate = mash.RESET_INTEGER / np.polynomial.polynomial.polyval(v_lock, band_curve) + divider_delay
    probe_edge = estimate + 1e-9
    model_first = model_step(params_path, code, v_lock, probe_edge, 2, folder, "first")["t_div"][0]
    if not probe_edge - loopdeck.T_REF / 2 < model_first < probe_edge:
        raise phase.MeasurementError(f"the model's first divider edge at {model_first * 1e9:.3f} ns "
                                     f"does not precede the probe's reference edge at "
                                     f"{probe_edge * 1e9:.3f} ns")
    starts = {"phase": (v_lock, model_first - runs["phase"]["corrected"][0]),
              "frequency": (v_lock + FILTER_STEP, model_first - runs["frequency"]["corrected"][0])}
    model = {}
    for name, (start, ref_first) in starts.items():
        step = model_step(params_path, code, start, ref_first, MODEL_SETTLE_CYCLES, folder, f"{name}_step")
        error = model_error(step, n_avg)
        model[name] = {"error": error, "decision": phase.lock_decision(error, WINDOW)}
    cpu["model"] = child_cpu_minutes() - before

    figures = {}
    for name, run in runs.items():
        figures[name] = agreement.agreement_pct(run["corrected"], model[name]["error"][:STEP_CYCLES],
                                                equilibrium, model[name]["decision"].mean)
    steps_plot(work / f"steps_{corner}.png",
               [(f"{name} step", runs[name]["corrected"] - equilibrium,
                 model[name]["error"][:STEP_CYCLES] - model[name]["decision"].mean)
                for name in ("phase", "frequency")], corner)

    # JUDGEMENT
    slope = pump_figures["slope_lock_a"]
    count_right = all(run["count_right"] for run in runs.values())
    correction_right = all(run["answer"].slope > 0 for run in runs.values())
    pump_right = all(abs(run["answer"].slope / slope - 1) <= PUMP_BAND for run in runs.values())
    transistor_minutes = sum(run["minutes"] for run in runs.values())
    step_ms = runs["phase"]["minutes"] * 60e3 / runs["phase"]["steps"]
    full_minutes = step_ms * (SETTLE_CYCLES * loopdeck.T_REF / TRANSISTOR_STEP) / 60e3
    cpu["total"] = child_cpu_minutes()

    for name, run in runs.items():
        answer = run["answer"]
        offset = run["vco_offset"]
        print(f"{name} step on transistors: ratios {run['ratios']}, words {run['words']}")
        print(f"{name} step on transistors: pump answer {answer.slope * 1e6:.2f} uA "
              f"({100 * (answer.slope / slope - 1):+.1f}% from the pump bench), balance at a "
              f"{answer.balance * 1e9:.4f} ns raw error, largest cycle off the line "
              f"{answer.residual * 1e15:.2f} fC, charge {np.sum(run['charge']) * 1e15:+.1f} fC over "
              f"{STEP_CYCLES} cycles, C1 {run['c1'][0]:.5f} to {run['c1'][-1]:.5f} V")
        print(f"{name} step on transistors: VCO against the settling run's fit, first three periods "
              f"{', '.join(f'{x / 1e6:+.3f}' for x in offset[:3])} MHz, then "
              f"{np.mean(offset[3:]) / 1e6:+.3f} MHz on average")
        print(f"{name} step agreement: {figures[name].error_pct:.1f}% at cycle {figures[name].cycle}, "
              f"largest transistor deviation {figures[name].deviation * 1e12:.1f} ps, model equilibrium "
              f"{model[name]['decision'].mean * 1e9:.4f} ns (spread {model[name]['decision'].spread * 1e12:.2f} ps, "
              f"drift {model[name]['decision'].drift * 1e12:.2f} ps)")
    print(f"transistor step {step_ms:.1f} ms, so a {SETTLE_CYCLES}-cycle run on transistors would take "
          f"about {full_minutes:.0f} min")
    print("cpu: " + ", ".join(f"{name} {minutes:.2f} min" for name, minutes in cpu.items()))
    print(f"start_offset_ps = {(result.corrected[0] - decision.mean) * 1e12:.1f}")
    print(f"static_offset_ns = {decision.mean * 1e9:.4f}")
    print(f"raw_static_offset_ns = {raw_static * 1e9:.4f}")
    print(f"pump_static_offset_ns = {pump_figures['static_offset_s'] * 1e9:.4f}")
    print(f"spread_ps = {decision.spread * 1e12:.3f}")
    print(f"drift_ps = {decision.drift * 1e12:.3f}")
    print(f"settle_cpu_min = {cpu['settle']:.2f}")
    print(f"phase_step_cpu_min = {cpu['phase_step']:.2f}")
    print(f"frequency_step_cpu_min = {cpu['frequency_step']:.2f}")
    print(f"transistor_cpu_min = {transistor_minutes:.2f}")
    print(f"model_cpu_min = {cpu['model']:.2f}")
    print(f"bench_cpu_min = {cpu['total']:.2f}")
    print(f"full_run_estimate_min = {full_minutes:.1f}")
    print(f"count_right = {int(count_right)}")
    print(f"correction_right = {int(correction_right)}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"pump_slope_ua = {slope * 1e6:.2f}")
    print(f"pump_gain_ua = {runs['phase']['answer'].slope * 1e6:.2f}")
    print(f"pump_gain_frequency_ua = {runs['frequency']['answer'].slope * 1e6:.2f}")
    print(f"pump_gain_settle_ua = {settle_answer.slope * 1e6:.2f}")
    print(f"pump_right = {int(pump_right)}")
    print(f"equilibrium_shift_ps = {figures['phase'].equilibrium_shift * 1e12:.2f}")
    print(f"equilibrium_shift_frequency_ps = {figures['frequency'].equilibrium_shift * 1e12:.2f}")
    print(f"phase_step_error_pct = {figures['phase'].error_pct:.2f}")
    print(f"freq_step_error_pct = {figures['frequency'].error_pct:.2f}")
    print(f"power_mw = {runs['phase']['power'] * 1e3:.3f}")
    print(f"locked = {int(decision.locked and count_right and correction_right and pump_right)}")
