#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import loopdeck, mash, ngspice, phase, raw, settle, vco  # noqa: E402

CHANNEL = 19
SETTLE_CYCLES = 192
TRANSISTOR_CYCLES = 10
START_OFFSET = 40e-12
WINDOW = 32
FIT_SPAN = 0.05
FIRST_RUN = 40e-9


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
    # The run starts 40 ps short of that, on the side away from the pump's own gain error.
    lead = loopdeck.static_lead() - settle.quantization_mean(CHANNEL, SETTLE_CYCLES) - START_OFFSET
    folder = work / "settle"
    settle_minutes = timed_run(settle.deck(header, netlist, vdd, coefficients, vtune, divider_delay,
                                           CHANNEL, SETTLE_CYCLES, lead, "settle.raw"), folder, "settle")
    trace = raw.read_raw(folder / "settle.raw", ["v(ref)", "v(div)", "v(phase)", "v(vtune)"])
    t_ref = phase.rising_edges(trace["time"], trace["v(ref)"], threshold)
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], threshold)
    t_vco = settle.vco_edges(trace["time"], trace["v(phase)"])
    result = phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)
    decision = phase.lock_decision(result.corrected, WINDOW)
    reference_delay = t_ref[0] - (settle.FIRST_EDGE - lead)
    lock_plot(work / f"lock_{corner}.png", trace["time"], trace["v(vtune)"], t_ref[result.cycle],
              result.corrected, corner)
    print(f"settling run: {len(result.corrected)} cycles, {len(trace['time'])} steps, "
          f"{settle_minutes:.1f} min, locked {decision.locked}")

    # TEN CYCLES ON TRANSISTORS, STARTED AT THE SETTLED OFFSET PLUS THE START OFFSET
    start_error = decision.mean + START_OFFSET
    trace = raw.read_raw(first / "first.raw", ["v(div)"])
    t_div_first = phase.rising_edges(trace["time"], trace["v(div)"], threshold)[0]
    source_edge = t_div_first - start_error - reference_delay
    stop = source_edge + (TRANSISTOR_CYCLES + 0.6) * loopdeck.T_REF
    folder = work / "transistors"
    transistor_minutes = timed_run(
        loopdeck.deck(header, netlist, vdd, code, vtune, CHANNEL, stop, source_edge, "loop.raw"),
        folder, "loop")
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
    count_right = bool(np.array_equal(expected, short.ratio))

    # Correction: the filter gains charge while the divider lags more than the settled offset.
    capacitors = {"v(xpll.xlf.c1node)": 100e-12, "v(xpll.cp)": 5e-12, "v(vtune)": 0.5e-12}
    charge = (filter_charge(trace, t_ref[short.cycle[-1]], capacitors)
              - filter_charge(trace, t_ref[short.cycle[0]], capacitors))
    excess = float(np.mean(short.corrected) - decision.mean)
    correction_right = bool(np.sign(charge) == np.sign(excess) and excess != 0)

    power = phase.average_power(time, trace["i(vdda)"], vdd, t_ref[short.cycle[-5]], t_ref[short.cycle[-1]])
    step_ms = transistor_minutes * 60e3 / len(time)
    full_minutes = step_ms * (SETTLE_CYCLES * loopdeck.T_REF / 8e-12) / 60e3

    print(f"transistor run: {len(short.ratio)} cycles, ratios {list(short.ratio)}, "
          f"words {list(expected)}, net filter charge {charge * 1e15:.1f} fC "
          f"for a mean excess error of {excess * 1e12:.1f} ps")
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
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(decision.locked and count_right and correction_right)}")


if __name__ == "__main__":
    main()
