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

from . import ble, fit, mash, ngspice, pump, settling, spur, vco

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "build" / "model" / "Vtb_piafrac"
sys.path.insert(0, str(ROOT))
from model import linear_loop  # noqa: E402

F_REF = 96e6
CHANNELS = range(40)
COUNT = 2.4e6               # Hz, one count of the 1024-cycle band choice
BAND_HZ = settling.BAND
HOP_LIMIT = 20e-6           # s, a table hop settles within this (specification)
COLD_LIMIT = 60e-6          # s, and a cold start within this, as does a hop that falls back
TRACE_COLUMNS = ("t_s", "f_hz", "vtune", "band", "preset", "locked", "lost", "fault", "state",
                 "winlo", "winhi")
SWEEP_COLUMNS = ("t_s", "f_hz")
CHANGE_COLUMNS = ("t_s", "winlo", "winhi", "preset", "locked", "state")
KEYS = ("start_s", "lock_s", "band", "search", "fault_cause", "channel", "stored", "refilled", "searched",
        "holdoff_cycles", "persist_cycles")

# THE LOGIC'S TIMES
# The lock hold-off, which must exceed the longest settling from the loop's close by 20% (DR26),
# and the persistence of a window end before a table hop falls back, which must be at least twice
# the longest excursion of a healthy run (DR25). The testbench reports both from the logic.
HOLDOFF_MARGIN = 0.20
PERSISTENCE_RATIO = 2.0

# RUN LENGTHS
# Each run goes at least 40 us past the settling point (the architecture, Budgets): cold start
# budgets 46 us, a hop 20 us, and a fallback hop its timeout plus a search.
COLD_RUN_US = 110
HOP_RUN_US = 180
HOLD_RUN_US = 150
STALE_RUN_US = 110
TIMEOUT_S = 600
WORKERS = 4

# SWEEPS
# A sweep hop gets the 20 us limit, the 40 us that timing needs past the settling point, and
# 20 us more, so a hop that misses the limit still shows by how much. The sweep trace holds the
# mean frequency over every 4 reference cycles, 24 samples a 1 us window.
SWEEP_HOP_US = 80
SWEEP_EVERY = 4
# The temperature sweep gives each hop room for a fallback: the cold-start limit and 40 us past it.
TEMPERATURE_HOP_US = 110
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

class Timing(NamedTuple):
    what: str
    command: float          # s
    settled: float          # s from the command (DR13)
    lock: float             # s from the command to the lock flag's rise
    close: float            # s from the command to the loop's last close at or before settling
    excursion: float        # s, longest run of winlo or winhi from that close to the lock
    healthy: bool           # no fallback: its excursion counts against the persistence time

    @property
    def margin(self):
        """Lock flag after settling (s); below zero the flag rose early."""
        return self.lock - self.settled

    @property
    def from_close(self):
        """Settling from the loop's close (s), which the lock hold-off must exceed."""
        return max(self.settled - self.close, 0.0)


def closes(t, preset, after):
    """Times at which preset falls after `after`: the first sample with preset low that follows one
    with it high."""
    t, preset = np.asarray(t), np.asarray(preset) > 0.5
    falls = np.flatnonzero(preset[:-1] & ~preset[1:]) + 1
    return t[falls[t[falls] > after]]


def last_close(t, preset, command, settled_at):
    """The loop's last close after the command and at or before settled_at (s), or its first close
    if it settled before closing; a run that never closes raises."""
    found = closes(t, preset, command)
    if found.size == 0:
        raise BenchError(f"the loop never closes after the command at {command * 1e6:.3f} us")
    before = found[found <= settled_at]
    return float(before[-1] if before.size else found[0])


def high_runs(t, level, start, end):
    """(begin, end) of each run of level high between start and end (s). Each sample holds until the
    next one, and the last until end."""
    t, high = np.asarray(t, dtype=float), np.asarray(level) > 0.5
    if t.size == 0 or end <= start:
        return []
    edges = np.flatnonzero(np.diff(high.astype(int)) != 0) + 1
    bounds = np.concatenate(([0], edges, [t.size]))
    runs = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if not high[first]:
            continue
        begin = max(t[first], start)
        stop = min(t[last] if last < t.size else end, end)
        if stop > begin:
            runs.append((float(begin), float(stop)))
    return runs


