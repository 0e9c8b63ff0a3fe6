#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import loopdeck, mash, ngspice, phase, pump, raw, refspur, vco  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF = refspur.F_REF
T_REF = 1 / F_REF
CHANNEL = 39                # 2480 MHz, top of the band: Kvco goes as f cubed, so the spur is worst here
SKIP = 1024                 # modulator clocks from reset, long past its start as in lock
PROBE_CYCLES = 14
START_CYCLES = 16           # 1.7 R1 C2 time constants of the cp node; the fit takes the rest as drift
WINDOW_CYCLES = 24
PUMP_SKIP = 4               # cycles of the pump's own start, off the balance line
PULSE_LEAD = 1.5e-9         # charge windows open this far ahead of each reference edge
TUNE_TOLERANCE = 0.5e6
TUNE_SETTLE = 12e-9         # short VCO runs for the band and lock point: 1 MHz is plenty against a 22 MHz step
TUNE_COUNT = 12
KVCO_STEP = vco.KVCO_DELTA
MAX_STEP = 60e-12           # the spur within 0.01 dB and balance within 0.2 ps of a 40 ps run, itself
                            # within 0.2% and 2 ps of a 10 ps run (tt)
SAMPLE_MATCH = 1e-9         # relative, pump current at the operating point of two runs of one sample
LOCK_WINDOW = 2.5e-9        # lag either way at which the lock detector flags a cycle
SAVED = "v(ref) v(div) v(vtune) v(cp) i(vpump)"


def replace_line(text, start, lines):
    """text with its one line that begins with start replaced by lines."""
    found = [k for k, line in enumerate(text.splitlines()) if line.startswith(start)]
    if len(found) != 1:
        raise RuntimeError(f"the deck has {len(found)} lines starting {start!r}, expected 1")
    rows = text.splitlines()
    rows[found[0]:found[0] + 1] = lines
    return "\n".join(rows) + "\n"


def short_frequency(code, vtune, header, netlist, vdd, work):
    """Frequency of the VCO bench's short run, from the span of its count measured in one step.

    The log prints each crossing to six digits, 0.1 ps in 12 ns, which would leave the gain over
    50 mV in steps of about 2 MHz/V; the span alone is printed to 0.01 ps.
    """
    return vco.frequency(code, vtune, header, netlist, vdd, work, TUNE_SETTLE, TUNE_COUNT, span=True)


def lock_gain(v_lock, points, measure, step=KVCO_STEP, centre=None):
    """VCO gain (Hz/V) at v_lock and the two vtunes it comes from.

    points maps the vtunes already run on the lock band to their frequencies, v_lock among them.
    The nearest other point between step / 2 and 2 step away gives a chord with v_lock; without
    one, measure(v) runs a point step away from v_lock, toward centre.
    """
    if v_lock not in points:
        raise vco.MeasurementError(f"no run at the lock point {v_lock:.4f} V")
    others = [v for v in points if v != v_lock and step / 2 <= abs(v - v_lock) <= 2 * step]
    if others:
        other = min(others, key=lambda v: abs(v - v_lock))
        f_other = points[other]
    else:
        other = v_lock + (step if centre is None or v_lock <= centre else -step)
        f_other = measure(other)
    gain = (f_other - points[v_lock]) / (other - v_lock)
    if not gain > 0:
        raise vco.MeasurementError(f"the VCO gain between {v_lock:.4f} and {other:.4f} V is "
                                   f"{gain / 1e6:.2f} MHz/V")
    return gain, tuple(sorted((v_lock, other)))


# DECK

def deck(header, netlist, vdd, code, vtune, source_edges, cycles, raw_name):
    """Detector, pump, bias and loop filter as in the pump bench, with the divider edges of the
    modulator's sequence and the vco_tune cell on vtune."""
    stop = pump.FIRST_EDGE + cycles * T_REF - 0.5e-9
    divider = [f"vdivsrc divsrc 0 pwl({refspur.pwl_square(source_edges, vdd, T_REF, pump.SOURCE_EDGE)})"]
    tune_load = [
        "* The tank pins sit at the tank's common mode (about 0.54 of vdd) and are held at 96 MHz by",
        "* 10 pF, against 490 fF of varactor coupling; in the VCO the cross-coupled pairs hold them.",
        f"xbband0 b0 {'vddd' if code & 1 else '0'} vddd 0 sg13g2_buf_1",
        f"xbband1 b1 {'vddd' if code & 2 else '0'} vddd 0 sg13g2_buf_1",
        f"xbband2 b2 {'vddd' if code & 4 else '0'} vddd 0 sg13g2_buf_1",
        f"xbband3 b3 {'vddd' if code & 8 else '0'} vddd 0 sg13g2_buf_1",
        "xtune tankp tankn vtune b0 b1 b2 b3 vdda 0 vco_tune",
        "xrcmtop vdda tankcm 0 rppd w=1u l=46u b=0 $ about 12 k",
        "xrcmbot tankcm 0 0 rppd w=1u l=54u b=0 $ about 14 k",
        "xrtankp tankp tankcm 0 rppd w=1u l=4u b=0 $ about 1 k",
        "xrtankn tankn tankcm 0 rppd w=1u l=4u b=0",
        "xctankp tankp 0 cap_cmim w=81.6u l=81.6u $ 10 pF",
        "xctankn tankn 0 cap_cmim w=81.6u l=81.6u",
    ]
    front = replace_line(pump._front(vdd), "vdivsrc ", divider)
    front = replace_line(front, "xvtload ", tune_load)
    return f"""piafrac reference spur, detector and pump in lock, channel {CHANNEL}
.include {header}
.include {netlist}
.include {ROOT}/circuits/pllfront.sp
{ngspice.stdcell_include()}
.param period={T_REF:.6e} first={pump.FIRST_EDGE:.4e}

{front}
.ic v(cp)={vtune:.6f} v(vtune)={vtune:.6f} v(c1)={vtune:.6f}
.ic v(xfront.up)=0 v(xfront.dn)=0
* the kit cells' inputs tied to a rail leave floating internal nodes at DC
.options method=trap rshunt=1e10
.save {SAVED}
.tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}

.control
run
meas tran start_current find i(vpump) at=0
set filetype=binary
write {raw_name} {SAVED}
.endc
.end
"""


