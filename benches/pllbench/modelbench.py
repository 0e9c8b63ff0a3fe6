import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ble, fit, mash, ngspice, settling, spur, vco

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "build" / "model" / "Vtb_piafrac"
sys.path.insert(0, str(ROOT))
from model import linear_loop  # noqa: E402

F_REF = 96e6
CHANNELS = range(40)
COUNT = 2.4e6               # Hz, one count of the 1024-cycle band choice
BAND_HZ = settling.BAND
HOP_LIMIT = 20e-6           # s, a table hop settles within this (specification)
TRACE_COLUMNS = ("t_s", "f_hz", "vtune", "band", "preset", "locked", "lost", "fault", "state")
SWEEP_COLUMNS = ("t_s", "f_hz")
KEYS = ("start_s", "lock_s", "band", "search", "fault_cause", "channel")

# RUN LENGTHS
# Each run goes at least 40 us past the settling point (the architecture, Budgets): cold start
# budgets 46 us, a hop 20 us, and a fallback hop its timeout plus a search.
COLD_RUN_US = 110
HOP_RUN_US = 180
HOLD_RUN_US = 150
TEMPERATURE_RUN_US = 260
TIMEOUT_S = 600
WORKERS = 4

# SWEEPS
# A sweep hop gets the 20 us limit, the 40 us that timing needs past the settling point, and
# 20 us more, so a hop that misses the limit still shows by how much. The sweep trace holds the
# mean frequency over every 4 reference cycles, 24 samples a 1 us window.
SWEEP_HOP_US = 80
SWEEP_EVERY = 4
CPU_LINE = re.compile(r"^- Verilator: cpu ([0-9.eE+-]+) s", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# TARGET

def target_hz(channel):
    """The frequency the loop locks to: the quantized channel word times the reference."""
    integer, fraction = mash.channel_word(channel)
    return (integer + fraction / mash.MODULUS) * F_REF


# TESTBENCH OUTPUT

def read_trace(path, columns=TRACE_COLUMNS):
    """The testbench trace as arrays by column; raises on a missing, short or garbled file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such trace") from None
    if not lines:
        raise BenchError(f"{path}: trace is empty")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise BenchError(f"{path}: columns {' '.join(header)!r}, expected {' '.join(columns)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: a field is not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: table[:, k] for k, name in enumerate(columns)}


def read_events(text):
    """Key lines of the testbench's stdout, grouped per command: each start_s opens an event.

    Verilator's own notices start with '- ' and the model names its parameter file; any other
    line that is not 'name = value' fails.
    """
    events = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or line.startswith("- ") or line.startswith("model parameters"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", stripped)
        if match is None:
            raise BenchError(f"unparsed testbench line {stripped!r}")
        name, value = match.groups()
        if name not in KEYS:
            continue
        if name == "start_s":
            events.append({})
        elif not events:
            raise BenchError(f"{name} before any start_s")
        if name == "fault_cause":
            events[-1][name] = value
            continue
        try:
            events[-1][name] = float(value)
        except ValueError:
            raise BenchError(f"testbench line {stripped!r}: {value!r} is not a number") from None
    for event in events:
        missing = [key for key in ("start_s", "lock_s", "band", "search") if key not in event]
        if missing:
            raise BenchError(f"event at {event.get('start_s', '?')} s lacks {', '.join(missing)}")
    return events


def run_testbench(scenario, params_path, folder, run_us, columns=TRACE_COLUMNS, **plusargs):
    """One testbench run: (events, trace). Without a parameter file the model takes its plan values."""
    if not TESTBENCH.exists():
        raise BenchError(f"{TESTBENCH.relative_to(ROOT)} is missing: build it with make model-sim")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trace_path = folder / "trace.txt"
    arguments = [str(TESTBENCH), f"+scenario={scenario}", f"+trace={trace_path}", f"+run_us={run_us}",
                 "+seed=1"]
    if params_path is not None:
        arguments.append(f"+params={params_path}")
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{scenario} {plusargs}: no end after {TIMEOUT_S} s") from None
    (folder / "stdout.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{scenario} {plusargs}: exit code {result.returncode}: {' | '.join(tail)}")
    return read_events(result.stdout), read_trace(trace_path, columns)


# TIMING (DR13) AND LOCK FLAG

def settle_after(trace, channel, command):
    """Settling time from the command, and the time lock first rises after it (or None).

    Raises if the lock flag rises before the frequency has settled.
    """
    t = trace["t_s"]
    error = trace["f_hz"] - target_hz(channel)
    settled = settling.settle_time(t, error, command)
    after = np.flatnonzero((t > command) & (trace["locked"] > 0.5))
    lock = float(t[after[0]]) if after.size else None
    if lock is not None and lock < command + settled:
        raise BenchError(f"channel {channel}: lock rises {(lock - command) * 1e6:.3f} us after the "
                         f"command, before the frequency settles at {settled * 1e6:.3f} us")
    return settled, lock


def check_hold(trace, channel, since):
    """From since on: locked stays high, lost stays low and every 1 us mean lies within 25 kHz."""
    t = trace["t_s"]
    keep = t >= since
    if not np.any(keep):
        raise BenchError(f"hold: no samples after {since * 1e6:.3f} us")
    if np.any(trace["locked"][keep] < 0.5) or np.any(trace["lost"][keep] > 0.5):
        raise BenchError(f"hold on channel {channel}: lock dropped after {since * 1e6:.3f} us")
    means = settling.window_means(t, trace["f_hz"] - target_hz(channel))
    inside = means.end >= since + settling.WINDOW
    worst = float(np.max(np.abs(means.mean[inside]))) if np.any(inside) else None
    if worst is None or worst > BAND_HZ:
        raise BenchError(f"hold on channel {channel}: 1 us mean error reaches "
                         f"{(worst or float('nan')) / 1e3:.2f} kHz")
    return worst


# BAND CHOICE (DR8, DR16)

def preset_frequencies(params, prefix="vco"):
    mid = params["vdd"] / 2
    return np.array([params[f"{prefix}_f0_{b}"] + params[f"{prefix}_f1_{b}"] * mid
                     + params[f"{prefix}_f2_{b}"] * mid**2 for b in range(fit.CODES)])


def band_bound(preset, target):
    """Half the local band step plus one count, with the step of the two bands around the target."""
    ordered = np.sort(preset)
    k = int(np.clip(np.searchsorted(ordered, target), 1, len(ordered) - 1))
    return (ordered[k] - ordered[k - 1]) / 2 + COUNT


def check_band(preset, target, band):
    """DR8 bound on the chosen band; the nearest band is demanded only where the chosen one is
    more than two counts farther (DR16). Returns the chosen band's distance in Hz."""
    distance = abs(preset[band] - target)
    bound = band_bound(preset, target)
    if distance > bound:
        raise BenchError(f"band {band} sits {distance / 1e6:.2f} MHz from {target / 1e6:.3f} MHz, "
                         f"past the bound of {bound / 1e6:.2f} MHz")
    nearest = int(np.argmin(np.abs(preset - target)))
    if distance - abs(preset[nearest] - target) > 2 * COUNT:
        raise BenchError(f"band {band} sits {distance / 1e6:.2f} MHz from {target / 1e6:.3f} MHz, "
                         f"more than two counts farther than band {nearest}")
    return distance


def needed_vtune(params, band, target, prefix="vco"):
    """vtune at which the band's fitted curve reaches target, nearest vdd/2 (may lie outside the
    pump window), or None if the curve never does."""
    f0, f1, f2 = (params[f"{prefix}_f{k}_{band}"] for k in range(3))
    roots = np.roots([f2, f1, f0 - target]) if f2 else np.array([(target - f0) / f1])
    real = [float(r.real) for r in np.atleast_1d(roots) if abs(r.imag) < 1e-9 * max(1.0, abs(r.real))]
    return min(real, key=lambda v: abs(v - params["vdd"] / 2)) if real else None


def band_vtune(params, band, target, prefix="vco"):
    """vtune at which band reaches target, or None outside the pump window."""
    vtune = needed_vtune(params, band, target, prefix)
    if vtune is None or not params["vco_vlow"] <= vtune <= params["vco_vhigh"]:
        return None
    return vtune


# SCENARIOS

def spur_channel():
    """The channel nearest an integer ratio, and its fractional offset in Hz."""
    offsets = {channel: abs(target_hz(channel) / F_REF - round(target_hz(channel) / F_REF)) * F_REF
               for channel in CHANNELS}
    channel = min(offsets, key=offsets.get)
    return channel, offsets[channel]


def hop_pairs(params):
    """Across the band both ways, and between the channels whose bands sit nearest opposite
    window ends, both ways."""
    preset = preset_frequencies(params)
    vtunes = {}
    for channel in CHANNELS:
        target = target_hz(channel)
        band = int(np.argmin(np.abs(preset - target)))
        vtune = band_vtune(params, band, target)
        if vtune is not None:
            vtunes[channel] = vtune
    pairs = [(0, 39), (39, 0)]
    if vtunes:
        low = min(vtunes, key=vtunes.get)
        high = max(vtunes, key=vtunes.get)
        for pair in ((low, high), (high, low)):
            if pair not in pairs and pair[0] != pair[1]:
                pairs.append(pair)
    return pairs


# SWEEPS OF TABLE HOPS

class Hop(NamedTuple):
    group: str
    start: int
    end: int
    band: int
    command: float          # s
    settled: float          # s from the command (DR13)
    lock: float             # s from the command to the lock flag
    t: np.ndarray           # s, the trace around the hop
    f_hz: np.ndarray


def farthest(channel):
    return 39 if channel < 20 else 0


def sweep_plans(sequence=None):
    """The channels each sweep visits, its first the start, and the group of every hop.

    far: every channel from the farthest one, with the hop back in between (return).
    neighbour: every channel from the one below it, and channel 0 from channel 1.
    sequence: every channel in the order a connection first reaches it.
    """
    far, far_groups = [39], []
    for channel in CHANNELS:
        if far[-1] != farthest(channel):
            far.append(farthest(channel))
            far_groups.append("return")
        far.append(channel)
        far_groups.append("far")

    neighbour = [1] + list(CHANNELS)
    neighbour_groups = ["neighbour"] * (len(neighbour) - 1)

    sequence = ble.hop_sequence() if sequence is None else list(sequence)
    if sorted(sequence) != list(CHANNELS):
        raise BenchError(f"hop sequence {sequence} does not visit every channel once")
    sequence = [sequence[-1]] + sequence
    return {"far": (far, far_groups), "neighbour": (neighbour, neighbour_groups),
            "sequence": (sequence, ["sequence"] * (len(sequence) - 1))}


def sweep_hops(events, trace, visits, groups, preset):
    """The timed hops of one sweep, each cut from the trace between its command and the next.

    Raises on a hop that searches, never raises the lock flag, raises it before the frequency
    settles or holds a band outside the DR8 bound; a hop that settles late is returned and judged
    by the row.
    """
    if len(events) != len(visits) - 1 or len(groups) != len(events):
        raise BenchError(f"sweep of {len(visits) - 1} hops: {len(events)} commands in the testbench output")
    t = trace["t_s"]
    hops = []
    for k, event in enumerate(events):
        start, end = visits[k], visits[k + 1]
        what = f"{groups[k]} hop {start} to {end}"
        if event.get("channel") != end:
            raise BenchError(f"{what}: the testbench reports channel {event.get('channel')}")
        if event["search"]:
            raise BenchError(f"{what}: the table hop started a search")
        command = event["start_s"]
        later = events[k + 1]["start_s"] if k + 1 < len(events) else np.inf
        if later <= command:
            raise BenchError(f"{what}: the next command comes at {later * 1e6:.3f} us, not after this one")
        keep = (t >= command - settling.WINDOW) & (t < later)
        if np.count_nonzero(keep) < 2:
            raise BenchError(f"{what}: no trace around the command at {command * 1e6:.3f} us")
        error = trace["f_hz"][keep] - target_hz(end)
        settled = settling.settle_time(t[keep], error, command)
        if event["lock_s"] < 0:
            raise BenchError(f"{what}: lock never rises")
        lock = event["lock_s"] - command
        if lock < settled:
            raise BenchError(f"{what}: lock rises {lock * 1e6:.3f} us after the command, before the "
                             f"frequency settles at {settled * 1e6:.3f} us")
        band = int(event["band"])
        check_band(preset, target_hz(end), band)
        hops.append(Hop(groups[k], start, end, band, command, settled, lock, t[keep], trace["f_hz"][keep]))
    return hops


def verilator_cpu(text):
    """CPU seconds of a Verilator run, from its own report."""
    found = CPU_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} CPU reports in the testbench output, expected one")
    return float(found[0])