def longest_excursion(t, winlo, winhi, start, end):
    """(duration, side) of the longest run of winlo or winhi high between start and end (s);
    (0.0, None) without one."""
    best = (0.0, None)
    for side, level in (("low", winlo), ("high", winhi)):
        for begin, stop in high_runs(t, level, start, end):
            if stop - begin > best[0]:
                best = (stop - begin, side)
    return best


def first_lock(t, locked, command, what):
    """Time of the lock flag's first rise after the command (s); a run without one raises."""
    after = np.flatnonzero((np.asarray(t) > command) & (np.asarray(locked) > 0.5))
    if after.size == 0:
        raise BenchError(f"{what}: lock never rises")
    return float(t[after[0]])


def timing(what, command, settled, lock, changes, healthy=True):
    """A run's Timing from its settling (s from the command), its lock flag (absolute s) and the
    trace or change log that holds t_s, preset, winlo and winhi."""
    close = last_close(changes["t_s"], changes["preset"], command, command + settled)
    excursion, _ = longest_excursion(changes["t_s"], changes["winlo"], changes["winhi"], close, lock)
    return Timing(what, command, settled, lock - command, close - command, excursion, healthy)


def run_timing(trace, channel, command, what, healthy=True):
    """Timing of a run with a full trace: settling from the frequency error, the lock flag's first
    rise, the close and the window's longest excursion. An early lock flag is a figure, not an
    error (lock_margin)."""
    settled = settling.settle_time(trace["t_s"], trace["f_hz"] - target_hz(channel), command)
    lock = first_lock(trace["t_s"], trace["locked"], command, what)
    return timing(what, command, settled, lock, trace, healthy)


def lock_margin(timings):
    """The Timing with the least lock margin (the first of equals)."""
    if not timings:
        raise BenchError("no timed runs for the lock margin")
    return min(timings, key=lambda run: run.margin)


def longest_from_close(timings):
    """The Timing that settles last from its loop's close (the first of equals)."""
    if not timings:
        raise BenchError("no timed runs for the settling from the close")
    return max(timings, key=lambda run: run.from_close)


def longest_excursion_run(timings):
    """The healthy Timing whose window goes out for longest (the first of equals); none raises."""
    healthy = [run for run in timings if run.healthy]
    if not healthy:
        raise BenchError("no healthy runs for the window excursion")
    return max(healthy, key=lambda run: run.excursion)


def logic_times(events):
    """(hold-off, persistence) in s, from the cycles that every event reports; events that lack
    them or disagree raise."""
    found = set()
    for event in events:
        if "holdoff_cycles" not in event or "persist_cycles" not in event:
            raise BenchError(f"the event at {event['start_s'] * 1e6:.3f} us reports no hold-off or persistence")
        found.add((event["holdoff_cycles"], event["persist_cycles"]))
    if len(found) != 1:
        raise BenchError(f"the runs report hold-off and persistence cycles {sorted(found)}, expected one pair")
    holdoff, persistence = found.pop()
    if not (holdoff > 0 and persistence > 0):
        raise BenchError(f"a hold-off of {holdoff:g} and a persistence of {persistence:g} cycles")
    return holdoff / F_REF, persistence / F_REF


def holdoff_margin(longest, holdoff):
    """How far the hold-off exceeds the longest settling from the close, as a share of it."""
    if not longest > 0:
        raise BenchError(f"longest settling from the close of {longest * 1e6:.3f} us")
    return holdoff / longest - 1


def persistence_ratio(excursion, persistence):
    """The persistence time over the longest healthy excursion; inf without one."""
    if excursion < 0:
        raise BenchError(f"window excursion of {excursion * 1e6:.3f} us")
    return persistence / excursion if excursion > 0 else float("inf")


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
    band: int               # at the end of the hop
    stored: int             # the entry the hop loaded
    search: bool
    refilled: bool          # a fill left the final band in the channel's entry
    command: float          # s
    settled: float          # s from the command (DR13)
    lock: float             # s from the command to the lock flag
    close: float            # s from the command to the loop's last close at or before settling
    excursion: float        # s, longest run of winlo or winhi from that close to the lock
    t: np.ndarray           # s, the trace around the hop
    f_hz: np.ndarray

    def timing(self, healthy=True):
        return Timing(f"{self.group} hop {self.start} to {self.end}", self.command, self.settled, self.lock,
                      self.close, self.excursion, healthy)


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


