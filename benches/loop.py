#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import loopdeck, ngspice, phase, raw, settle, vco  # noqa: E402

CHANNEL = 19
SETTLE_CYCLES = 192
TRANSISTOR_CYCLES = 10
START_OFFSET = 40e-12
WINDOW = 32
FIT_SPAN = 0.05
FIRST_RUN = 40e-9
REFERENCE_BUFFER_DELAY = 85e-12


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(deck, folder, name):
    before = child_cpu_seconds()
    ngspice.run(deck, folder, name)
    return (child_cpu_seconds() - before) / 60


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


def filter_charge(trace, t, capacitors):
    """Charge held on the filter at time t, from the capacitor voltages."""
    return sum(c * np.interp(t, trace["time"], trace[node]) for node, c in capacitors.items())


def transistor_run(header, netlist, vdd, code, vtune, n_avg, folder, source_edge):
    """Ten reference cycles with every block on transistors and the modulator in d_cosim."""
    threshold = vdd / 2
    stop = source_edge + (TRANSISTOR_CYCLES + 0.6) * loopdeck.T_REF
    minutes = timed_run(loopdeck.deck(header, netlist, vdd, code, vtune, CHANNEL, stop, source_edge,
                                      "loop.raw"), folder, "loop")
    names = ["v(ref)", "v(div)", "v(tankp)", "v(tankn)", "v(vtune)", "i(vdda)",
             "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(xpll.cp)", "v(xpll.xlf.c1node)"]
    trace = raw.read_raw(folder / "loop.raw", names)
    time = trace["time"]
    t_ref = phase.rising_edges(time, trace["v(ref)"], threshold)
    t_div = phase.rising_edges(time, trace["v(div)"], threshold)
    t_vco = phase.rising_edges(time, trace["v(tankp)"] - trace["v(tankn)"], 0.0)
    short = phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)

    # Count: each ratio against the word on p0..p3 1 ns after the divider edge that opens it.
    paired = t_div[np.searchsorted(t_div, t_ref[short.cycle[0]] - loopdeck.T_REF / 2):][:len(short.ratio)]
    words = sum((np.interp(paired + 1e-9, time, trace[f"v(p{bit})"]) > threshold).astype(int) << bit
                for bit in range(4))
    expected = loopdeck.RATIO_BASE + words

    # Charge is read half a period after the reference edges, when the pump is idle, so the window
    # holds the pulses of cycles 1 to the last whole.
    capacitors = {"v(xpll.xlf.c1node)": 100e-12, "v(xpll.cp)": 5e-12, "v(vtune)": 0.5e-12}
    start = t_ref[short.cycle[0]] + loopdeck.T_REF / 2
    stop = t_ref[short.cycle[-1]] + loopdeck.T_REF / 2
    return {
        "minutes": minutes,
        "steps": len(time),
        "ratios": short.ratio.tolist(),
        "words": expected.tolist(),
        "count_right": bool(np.array_equal(expected, short.ratio)),
        "charge": filter_charge(trace, stop, capacitors) - filter_charge(trace, start, capacitors),
        "error_sum": float(np.sum(short.corrected[1:])),
        "power": phase.average_power(time, trace["i(vdda)"], vdd, t_ref[short.cycle[-5]],
                                     t_ref[short.cycle[-1]]),
    }


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    n_avg = loopdeck.channel_word(CHANNEL)[2]
    threshold = vdd / 2

    # BAND AND FILTER VOLTAGE FOR THE CHANNEL
    code, vtune, f_tuned = vco.tune(n_avg * loopdeck.F_REF, header, netlist, vdd, work / "tune")
    print(f"channel {CHANNEL}: band {code}, vtune {vtune:.4f} V, free-running {f_tuned / 1e6:.3f} MHz")

    # VCO FIT AT THIS CORNER
    points = [vtune - FIT_SPAN, vtune, vtune + FIT_SPAN]
    frequencies = [vco.frequency(code, v, header, netlist, vdd, work / "fit") if v != vtune else f_tuned
                   for v in points]
    coefficients = settle.fit_vco(points, frequencies)
    kvco = (frequencies[2] - frequencies[0]) / (2 * FIT_SPAN)
    print(f"VCO fit: {', '.join(f'{f / 1e6:.3f}' for f in frequencies)} MHz, Kvco {kvco / 1e6:.1f} MHz/V")

    # FIRST DIVIDER EDGE AND DIVIDER DELAY, TRANSISTORS, REFERENCE HELD
    first = work / "first"
    timed_run(loopdeck.deck(header, netlist, vdd, code, vtune, CHANNEL, FIRST_RUN, None, "first.raw"),
              first, "first")
    trace = raw.read_raw(first / "first.raw", ["v(div)", "v(tankp)", "v(tankn)"])
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], threshold)
    t_vco = phase.rising_edges(trace["time"], trace["v(tankp)"] - trace["v(tankn)"], 0.0)
    if len(t_div) < 3:
        raise SystemExit(f"the divider gave {len(t_div)} edges in {FIRST_RUN * 1e9:.0f} ns")
    # Delay from the VCO edge before each divider edge, taken modulo a VCO period.
    delays = [edge - t_vco[np.searchsorted(t_vco, edge) - 1] for edge in t_div[1:]]
    divider_delay = float(np.mean(delays))
    print(f"first divider edge {t_div[0] * 1e9:.3f} ns, divider delay {divider_delay * 1e12:.1f} ps")

    # SETTLING RUN
    # The corrected error settles near the bleed's lead less the modulator's mean accumulated error.
    # The run starts 40 ps short of that, on the side away from the pump's own gain error, and the
    # reference buffer's delay is added at its typical value.
    lead = (loopdeck.static_lead() - settle.quantization_mean(CHANNEL, SETTLE_CYCLES) - START_OFFSET
            + REFERENCE_BUFFER_DELAY)
    folder = work / "settle"
    settle_minutes = timed_run(settle.deck(header, netlist, vdd, coefficients, vtune, divider_delay,
                                           CHANNEL, SETTLE_CYCLES, lead, "settle.raw"), folder, "settle")
    trace = raw.read_raw(folder / "settle.raw", ["v(ref)", "v(div)", "v(phase)", "v(vtune)"])
    t_ref = phase.rising_edges(trace["time"], trace["v(ref)"], threshold)
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], threshold)
    t_vco = settle.vco_edges(trace["time"], trace["v(phase)"])
    result = phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)
    decision = phase.lock_decision(result.corrected, WINDOW)
    reference_delay = t_ref[0] - (settle.first_divider_edge(coefficients, vtune, divider_delay)[1] - lead)
    lock_plot(work / f"lock_{corner}.png", trace["time"], trace["v(vtune)"], t_ref[result.cycle],
              result.corrected, corner)
    print(f"settling run: {len(result.corrected)} cycles, {len(trace['time'])} steps, "
          f"{settle_minutes:.1f} min, reference buffer {reference_delay * 1e12:.1f} ps, "
          f"locked {decision.locked}")

    # TEN CYCLES ON TRANSISTORS, STARTED EACH SIDE OF THE SETTLED ERROR
    trace = raw.read_raw(first / "first.raw", ["v(div)"])
    t_div_first = phase.rising_edges(trace["time"], trace["v(div)"], threshold)[0]
    late = transistor_run(header, netlist, vdd, code, vtune, n_avg, work / "transistors_late",
                          t_div_first - decision.mean - START_OFFSET - reference_delay)
    early = transistor_run(header, netlist, vdd, code, vtune, n_avg, work / "transistors_early",
                           t_div_first - decision.mean + START_OFFSET - reference_delay)

    # The start-up charge is common to both runs, so their difference is the pump's answer alone.
    count_right = late["count_right"] and early["count_right"]
    charge = late["charge"] - early["charge"]
    error = late["error_sum"] - early["error_sum"]
    correction_right = bool(charge > 0 and error > 0)
    pump_gain = charge / error if error else float("nan")
    transistor_minutes = late["minutes"] + early["minutes"]
    step_ms = late["minutes"] * 60e3 / late["steps"]
    full_minutes = step_ms * (SETTLE_CYCLES * loopdeck.T_REF / 8e-12) / 60e3

    for name, run in (("late", late), ("early", early)):
        print(f"transistor run, divider {name}: ratios {run['ratios']}, words {run['words']}, "
              f"filter charge {run['charge'] * 1e15:.1f} fC, error sum {run['error_sum'] * 1e12:.1f} ps")
    print(f"charge difference {charge * 1e15:.1f} fC for an error difference of {error * 1e12:.1f} ps, "
          f"so the pump answers with {pump_gain * 1e6:.1f} uA")
    print(f"transistor step {step_ms:.1f} ms, so a {SETTLE_CYCLES}-cycle run on transistors would take "
          f"about {full_minutes:.0f} min")
    print(f"start_offset_ps = {(result.corrected[0] - decision.mean) * 1e12:.1f}")
    print(f"static_offset_ns = {decision.mean * 1e9:.4f}")
    print(f"spread_ps = {decision.spread * 1e12:.3f}")
    print(f"drift_ps = {decision.drift * 1e12:.3f}")
    print(f"settle_cpu_min = {settle_minutes:.2f}")
    print(f"transistor_cpu_min = {transistor_minutes:.2f}")
    print(f"full_run_estimate_min = {full_minutes:.1f}")
    print(f"count_right = {int(count_right)}")
    print(f"correction_right = {int(correction_right)}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"pump_gain_ua = {pump_gain * 1e6:.2f}")
    print(f"power_mw = {late['power'] * 1e3:.3f}")
    print(f"locked = {int(decision.locked and count_right and correction_right)}")


if __name__ == "__main__":
    main()
