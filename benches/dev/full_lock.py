#!/usr/bin/env python3
"""One-off lock run: 192 reference cycles with every block on transistors, outside CI.

Usage: python3 benches/dev/full_lock.py
Run in the environment that signoff gives the loop bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP), for example with the header and netlist
that `signoff sim signoff/piafrac.toml loop --corner tt` writes. The start is the loop bench's own:
its band and fit, its first run, its eight-cycle transistor probe and the lock point that gives,
and the reference alignment that its 40-cycle runs take. The deck is the 40-cycle twin's deck with
192 cycles. The loop bench's settling chain runs beside it, so that the two settled errors can be
set side by side. Two ngspice processes at most run at a time.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pllbench import loopbench, loopdeck, ngspice, phase, raw, settle, vco  # noqa: E402

CYCLES = loopbench.SETTLE_CYCLES
JOBS = 2
FIRST_RUN = 40e-9          # three divider edges, for the divider delay that the settling run takes


def window_figures(folder, vdd, n_avg, cycles, window=loopbench.WINDOW):
    """Power of the whole loop and of each block, and C1, over the last window of a transistor run."""
    threshold = vdd / 2
    meters = loopdeck.pll_levels()[1]
    trace = raw.read_raw(folder / "loop.raw", ["v(ref)", "v(div)", "v(tankp)", "v(tankn)", "i(vdda)",
                                               "v(xpll.c1)"] + [m.current for m in meters])
    t = trace["time"]
    t_ref = phase.rising_edges(t, trace["v(ref)"], threshold)
    t_div = phase.rising_edges(t, trace["v(div)"], threshold)
    t_vco = phase.rising_edges(t, trace["v(tankp)"] - trace["v(tankn)"], 0.0)
    error = phase.corrected_phase_error(t_ref, t_div, t_vco, n_avg)
    edges = t_ref[error.cycle[:cycles]]
    start, stop = edges[-window], edges[-1]
    power = phase.average_power(t, trace["i(vdda)"], vdd, start, stop)
    blocks = loopbench.block_powers(t, trace, meters, vdd, start, stop, power)
    c1 = np.interp(edges, t, trace["v(xpll.c1)"])
    return power, blocks, c1, stop - start


def main():
    wall_start = time.monotonic()
    header, netlist, work, corner, vdd, temp = ngspice.bench_env()
    channel = loopbench.CHANNEL
    n_avg = loopdeck.channel_word(channel)[2]
    f_channel = n_avg * loopdeck.F_REF
    threshold = vdd / 2

    # BAND AND FILTER VOLTAGE FOR THE CHANNEL
    code, vtune, f_tuned = vco.tune(f_channel, header, netlist, vdd, work / "tune")
    print(f"channel {channel}: band {code}, vtune {vtune:.4f} V, free-running {f_tuned / 1e6:.3f} MHz")

    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        # VCO FIT BESIDE THE FIRST RUN
        span = loopbench.FIT_SPAN
        points = [vtune - span, vtune, vtune + span]
        low_job = pool.submit(vco.frequency, code, points[0], header, netlist, vdd, work / "fit")
        first = work / "first"
        first_job = pool.submit(loopbench.timed_run,
                                loopdeck.deck(header, netlist, vdd, code, vtune, channel,
                                              FIRST_RUN, None, "first.raw"), first, "first")
        f_high = vco.frequency(code, points[2], header, netlist, vdd, work / "fit")
        frequencies = [low_job.result(), f_tuned, f_high]
        first_job.result()
        coefficients = settle.fit_vco(points, frequencies)
        kvco = (frequencies[2] - frequencies[0]) / (2 * span)
        print(f"VCO fit: {', '.join(f'{f / 1e6:.3f}' for f in frequencies)} MHz, Kvco {kvco / 1e6:.1f} MHz/V")

        # FIRST DIVIDER EDGE AND DIVIDER DELAY
        t_div_first = loopbench.first_edge(first / "first.raw", threshold)
        divider_delay = loopbench.loop_divider_delay(first / "first.raw", threshold)
        print(f"first divider edge {t_div_first * 1e9:.3f} ns, divider delay {divider_delay * 1e12:.1f} ps")

        # LOCK POINT OF THE LOADED VCO, FROM THE TRANSISTOR PROBE
        estimate = loopdeck.static_lead() - settle.quantization_mean(channel, CYCLES)
        source_edge = t_div_first - estimate - loopbench.REFERENCE_BUFFER_DELAY
        probe = loopbench.transistor_run(header, netlist, vdd, code, vtune, n_avg, coefficients,
                                         work / "probe", source_edge, cycles=loopbench.PROBE_CYCLES)
        vco_offset = float(np.mean(probe["vco_offset"][loopbench.PROBE_SKIP:]))
        coefficients = coefficients + np.array([vco_offset, 0.0, 0.0])
        v_lock = loopbench.lock_point(coefficients, f_channel, vtune)
        print(f"probe: loop VCO {vco_offset / 1e6:+.3f} MHz from the VCO bench after the first "
              f"{loopbench.PROBE_SKIP} periods; lock point {v_lock:.5f} V ({(v_lock - vtune) * 1e3:+.2f} mV)")

        # WHOLE LOOP ON TRANSISTORS, AND THE SETTLING CHAIN BESIDE IT
        # The 40-cycle twin's start and deck, 192 cycles long.
        full_job = pool.submit(loopbench.transistor_run, header, netlist, vdd, code, v_lock, n_avg,
                               coefficients, work / "full", source_edge, cycles=CYCLES)
        settled = loopbench.settling(header, netlist, vdd, coefficients, v_lock, divider_delay,
                                     estimate + loopbench.REFERENCE_BUFFER_DELAY, n_avg, work / "settle")
        full = full_job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # SETTLING RUN, AS THE LOOP BENCH JUDGES IT
    result = loopbench.settle_error(work / "settle", "settle.raw", n_avg, threshold)[2]
    settling = phase.lock_decision(result.corrected, loopbench.WINDOW)
    print(f"settling run: starts at {result.corrected[0] * 1e9:.4f} ns, settles at "
          f"{settling.mean * 1e9:.4f} ns, spread {settling.spread * 1e12:.3f} ps, drift "
          f"{settling.drift * 1e12:.3f} ps, locked {settling.locked}")

    # WHOLE TRANSISTOR RUN, BY THE SAME LOCK FORM
    decision = phase.lock_decision(full["corrected"], loopbench.WINDOW)
    power, blocks, c1, span_s = window_figures(work / "full", vdd, n_avg, CYCLES)
    offset = full["vco_offset"]
    means = [np.mean(full["corrected"][k:k + loopbench.WINDOW]) for k in range(0, CYCLES, loopbench.WINDOW)]
    answer = full["answer"]
    cost = full["cost"]
    print(f"full run: ratios counted right {full['count_right']}, pump answer {answer.slope * 1e6:.2f} uA, "
          f"balance at a {answer.balance * 1e9:.4f} ns raw error")
    print(f"full run: corrected error {full['corrected'][0] * 1e9:.4f} ns at the start, window means "
          f"{', '.join(f'{m * 1e9:.4f}' for m in means)} ns")
    print(f"full run: VCO against the moved fit, first three periods "
          f"{', '.join(f'{x / 1e6:+.3f}' for x in offset[:3])} MHz, then {np.mean(offset[3:]) / 1e6:+.3f} MHz "
          f"on average, {np.mean(offset[-loopbench.WINDOW:]) / 1e6:+.3f} MHz over the last window")
    print(f"full run: C1 {c1[0]:.5f} V at the start, {c1[-2 * loopbench.WINDOW]:.5f}, "
          f"{c1[-loopbench.WINDOW]:.5f} and {c1[-1]:.5f} V at the last two windows' edges")
    print(f"full run: pump charge {np.sum(full['charge'][-loopbench.WINDOW:]) * 1e15:+.2f} fC over the last "
          f"window, {np.sum(full['charge'][-2 * loopbench.WINDOW:-loopbench.WINDOW]) * 1e15:+.2f} fC over "
          f"the one before")
    loopbench.print_cost("full", cost, CYCLES)
    print(f"spread_ps = {decision.spread * 1e12:.3f}")
    print(f"drift_ps = {decision.drift * 1e12:.3f}")
    print(f"settled_ns = {decision.mean * 1e9:.4f}")
    print(f"settling_settled_ns = {settling.mean * 1e9:.4f}")
    print(f"settled_difference_ps = {(decision.mean - settling.mean) * 1e12:.2f}")
    print(f"start_offset_ps = {(full['corrected'][0] - decision.mean) * 1e12:.1f}")
    print(f"vco_offset_mhz = {np.mean(offset[loopbench.PROBE_SKIP:]) / 1e6:.3f}")
    print(f"probe_vco_offset_mhz = {vco_offset / 1e6:.3f}")
    print(f"lock_point_v = {v_lock:.5f}")
    for block, value in blocks.items():
        print(f"power_{block}_mw = {value * 1e3:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_window_ns = {span_s * 1e9:.2f}")
    print(f"full_cpu_min = {cost.minutes:.2f}")
    print(f"total_cpu_min = {ngspice.cpu_minutes():.2f}")
    print(f"wall_min = {(time.monotonic() - wall_start) / 60:.2f}")
    print(f"locked = {int(decision.locked and full['count_right'])}")


if __name__ == "__main__":
    main()