def temperature_plan():
    """The temperature sweep: every channel from the one below it, after channel 39."""
    visits = [39] + list(CHANNELS)
    return visits, ["temperature"] * (len(visits) - 1)


def sweep_hops(events, trace, changes, visits, groups):
    """The timed hops of one sweep, each cut from the trace and the change log between its command
    and the next.

    Raises on a hop that reports another channel, never raises the lock flag or has no trace; an
    early lock flag or a late settling is returned and judged by the rows.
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
        missing = [key for key in ("stored", "refilled") if key not in event]
        if missing:
            raise BenchError(f"{what}: the testbench reports no {', '.join(missing)}")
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
        # the change log's line at or before the command holds the levels at the command
        first = np.searchsorted(changes["t_s"], command, side="right") - 1
        last = np.searchsorted(changes["t_s"], later, side="left")
        if first < 0 or last <= first:
            raise BenchError(f"{what}: no change log around the command at {command * 1e6:.3f} us")
        window = {name: column[first:last] for name, column in changes.items()}
        run = timing(what, command, settled, event["lock_s"], window)
        hops.append(Hop(groups[k], start, end, int(event["band"]), int(event["stored"]), bool(event["search"]),
                        bool(event["refilled"]), command, settled, run.lock, run.close, run.excursion,
                        t[keep], trace["f_hz"][keep]))
    return hops


def check_table_hop(hop, preset):
    """A table hop at the corner's temperature loads its entry, starts no search and holds a band
    inside the DR8 bound."""
    what = f"{hop.group} hop {hop.start} to {hop.end}"
    if hop.search:
        raise BenchError(f"{what}: the table hop started a search")
    if hop.band != hop.stored:
        raise BenchError(f"{what}: ends on band {hop.band}, its entry holds {hop.stored}")
    check_band(preset, target_hz(hop.end), hop.band)


def verilator_cpu(text):
    """CPU seconds of a Verilator run, from its own report."""
    found = CPU_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} CPU reports in the testbench output, expected one")
    return float(found[0])


def run_sweep(visits, groups, params_path, folder, temperature=False, hop_us=SWEEP_HOP_US):
    """One sweep in the testbench and its hops; returns (hops, cpu_s) with the simulator's CPU
    and this thread's CPU for reading and timing. With temperature set the hops run at the other
    end of the temperature range."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hops.txt").write_text("".join(f"{channel}\n" for channel in visits))
    begin = time.thread_time()
    events, trace = run_testbench("sweep", params_path, folder, hop_us, SWEEP_COLUMNS,
                                  hops=folder / "hops.txt", hop_us=hop_us, trace_every=SWEEP_EVERY,
                                  changes=folder / "changes.txt", temperature=int(temperature))
    changes = read_trace(folder / "changes.txt", CHANGE_COLUMNS)
    hops = sweep_hops(events, trace, changes, visits, groups)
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


# TEMPERATURE CASE (DR30) AND STALE TABLE
# C1 creeps onto its lock point on the R1 C1 tail, so a lock point just past a switching point is
# crossed so late that the lock flag may rise first, and the window then sets the drift bit instead
# (DR31). Past the guard the crossing comes within about ten us of the close (2 us times ln of a
# 0.3 V approach over 2 mV), early enough to fall back.
EDGE_GUARD_V = 2e-3

def unambiguous_bands(params):
    """Channel to band, for the channels whose nearest band is nearer by more than two counts:
    there the search must pick it (DR16), so the stored band is known before the run."""
    here = preset_frequencies(params)
    found = {}
    for channel in CHANNELS:
        target = target_hz(channel)
        first, second = np.sort(np.abs(here - target))[:2]
        if second - first > 2 * COUNT:
            found[channel] = int(np.argmin(np.abs(here - target)))
    return found