def spur_run(header, netlist, vdd, code, vtune, lags, folder, name):
    """One transient with the divider lagging each reference source edge by lags; the detector's
    edges, each cycle's pump charge and the trace."""
    cycles = len(lags)
    edges = pump.FIRST_EDGE + np.arange(cycles) * T_REF + lags
    log = ngspice.run(deck(header, netlist, vdd, code, vtune, edges, cycles, f"{name}.raw"), folder, name)
    values = refspur.read_log(log, ["start_current"])
    trace = raw.read_raw(Path(folder) / f"{name}.raw", SAVED.split())
    time = trace["time"]
    t_ref = phase.rising_edges(time, trace["v(ref)"], vdd / 2)
    t_div = phase.rising_edges(time, trace["v(div)"], vdd / 2)
    if t_ref.size != cycles or t_div.size != cycles:
        raise phase.MeasurementError(f"{name}: {t_ref.size} reference and {t_div.size} divider edges, "
                                     f"{cycles} sent")
    raw_error = t_div - t_ref
    if np.any(np.abs(raw_error) >= T_REF / 2):
        raise phase.MeasurementError(f"{name}: a divider edge lies half a period or more from its reference edge")
    charge = phase.cycle_charges(time, trace["i(vpump)"], t_ref[PUMP_SKIP:] - PULSE_LEAD, T_REF)
    return {
        "steps": time.size,
        "start_current": values["start_current"],
        "t_ref": t_ref,
        "raw": raw_error,
        "skew": float(np.mean(raw_error - lags)),
        "answer": phase.pump_answer(raw_error[PUMP_SKIP:], charge),
        "charge": charge,
        "trace": trace,
    }