def run_sweep(visits, groups, params_path, folder, preset):
    """One sweep in the testbench and its hops; returns (hops, cpu_s) with the simulator's CPU
    and this thread's CPU for reading and timing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hops.txt").write_text("".join(f"{channel}\n" for channel in visits))
    begin = time.thread_time()
    events, trace = run_testbench("sweep", params_path, folder, SWEEP_HOP_US, SWEEP_COLUMNS,
                                  hops=folder / "hops.txt", hop_us=SWEEP_HOP_US, trace_every=SWEEP_EVERY)
    hops = sweep_hops(events, trace, visits, groups, preset)
    simulator = verilator_cpu((folder / "stdout.txt").read_text())
    return hops, simulator + time.thread_time() - begin


def worst_hop(hops):
    """The hop that settles last; the first of equals."""
    if not hops:
        raise BenchError("no timed hops")
    return max(hops, key=lambda hop: hop.settled)


def group_lines(hops):
    """One line per group, in the order the groups first appear."""
    lines = []
    for group in dict.fromkeys(hop.group for hop in hops):
        members = [hop for hop in hops if hop.group == group]
        worst = worst_hop(members)
        settled = np.array([hop.settled for hop in members]) * 1e6
        lines.append(f"hop group {group}: {len(members)} hops, settled {np.min(settled):.2f} to "
                     f"{np.max(settled):.2f} us (median {np.median(settled):.2f}), worst {worst.start} to "
                     f"{worst.end} on band {worst.band}, lock flag at most "
                     f"{max(hop.lock for hop in members) * 1e6:.2f} us")
    return lines


def temperature_class(params, band, channel):
    """Where a band stored at the corner's temperature stands at the other end of the range:
    'inside' the DR8 bound, 'outside' the pump window, or 'between' (either outcome holds)."""
    target = target_hz(channel)
    preset = preset_frequencies(params, "vco_other")
    if abs(preset[band] - target) <= band_bound(preset, target):
        return "inside"
    if band_vtune(params, band, target, "vco_other") is None:
        return "outside"
    return "between"


def check_temperature_hop(params, channel, stored, final, searched, settled):
    """Outcome of a table hop at the other temperature, raising where it breaks DR17.

    A stored band inside the DR8 bound must lock within 20 us with no search. A hop that falls
    back must refill a band inside the bound at that temperature. A band outside the bound that
    still reaches the channel may lock without a search, and then within 20 us as any table hop.
    """
    kind = temperature_class(params, stored, channel)
    if searched:
        if kind == "inside":
            raise BenchError(f"temperature hop on channel {channel}: band {stored} lies inside the "
                             "bound at the other temperature, but the hop searched")
        check_band(preset_frequencies(params, "vco_other"), target_hz(channel), final)
        return kind, "fell back and refilled"
    if settled > HOP_LIMIT:
        raise BenchError(f"temperature hop on channel {channel}: band {stored} ({kind}) locked without "
                         f"a search but settled after {settled * 1e6:.2f} us")
    return kind, "locked without a search"


def temperature_channels(params):
    """One channel whose nearest band stays inside the bound at the other temperature and one
    whose band misses it, each the clearest case of its class.

    Only channels whose nearest band is nearer by more than two counts are taken, because there
    the search must pick it (DR16) and the stored band is known before the run.
    """
    here = preset_frequencies(params)
    there = preset_frequencies(params, "vco_other")
    chosen = {}
    for channel in CHANNELS:
        target = target_hz(channel)
        first, second = np.sort(np.abs(here - target))[:2]
        if second - first <= 2 * COUNT:
            continue
        band = int(np.argmin(np.abs(here - target)))
        kind = temperature_class(params, band, channel)
        slack = band_bound(there, target) - abs(there[band] - target)
        score = slack if kind == "inside" else -slack
        if kind != "between" and (kind not in chosen or score > chosen[kind][1]):
            chosen[kind] = (channel, score)
    return {kind: channel for kind, (channel, _) in chosen.items()}


def stored_band(trace, command):
    """The band a table hop loads: the code on the preset pulse that follows the command."""
    after = np.flatnonzero((trace["t_s"] > command) & (trace["preset"] > 0.5))
    if after.size == 0:
        raise BenchError(f"no preset after the command at {command * 1e6:.3f} us")
    run = after[:np.argmax(np.diff(np.append(after, after[-1] + 2)) > 1) + 1]
    return int(trace["band"][run[-1]])


def cold_starts(params_path, work, pool):
    jobs = {channel: pool.submit(run_testbench, "coldstart", params_path, work / f"coldstart_{channel:02d}",
                                 COLD_RUN_US, channel=channel) for channel in CHANNELS}
    return {channel: job.result() for channel, job in jobs.items()}


def one_event(events, what):
    if len(events) != 1:
        raise BenchError(f"{what}: {len(events)} commands in the testbench output, expected one")
    return events[0]


# PLOT

def coldstart_plot(path, trace, channel, start, settled, lock, corner, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = (trace["t_s"] - start) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(t, trace["band"], where="post", lw=0.8)
    top.set_ylabel("band code")
    error = trace["f_hz"] - target_hz(channel)
    means = settling.window_means(trace["t_s"], error)
    bottom.plot(t, error / 1e6, color="0.7", lw=0.3, label="each reference cycle")
    bottom.plot((means.end - start) * 1e6, means.mean / 1e6, color="C0", lw=0.8, label="1 us mean")
    bottom.set_yscale("symlog", linthresh=BAND_HZ / 1e6)
    bottom.axhspan(-BAND_HZ / 1e6, BAND_HZ / 1e6, color="0.85", zorder=0)
    bottom.axvline(settled * 1e6, color="C2", lw=0.8, label=f"settled {settled * 1e6:.1f} us")
    if lock is not None:
        bottom.axvline((lock - start) * 1e6, color="C3", lw=0.8, ls="--",
                       label=f"lock flag {(lock - start) * 1e6:.1f} us")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.set_ylabel("frequency error (MHz)")
    bottom.set_xlabel("time from start (us)")
    top.set_title(f"Cold start on channel {channel} at {corner}: model around the control RTL, "
                  f"fitted to block runs ({view} bank)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def hop_plot(path, hop, corner, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    error = hop.f_hz - target_hz(hop.end)
    means = settling.window_means(hop.t, error)
    shown = means.end >= hop.command
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((hop.t - hop.command) * 1e6, error / 1e6, color="0.7", lw=0.3, label="trace samples")
    axis.plot((means.end[shown] - hop.command) * 1e6, means.mean[shown] / 1e6, color="C0", lw=0.8,
              label="1 us mean")
    axis.set_yscale("symlog", linthresh=BAND_HZ / 1e6)
    axis.axhspan(-BAND_HZ / 1e6, BAND_HZ / 1e6, color="0.85", zorder=0)
    axis.axvline(hop.settled * 1e6, color="C2", lw=0.8, label=f"settled {hop.settled * 1e6:.2f} us")
    axis.axvline(hop.lock * 1e6, color="C3", lw=0.8, ls="--", label=f"lock flag {hop.lock * 1e6:.2f} us")
    axis.axvline(HOP_LIMIT * 1e6, color="k", lw=0.6, ls=":", label="limit 20 us")
    axis.set_xlim(-1, (HOP_LIMIT + settling.TAIL) * 1e6)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_ylabel("frequency error (MHz)")
    axis.set_xlabel("time from the hop command (us)")
    axis.set_title(f"Slowest table hop at {corner}: channel {hop.start} to {hop.end} on band {hop.band} "
                   f"({hop.group})\nmodel around the control RTL, fitted to block runs ({view} bank)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# MAIN

def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on PATH")
    if not TESTBENCH.exists():
        raise SystemExit(f"{TESTBENCH.relative_to(ROOT)} is missing: build it with make model-sim")

    view = vco.bank_view(os.environ["SIGNOFF_NETLIST"])
    print(f"vco_tune netlist: {view}")

    # FIT
    params, details = fit.fit_from_environment()
    params_path = work / "model.params"
    fit.write_params(params_path, params)
    fit.read_params(params_path)
    print(f"fit at {os.environ['SIGNOFF_TEMP']} C and {details['other_temp']:g} C: bands move by "
          f"{details['shift'] / 1e6:.2f} MHz on average at vdd/2")
    for code in range(fit.CODES):
        here = "  ".join(f"{f / 1e6:.2f}" for f in details["curves"][code])
        there = "  ".join(f"{f / 1e6:.2f}" for f in details["other_curves"][code])
        print(f"band {code:2d}: {here} MHz, other temperature {there} MHz")
    for name in ("bias_start_s", "vco_start_s", "div_delay_s", "cp_up_a", "cp_dn_a", "cp_bleed_a",
                 "cp_q_offset_c", "pfd_reset_s", "lockerr_sample_s", "lockerr_lead_s", "lf_r1", "lf_c1",
                 "lf_c2", "lf_r3", "lf_c3", "lf_r_preset", "lf_v_preset"):
        print(f"fitted {name} {params[name]:.4g}")
    start = details["startup"]
    print(f"VCO start from en low with preset high (band {details['near_band']}): reference current "
          f"{start['reference_a'] * 1e6:.1f} uA, at 90% {start['reference_ready_s'] * 1e6:.3f} us after "
          f"en; tail gate within 1% at {start['gate_settled_s'] * 1e6:.3f} us with the tank held; tank "
          f"at 90% of its {start['settled_swing_v']:.3f} V swing at {start['running_s'] * 1e6:.3f} us; "
          f"the model's VCO runs {(params['bias_start_s'] + params['vco_start_s']) * 1e6:.3f} us after en")
    print(f"vco_running_us = {start['running_s'] * 1e6:.4f}")
    print(f"vco_gate_settled_us = {start['gate_settled_s'] * 1e6:.4f}")
    print(f"fit_cpu_min = {details['cpu_s'] / 60:.2f}")
    for name, prefix in (("plateau", "band"), ("held", "held"), ("startup", "startup"), ("swing", "swing"),
                         ("pump", "transfer"), ("pump_currents", "currents"), ("divider", "divider"),
                         ("filter", "filter"), ("preset", "preset"), ("bias", "bias")):
        cost = ngspice.profile(prefix=prefix)
        print(f"fit_{name}_cpu_min = {cost.cpu_s / 60:.2f}")
        print(f"fit_{name}_steps = {cost.steps}")

    # LINEAR LOOP
    worst = linear_loop.worst(linear_loop.sweep(params))
    for name, point in zip(("least bandwidth", "greatest bandwidth", "greatest peaking"), worst):
        print(f"{name}: channel {point.channel}, band {point.band}, vtune {point.vtune:.3f} V, Kvco "
              f"{point.kvco / 1e6:.1f} MHz/V, bandwidth {point.bandwidth / 1e6:.3f} MHz, peaking "
              f"{point.peaking:.2f} dB, phase margin {point.phase_margin:.1f} deg")
    slope = details["pump"].get("slope_lock_a")
    if slope is not None:
        alternative = linear_loop.worst(linear_loop.sweep(params, pump_gain=slope))
        print(f"with the pump bench's transfer slope of {slope * 1e6:.1f} uA: bandwidth "
              f"{alternative.bandwidth_min.bandwidth / 1e6:.3f} to {alternative.bandwidth_max.bandwidth / 1e6:.3f} "
              f"MHz, peaking {alternative.peaking.peaking:.2f} dB (printed, not judged)")

    for name, point in (("bw_min", worst.bandwidth_min), ("bw_max", worst.bandwidth_max),
                        ("peaking", worst.peaking)):
        print(f"{name}_channel = {point.channel}")
        print(f"{name}_band = {point.band}")
    print(f"bw_min_mhz = {worst.bandwidth_min.bandwidth / 1e6:.4f}")
    print(f"bw_max_mhz = {worst.bandwidth_max.bandwidth / 1e6:.4f}")
    print(f"peaking_db = {worst.peaking.peaking:.3f}")

    result = simulate(params, params_path, work, corner, details["other_temp"], view)

    # FIGURES
    print(f"coldstart_worst_channel = {result['worst_cold']}")
    print(f"hop_worst_from = {result['worst_hop'][0]}")
    print(f"hop_worst_to = {result['worst_hop'][1]}")
    print(f"temperature_locked_without_search = {int('locked without a search' in result['outcomes'])}")
    print(f"temperature_fell_back = {int('fell back and refilled' in result['outcomes'])}")
    print(f"model_cpu_min = {result['cpu_s'] / 60:.2f}")
    print(f"hop_sweep_cpu_min = {result['sweep_cpu_s'] / 60:.2f}")
    print(f"hop_settle_us = {result['hop_settle'] * 1e6:.3f}")
    print(f"coldstart_lock_us = {result['coldstart'] * 1e6:.3f}")
    print(f"frac_spur_channel = {result['spur_channel']}")
    print(f"frac_spur_dbc = {result['frac_spur']:.2f}")
    print(f"bench_cpu_min = {ngspice.cpu_minutes():.2f}")


def simulate(params, params_path, work, corner, other_temp, view):
    """The model around the RTL: cold starts, hops (pairs and sweeps over every channel), hold and the
    temperature case, with asserts."""
    start_cpu = fit.child_cpu_seconds()
    preset = preset_frequencies(params)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # COLD START ON EVERY CHANNEL
        colds = cold_starts(params_path, work / "model", pool)
        cold = {}
        for channel, (events, trace) in colds.items():
            event = one_event(events, f"cold start on channel {channel}")
            band = int(event["band"])
            distance = check_band(preset, target_hz(channel), band)
            settled, lock = settle_after(trace, channel, event["start_s"])
            if lock is None:
                raise BenchError(f"cold start on channel {channel}: lock never rises")
            entry = settling.first_entry(trace["t_s"], trace["f_hz"] - target_hz(channel), event["start_s"])
            cold[channel] = (settled, lock - event["start_s"], band)
            print(f"cold start channel {channel:2d}: band {band:2d} ({distance / 1e6:5.2f} MHz from the "
                  f"channel at vdd/2), settled {settled * 1e6:6.2f} us, first entry {entry * 1e6:6.2f} us, "
                  f"lock flag {(lock - event['start_s']) * 1e6:6.2f} us")
        worst_cold = max(cold, key=lambda c: cold[c][0])

        # HOPS
        pairs = hop_pairs(params)
        hop_jobs = {pair: pool.submit(run_testbench, "hop", params_path, work / "model" / f"hop_{pair[0]:02d}_{pair[1]:02d}",
                                      HOP_RUN_US, **{"from": pair[0], "to": pair[1]}) for pair in pairs}
        plans = sweep_plans()
        sweep_jobs = {name: pool.submit(run_sweep, visits, groups, params_path,
                                        work / "model" / f"sweep_{name}", preset)
                      for name, (visits, groups) in plans.items()}
        near_integer, offset = spur_channel()
        hold_job = pool.submit(run_testbench, "hold", params_path, work / "model" / "hold", HOLD_RUN_US,
                               channel=near_integer)
        temperature = temperature_channels(params)
        temperature_jobs = {kind: pool.submit(run_testbench, "temperature", params_path,
                                              work / "model" / f"temperature_{kind}", TEMPERATURE_RUN_US,
                                              **{"from": 39 if channel < 20 else 0, "to": channel})
                            for kind, channel in temperature.items()}
        hops = []
        for pair, job in hop_jobs.items():
            events, trace = job.result()
            event = one_event(events, f"hop {pair[0]} to {pair[1]}")
            if event["search"]:
                raise BenchError(f"hop {pair[0]} to {pair[1]}: the table hop started a search")
            settled, lock = settle_after(trace, pair[1], event["start_s"])
            if lock is None:
                raise BenchError(f"hop {pair[0]} to {pair[1]}: lock never rises")
            hops.append(Hop("pairs", pair[0], pair[1], int(event["band"]), event["start_s"], settled,
                            lock - event["start_s"], trace["t_s"], trace["f_hz"]))
            print(f"hop {pair[0]:2d} to {pair[1]:2d}: band {int(event['band'])}, settled "
                  f"{settled * 1e6:.2f} us, lock flag {(lock - event['start_s']) * 1e6:.2f} us")

        # SWEEPS OVER ALL 40 CHANNELS
        sweep_cpu = 0.0
        for name, job in sweep_jobs.items():
            found, cpu = job.result()
            hops += found
            sweep_cpu += cpu
        with open(work / f"hops_{corner}.txt", "w") as table:
            table.write("group from to band settled_us lock_us\n")
            for hop in hops:
                table.write(f"{hop.group} {hop.start} {hop.end} {hop.band} {hop.settled * 1e6:.3f} "
                            f"{hop.lock * 1e6:.3f}\n")
        for line in group_lines(hops):
            print(line)
        print(f"hop sequence: {' '.join(str(channel) for channel in plans['sequence'][0])}")
        print(f"sweeps: {len(hops) - len(pairs)} table hops in {len(plans)} runs, "
              f"{sweep_cpu / 60:.2f} CPU-min (simulator, reading and timing)")
        slowest = worst_hop(hops)

        # HOLD AND FRACTIONAL SPUR
        events, trace = hold_job.result()
        event = one_event(events, "hold")
        settled, lock = settle_after(trace, near_integer, event["start_s"])
        if lock is None:
            raise BenchError(f"hold on channel {near_integer}: lock never rises")
        held = check_hold(trace, near_integer, lock)
        locked_part = trace["t_s"] >= lock
        frac_spur = spur.frac_spur_dbc(trace["f_hz"][locked_part], target_hz(near_integer), offset)
        print(f"hold on channel {near_integer}: locked from {(lock - event['start_s']) * 1e6:.2f} us to "
              f"{trace['t_s'][-1] * 1e6:.1f} us, 1 us mean error within {held / 1e3:.2f} kHz, "
              f"fractional spur {frac_spur:.1f} dBc at {offset / 1e6:.3f} MHz")

        # SEARCH AT ONE TEMPERATURE, HOP AT THE OTHER (DR17)
        outcomes = {}
        for kind, job in temperature_jobs.items():
            channel = temperature[kind]
            events, trace = job.result()
            event = one_event(events, f"temperature hop on channel {channel}")
            stored = stored_band(trace, event["start_s"])
            settled, lock = settle_after(trace, channel, event["start_s"])
            if lock is None:
                raise BenchError(f"temperature hop on channel {channel}: lock never rises")
            kind, outcome = check_temperature_hop(params, channel, stored, int(event["band"]),
                                                  bool(event["search"]), settled)
            outcomes[outcome] = channel
            vtune = needed_vtune(params, stored, target_hz(channel), "vco_other")
            print(f"temperature hop on channel {channel}: stored band {stored} is {kind} at "
                  f"{other_temp:g} C (it needs vtune {vtune:.3f} V), {outcome}, final band "
                  f"{int(event['band'])}, settled {settled * 1e6:.2f} us, lock flag "
                  f"{(lock - event['start_s']) * 1e6:.2f} us")
    model_cpu = fit.child_cpu_seconds() - start_cpu

    # PLOTS
    events, trace = colds[worst_cold]
    coldstart_plot(work / f"coldstart_{corner}.png", trace, worst_cold, events[-1]["start_s"],
                   cold[worst_cold][0], cold[worst_cold][1] + events[-1]["start_s"], corner, view)
    hop_plot(work / f"hop_worst_{corner}.png", slowest, corner, view)
    return {"worst_cold": worst_cold, "coldstart": cold[worst_cold][0],
            "worst_hop": (slowest.start, slowest.end), "hop_settle": slowest.settled,
            "outcomes": outcomes, "frac_spur": frac_spur, "spur_channel": near_integer,
            "cpu_s": model_cpu, "sweep_cpu_s": sweep_cpu}