def window_group(params, band, channel, prefix="vco_other"):
    """Where the band's fitted curve puts the channel's lock point: 'inside' the pump window and
    the comparator's switching points, 'outside' the window and EDGE_GUARD_V past both switching
    points of an end, or at an 'edge' between, where either outcome holds."""
    vtune = needed_vtune(params, band, target_hz(channel), prefix)
    if vtune is None:
        return "outside"
    low = (params["vco_vlow"], params["win_lo_down_v"], params["win_lo_up_v"])
    high = (params["vco_vhigh"], params["win_hi_down_v"], params["win_hi_up_v"])
    if max(low) < vtune < min(high):
        return "inside"
    if vtune < min(low) - EDGE_GUARD_V or vtune > max(high) + EDGE_GUARD_V:
        return "outside"
    return "edge"


def outside_distance(params, band, channel, prefix="vco"):
    """How far the lock point lies past the pump window (V), inf where the curve never reaches it."""
    vtune = needed_vtune(params, band, target_hz(channel), prefix)
    if vtune is None:
        return float("inf")
    return max(params["vco_vlow"] - vtune, vtune - params["vco_vhigh"])


def check_temperature_hop(params, hop):
    """The group of a table hop at the other temperature (window_group), raising where its outcome
    contradicts it: inside, no search and settled within 20 us; outside, a search that refills the
    entry with a band inside the DR8 bound there and settles within the cold-start limit; at an
    edge, either, within the cold-start limit."""
    group = window_group(params, hop.stored, hop.end)
    what = f"temperature hop {hop.start} to {hop.end} on stored band {hop.stored} ({group})"
    if hop.search:
        if group == "inside":
            raise BenchError(f"{what}: the hop searched")
        if not hop.refilled:
            raise BenchError(f"{what}: the hop searched but left band {hop.band} out of the entry")
        check_band(preset_frequencies(params, "vco_other"), target_hz(hop.end), hop.band)
    elif group == "outside":
        raise BenchError(f"{what}: the hop locked without a search")
    elif hop.band != hop.stored:
        raise BenchError(f"{what}: ends on band {hop.band} without a search")
    limit = HOP_LIMIT if group == "inside" else COLD_LIMIT
    if hop.settled > limit:
        raise BenchError(f"{what}: settled after {hop.settled * 1e6:.2f} us, past {limit * 1e6:g} us")
    return group


def temperature_lines(params, hops):
    """Checked groups of the temperature sweep: one line a group with its count and slowest hop,
    and the counts and worst settling by group."""
    groups = {group: [] for group in ("inside", "edge", "outside")}
    for hop in hops:
        groups[check_temperature_hop(params, hop)].append(hop)
    lines, figures = [], {}
    for group, members in groups.items():
        figures[f"temperature_{group}_hops"] = len(members)
        if not members:
            lines.append(f"temperature group {group}: no hops")
            continue
        worst = worst_hop(members)
        searched = sum(hop.search for hop in members)
        lines.append(f"temperature group {group}: {len(members)} hops, {searched} fell back and refilled, "
                     f"worst {worst.start} to {worst.end} on stored band {worst.stored} (final {worst.band}) "
                     f"settled {worst.settled * 1e6:.2f} us")
        figures[f"temperature_{group}_worst_us"] = worst.settled * 1e6
    return lines, figures


def stale_case(params, preferred=19):
    """(channel, searched band, stale band) of the stale-table hop: the channel nearest preferred
    whose search must pick its band (unambiguous_bands) and that has a band two codes off whose
    lock point lies outside the window at the corner's temperature, the farther outside of two."""
    bands = unambiguous_bands(params)
    for channel in sorted(bands, key=lambda c: (abs(c - preferred), c)):
        band = bands[channel]
        options = [(outside_distance(params, stale, channel), stale) for stale in (band - 2, band + 2)
                   if 0 <= stale < fit.CODES and window_group(params, stale, channel, "vco") == "outside"]
        if options:
            return channel, band, max(options)[1]
    raise BenchError("no channel has a band two codes off whose lock point lies outside the window")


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


# PRINTED FIGURES