def main():
    header, netlist, work, corner, vdd, _temp = ngspice.bench_env()
    print(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED', 'not set')}, "
          f"vco_tune netlist: {vco.bank_view(netlist)}")

    # MODULATOR SEQUENCE
    integer, fraction = mash.channel_word(CHANNEL)
    n_avg = integer + fraction / mash.MODULUS
    cycles = START_CYCLES + WINDOW_CYCLES
    ratios = 16 + np.array(mash.sequence(integer, fraction, SKIP + cycles)[SKIP:])
    quantization = refspur.divider_lags(ratios, n_avg, T_REF, 0.0)
    window = slice(START_CYCLES, cycles)
    print(f"channel {CHANNEL}: {mash.channel_frequency_mhz(CHANNEL)} MHz, ratio {n_avg:.6f}, "
          f"ratios {ratios.min()} to {ratios.max()}, accumulated error {quantization.min() * 1e9:+.3f} "
          f"to {quantization.max() * 1e9:+.3f} ns")

    # BAND AND LOCK POINT
    # The band search and vtune search of tune(), on shorter runs and to 0.5 MHz: Kvco moves by about
    # 0.2% over the 7 mV that this leaves, and tune() itself would cost about 3.5 CPU minutes.
    target = mash.channel_frequency_mhz(CHANNEL) * 1e6
    low, high = vco.window(vdd)
    measured = {}

    def short_run(code, vtune):
        if (code, vtune) not in measured:
            measured[code, vtune] = short_frequency(code, vtune, header, netlist, vdd, work / "tune")
        return measured[code, vtune]

    code = vco.choose_band(target, lambda c: short_run(c, vdd / 2))
    v_lock, f_lock = vco.search_vtune(target, lambda v: short_run(code, v), vdd / 2, low, high,
                                tolerance=TUNE_TOLERANCE)
    tune_minutes = ngspice.cpu_minutes()
    print(f"band {code}, vtune {v_lock:.4f} V for {f_lock / 1e6:.3f} MHz")

    # VCO GAIN AT THE LOCK POINT
    # The short runs read 66.8 MHz/V at tt (extracted bank), 1.2% above runs of tune()'s
    # vco.frequency() length (66.0). The secant's last step on the lock band, or one run 25 mV
    # from the lock point, gives the chord; the gain moves by about 0.07 MHz/V a mV.
    kvco, (v_below, v_above) = lock_gain(
        v_lock, {v: f for (c, v), f in measured.items() if c == code},
        lambda v: short_run(code, v), centre=vdd / 2)
    f_below, f_above = measured[code, v_below], measured[code, v_above]
    gain_minutes = ngspice.cpu_minutes() - tune_minutes

    # PUMP BALANCE FROM THE CIRCUIT
    # A short run with the modulator's sequence, started from the design's bleed share of the
    # period, finds where this circuit's charge a cycle nets to zero and the buffers' skew.
    start_lag = loopdeck.static_lead() - np.mean(quantization[:PROBE_CYCLES])
    probe = spur_run(header, netlist, vdd, code, v_lock, start_lag + quantization[:PROBE_CYCLES],
                     work / "probe", "probe")
    probe_minutes = ngspice.cpu_minutes() - tune_minutes - gain_minutes
    print(f"Kvco {kvco / 1e6:.2f} MHz/V at {v_lock:.4f} V ({f_below / 1e6:.3f} and {f_above / 1e6:.3f} MHz "
          f"at {v_below:.4f} and {v_above:.4f} V)")
    balance = probe["answer"].balance
    print(f"probe: pump answer {probe['answer'].slope * 1e6:.2f} uA, balance at a {balance * 1e9:.4f} ns "
          f"divider lag at the detector, largest cycle off the line {probe['answer'].residual * 1e15:.2f} fC, "
          f"buffer skew {probe['skew'] * 1e12:.1f} ps")
    swing = quantization[window] - np.mean(quantization[window])
    refspur.check_balance(probe["answer"].slope, balance, (swing.min(), swing.max()), LOCK_WINDOW)

    # LOCK AT THE BALANCE
    # Both runs must be one mismatch sample: their decks differ only in the divider's edge times.
    offset = balance - probe["skew"] - np.mean(quantization[window])
    run = spur_run(header, netlist, vdd, code, v_lock, offset + quantization, work / "lock", "lock")
    lock_minutes = ngspice.cpu_minutes() - tune_minutes - gain_minutes - probe_minutes
    if abs(run["start_current"] / probe["start_current"] - 1) > SAMPLE_MATCH:
        raise phase.MeasurementError(f"the pump current at the operating point reads "
                                     f"{probe['start_current'] * 1e6:.6f} uA in the probe and "
                                     f"{run['start_current'] * 1e6:.6f} uA in the lock run, so they are not one sample")
    mean_raw = float(np.mean(run["raw"][window]))
    print(f"lock run: static offset {offset * 1e9:.4f} ns at the sources, mean divider lag "
          f"{mean_raw * 1e9:.4f} ns at the detector over the window, its own balance "
          f"{run['answer'].balance * 1e9:.4f} ns, pump answer {run['answer'].slope * 1e6:.2f} uA, "
          f"pump current at time 0 {run['start_current'] * 1e6:.4f} uA in both runs, so they are one sample")

    # RIPPLE AND SIDEBANDS
    trace = run["trace"]
    start = run["t_ref"][START_CYCLES] - T_REF / 2
    amplitudes = refspur.ripple_amplitudes(trace["time"], trace["v(vtune)"], start, WINDOW_CYCLES)
    levels, worst, harmonic = refspur.worst_spur(kvco, amplitudes)
    cp_amplitudes = refspur.ripple_amplitudes(trace["time"], trace["v(cp)"], start, WINDOW_CYCLES)
    for k, level in enumerate(levels, 1):
        print(f"{k * F_REF / 1e6:.0f} MHz: vtune ripple {amplitudes[k - 1] * 1e6:.2f} uV peak "
              f"(cp {cp_amplitudes[k - 1] * 1e6:.1f} uV), sideband {level:.2f} dBc")
    cpu = ngspice.cpu_minutes()
    print(f"cpu: band and lock point {tune_minutes:.2f} min, gain {gain_minutes:.2f} min, probe {probe_minutes:.2f} min "
          f"({probe['steps']} steps), lock run {lock_minutes:.2f} min ({run['steps']} steps), total {cpu:.2f} min")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"static_offset_ns = {mean_raw * 1e9:.4f}")
    print(f"balance_error_ps = {(mean_raw - run['answer'].balance) * 1e12:.2f}")
    for k in range(1, refspur.WORST_OF + 1):
        print(f"ripple{k}_uv = {amplitudes[k - 1] * 1e6:.3f}")
    print(f"spur_harmonic = {harmonic}")
    for line in ngspice.profile_lines("spur_ngspice"):
        print(line)
    print(f"bench_cpu_min = {cpu:.2f}")
    print(f"ref_spur_dbc = {worst:.2f}")


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (phase.MeasurementError, ngspice.SimulationError, raw.RawFileError, vco.MeasurementError) as error:
        raise SystemExit(f"spur bench failed: {error}") from None