def fit_lines(params, details):
    """The fit's pump compliance, fall-off past the window and window comparator, as printed."""
    lines = []
    for kind, name in (("up", "up"), ("dn", "down"), ("bleed", "bleed")):
        for side, rail in (("low", "vss"), ("high", "vdd")):
            points = ", ".join(f"{params[pump.compliance_name(kind, side, mv)] * 1e6:.2f}"
                               for mv in reversed(pump.RAIL_MV))
            lines.append(f"pump {name} toward {rail}: {points} uA at "
                         f"{', '.join(str(mv) for mv in reversed(pump.RAIL_MV))} mV from it "
                         f"({params[f'cp_{kind}_a'] * 1e6:.2f} uA at vdd/2)")
    for prefix, label, rails in (("vco", "corner", details["rails"]), ("vco_other", "other", details["other_rails"])):
        for code in fit.RAIL_BANDS:
            lines.append(f"band {code} at the {label} temperature: {rails[code][0] / 1e6:.2f} MHz at 0 V and "
                         f"{rails[code][1] / 1e6:.2f} MHz at vdd, fall-off width "
                         f"{params[f'{prefix}_tail_low_{code}']:.3f} V below the window and "
                         f"{params[f'{prefix}_tail_high_{code}']:.3f} V above")
        for side in fit.TAIL_SIDES:
            widths = [params[f"{prefix}_tail_{side}_{code}"] for code in range(fit.CODES)]
            lines.append(f"fall-off width {'below' if side == 'low' else 'above'} the window at the {label} "
                         f"temperature: {min(widths):.3f} to {max(widths):.3f} V over the 16 bands")
    lines.append(f"window comparator: low end {params['win_lo_down_v']:.4f} V falling, {params['win_lo_up_v']:.4f} V "
                 f"rising, delay {params['win_lo_delay_s'] * 1e6:.3f} us; high end {params['win_hi_up_v']:.4f} V "
                 f"rising, {params['win_hi_down_v']:.4f} V falling, delay {params['win_hi_delay_s'] * 1e6:.3f} us")
    return lines


def timing_lines(timings, holdoff, persistence):
    """Lock margin, window excursion and settling from the close over every timed run, with the
    run that gave each and the logic's times (s) against them."""
    least = lock_margin(timings)
    widest = longest_excursion_run(timings)
    slowest = longest_from_close(timings)
    ratio = persistence_ratio(widest.excursion, persistence)
    lines = [f"least lock margin: {least.what}, settled {least.settled * 1e6:.3f} us and lock flag "
             f"{least.lock * 1e6:.3f} us after the command ({len(timings)} runs)",
             f"lock_margin_us = {least.margin * 1e6:.3f}"]
    if widest.excursion > 0:
        lines += [f"longest window excursion of a healthy run: {widest.what}, {widest.excursion * 1e6:.3f} us "
                  f"between the close and the lock; persistence {persistence * 1e6:.2f} us",
                  f"window_excursion_us = {widest.excursion * 1e6:.3f}",
                  f"window_persistence_ratio = {ratio:.2f}"]
    else:
        lines += [f"no healthy run showed the window out between its close and its lock, so the "
                  f"persistence of {persistence * 1e6:.2f} us has no excursion to exceed",
                  "window_excursion_us = 0.000"]
    margin = holdoff_margin(slowest.from_close, holdoff)
    lines += [f"longest settling from the loop's close: {slowest.what}, {slowest.from_close * 1e6:.3f} us "
              f"(closed {slowest.close * 1e6:.3f} us and settled {slowest.settled * 1e6:.3f} us after the "
              f"command); hold-off {holdoff * 1e6:.2f} us",
              f"settle_from_close_max_us = {slowest.from_close * 1e6:.3f}",
              f"holdoff_margin_pct = {margin * 100:.1f}"]
    return lines


def logic_times_met(timings, holdoff, persistence):
    """Messages for the logic's times (s) that the runs break: the hold-off under 20% above the
    longest settling from the close (DR26), the persistence under twice the longest excursion."""
    problems = []
    slowest = longest_from_close(timings)
    if holdoff_margin(slowest.from_close, holdoff) < HOLDOFF_MARGIN:
        problems.append(f"the hold-off of {holdoff * 1e6:.2f} us exceeds the longest settling from the "
                        f"close ({slowest.what}, {slowest.from_close * 1e6:.3f} us) by less than "
                        f"{HOLDOFF_MARGIN:.0%}")
    widest = longest_excursion_run(timings)
    if persistence_ratio(widest.excursion, persistence) < PERSISTENCE_RATIO:
        problems.append(f"the persistence of {persistence * 1e6:.2f} us is less than twice the longest "
                        f"window excursion ({widest.what}, {widest.excursion * 1e6:.3f} us)")
    return problems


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
    for line in fit_lines(params, details):
        print(line)
    start = details["startup"]
    print(f"VCO start from en low with preset high (band {details['near_band']}): reference current "
          f"{start['reference_a'] * 1e6:.1f} uA, at 90% {start['reference_ready_s'] * 1e6:.3f} us after "
          f"en; tail gate within 1% at {start['gate_settled_s'] * 1e6:.3f} us with the tank held; tank "
          f"at 90% of its {start['settled_swing_v']:.3f} V swing at {start['running_s'] * 1e6:.3f} us; "
          f"the model's VCO runs {(params['bias_start_s'] + params['vco_start_s']) * 1e6:.3f} us after en")
    print(f"vco_running_us = {start['running_s'] * 1e6:.4f}")
    print(f"vco_gate_settled_us = {start['gate_settled_s'] * 1e6:.4f}")
    print(f"fit_cpu_min = {details['cpu_s'] / 60:.2f}")
    for name, prefix in (("plateau", "band"), ("rails", "rail"), ("held", "held"), ("startup", "startup"), ("swing", "swing"),
                         ("pump", "transfer"), ("pump_currents", "currents"), ("divider", "divider"),
                         ("filter", "filter"), ("preset", "preset"), ("bias", "bias"),
                         ("window_ramp", "ramp"), ("window_delay", "delay")):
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
    for name, value in result["temperature"].items():
        print(f"{name} = {value:.3f}" if name.endswith("_us") else f"{name} = {value}")
    holdoff, persistence = logic_times(result["events"])
    for line in timing_lines(result["timings"], holdoff, persistence):
        print(line)
    print(f"fallback_settle_us = {result['fallback_settle'] * 1e6:.3f}")
    print(f"model_cpu_min = {result['cpu_s'] / 60:.2f}")
    print(f"hop_sweep_cpu_min = {result['sweep_cpu_s'] / 60:.2f}")
    print(f"hop_settle_us = {result['hop_settle'] * 1e6:.3f}")
    print(f"coldstart_lock_us = {result['coldstart'] * 1e6:.3f}")
    print(f"frac_spur_channel = {result['spur_channel']}")
    print(f"frac_spur_dbc = {result['frac_spur']:.2f}")
    print(f"bench_cpu_min = {ngspice.cpu_minutes():.2f}")
    problems = logic_times_met(result["timings"], holdoff, persistence)
    if problems:
        raise BenchError("; ".join(problems))


def simulate(params, params_path, work, corner, other_temp, view):
    """The model around the RTL: cold starts, hops (pairs and sweeps over every channel), hold, the
    temperature sweep and the stale-table hop, with asserts; every run's timing for the lock margin."""
    start_cpu = fit.child_cpu_seconds()
    preset = preset_frequencies(params)
    timings, read = [], []
    stale_channel, stale_searched, stale_band = stale_case(params)
    folder = work / "model"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        visits, groups = temperature_plan()
        temperature_job = pool.submit(run_sweep, visits, groups, params_path, folder / "temperature",
                                      True, TEMPERATURE_HOP_US)
        cold_jobs = {channel: pool.submit(run_testbench, "coldstart", params_path,
                                          folder / f"coldstart_{channel:02d}", COLD_RUN_US, channel=channel)
                     for channel in CHANNELS}
        pairs = hop_pairs(params)
        hop_jobs = {pair: pool.submit(run_testbench, "hop", params_path, folder / f"hop_{pair[0]:02d}_{pair[1]:02d}",
                                      HOP_RUN_US, **{"from": pair[0], "to": pair[1]}) for pair in pairs}
        plans = sweep_plans()
        sweep_jobs = {name: pool.submit(run_sweep, visits, groups, params_path, folder / f"sweep_{name}")
                      for name, (visits, groups) in plans.items()}
        near_integer, offset = spur_channel()
        hold_job = pool.submit(run_testbench, "hold", params_path, folder / "hold", HOLD_RUN_US,
                               channel=near_integer)
        stale_job = pool.submit(run_testbench, "stale", params_path, folder / "stale", STALE_RUN_US,
                                channel=stale_channel, stale_band=stale_band,
                                **{"from": farthest(stale_channel)})

        # COLD START ON EVERY CHANNEL
        colds = {channel: job.result() for channel, job in cold_jobs.items()}
        cold = {}
        for channel, (events, trace) in colds.items():
            what = f"cold start on channel {channel}"
            event = one_event(events, what)
            read.append(event)
            band = int(event["band"])
            distance = check_band(preset, target_hz(channel), band)
            run = run_timing(trace, channel, event["start_s"], what)
            timings.append(run)
            cold[channel] = run
            entry = settling.first_entry(trace["t_s"], trace["f_hz"] - target_hz(channel), event["start_s"])
            print(f"cold start channel {channel:2d}: band {band:2d} ({distance / 1e6:5.2f} MHz from the "
                  f"channel at vdd/2), settled {run.settled * 1e6:6.2f} us, first entry {entry * 1e6:6.2f} us, "
                  f"lock flag {run.lock * 1e6:6.2f} us, closed {run.close * 1e6:6.2f} us, window out "
                  f"{run.excursion * 1e6:.3f} us")
        worst_cold = max(cold, key=lambda c: cold[c].settled)

        # HOPS
        hops = []
        for pair, job in hop_jobs.items():
            what = f"hop {pair[0]} to {pair[1]}"
            events, trace = job.result()
            event = one_event(events, what)
            read.append(event)
            if event["search"]:
                raise BenchError(f"{what}: the table hop started a search")
            run = run_timing(trace, pair[1], event["start_s"], what)
            timings.append(run)
            hops.append(Hop("pairs", pair[0], pair[1], int(event["band"]), int(event["band"]), False, False,
                            run.command, run.settled, run.lock, run.close, run.excursion, trace["t_s"],
                            trace["f_hz"]))
            print(f"{what:>12}: band {int(event['band'])}, settled {run.settled * 1e6:.2f} us, lock flag "
                  f"{run.lock * 1e6:.2f} us, window out {run.excursion * 1e6:.3f} us")

        # SWEEPS OVER ALL 40 CHANNELS
        sweep_cpu = 0.0
        for name, job in sweep_jobs.items():
            found, cpu = job.result()
            for hop in found:
                check_table_hop(hop, preset)
                timings.append(hop.timing())
            hops += found
            sweep_cpu += cpu
        with open(work / f"hops_{corner}.txt", "w") as table:
            table.write("group from to band settled_us lock_us close_us window_out_us\n")
            for hop in hops:
                table.write(f"{hop.group} {hop.start} {hop.end} {hop.band} {hop.settled * 1e6:.3f} "
                            f"{hop.lock * 1e6:.3f} {hop.close * 1e6:.3f} {hop.excursion * 1e6:.3f}\n")
        for line in group_lines(hops):
            print(line)
        print(f"hop sequence: {' '.join(str(channel) for channel in plans['sequence'][0])}")
        print(f"sweeps: {len(hops) - len(pairs)} table hops in {len(plans)} runs, "
              f"{sweep_cpu / 60:.2f} CPU-min (simulator, reading and timing)")
        slowest = worst_hop(hops)

        # HOLD AND FRACTIONAL SPUR
        events, trace = hold_job.result()
        event = one_event(events, "hold")
        read.append(event)
        run = run_timing(trace, near_integer, event["start_s"], f"hold on channel {near_integer}")
        timings.append(run)
        lock = event["start_s"] + run.lock
        held = check_hold(trace, near_integer, lock)
        locked_part = trace["t_s"] >= lock
        frac_spur = spur.frac_spur_dbc(trace["f_hz"][locked_part], target_hz(near_integer), offset)
        print(f"hold on channel {near_integer}: locked from {run.lock * 1e6:.2f} us to "
              f"{trace['t_s'][-1] * 1e6:.1f} us, 1 us mean error within {held / 1e3:.2f} kHz, "
              f"fractional spur {frac_spur:.1f} dBc at {offset / 1e6:.3f} MHz")

        # SEARCH AT ONE TEMPERATURE, HOP AT THE OTHER (DR30)
        found, temperature_cpu = temperature_job.result()
        lines, temperature = temperature_lines(params, found)
        for hop in found:
            timings.append(Timing(f"temperature hop {hop.start} to {hop.end}", hop.command, hop.settled,
                                  hop.lock, hop.close, hop.excursion, not hop.search))
            vtune = needed_vtune(params, hop.stored, target_hz(hop.end), "vco_other")
            print(f"temperature hop {hop.start:2d} to {hop.end:2d}: stored band {hop.stored:2d} "
                  f"({window_group(params, hop.stored, hop.end)}, lock point "
                  f"{'beyond the curve' if vtune is None else f'{vtune:.3f} V'} at {other_temp:g} C), "
                  f"{'fell back to band ' + str(hop.band) if hop.search else 'no search'}, settled "
                  f"{hop.settled * 1e6:.2f} us, lock flag {hop.lock * 1e6:.2f} us, window out "
                  f"{hop.excursion * 1e6:.3f} us")
        for line in lines:
            print(line)
        print(f"temperature sweep: {len(found)} table hops at {other_temp:g} C after a search of every "
              f"channel at the corner's temperature, {temperature_cpu / 60:.2f} CPU-min")

        # STALE TABLE
        events, trace = stale_job.result()
        what = f"stale-table hop on channel {stale_channel}"
        event = one_event(events, what)
        read.append(event)
        stale = check_stale(params, event, stale_channel, stale_searched, stale_band)
        stale_run = run_timing(trace, stale_channel, event["start_s"], what, healthy=False)
        timings.append(stale_run)
        print(f"{what}: searched band {stale_searched}, entry written to band {stale_band} (lock point "
              f"{stale}), fell back to band {int(event['band'])} and refilled it, settled "
              f"{stale_run.settled * 1e6:.2f} us, lock flag {stale_run.lock * 1e6:.2f} us")
    model_cpu = fit.child_cpu_seconds() - start_cpu

    # PLOTS
    events, trace = colds[worst_cold]
    coldstart_plot(work / f"coldstart_{corner}.png", trace, worst_cold, events[-1]["start_s"],
                   cold[worst_cold].settled, cold[worst_cold].lock + events[-1]["start_s"], corner, view)
    hop_plot(work / f"hop_worst_{corner}.png", slowest, corner, view)
    return {"worst_cold": worst_cold, "coldstart": cold[worst_cold].settled,
            "worst_hop": (slowest.start, slowest.end), "hop_settle": slowest.settled,
            "frac_spur": frac_spur, "spur_channel": near_integer, "timings": timings, "events": read,
            "fallback_settle": stale_run.settled, "temperature": temperature,
            "cpu_s": model_cpu, "sweep_cpu_s": sweep_cpu}


def check_stale(params, event, channel, searched, stale):
    """The stale-table hop: the search had stored the predicted band, the entry held the stale one,
    and the hop fell back, refilled its entry with a band inside the DR8 bound and locked.
    Returns the stale band's lock point as printed."""
    what = f"stale-table hop on channel {channel}"
    for key, expected in (("searched", searched), ("stored", stale), ("channel", channel)):
        if event.get(key) != expected:
            raise BenchError(f"{what}: the testbench reports {key} {event.get(key)}, expected {expected}")
    if not event["search"]:
        raise BenchError(f"{what}: band {stale} two codes off locked without a search")
    if not event.get("refilled"):
        raise BenchError(f"{what}: the fallback left band {int(event['band'])} out of the entry")
    if event["lock_s"] < 0:
        raise BenchError(f"{what}: lock never rises")
    check_band(preset_frequencies(params), target_hz(channel), int(event["band"]))
    vtune = needed_vtune(params, stale, target_hz(channel))
    return "beyond the curve" if vtune is None else f"{vtune:.3f} V"
