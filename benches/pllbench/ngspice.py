import contextlib
import fcntl
import os
import re
import resource
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path
from typing import NamedTuple

SPICEINIT = Path(__file__).resolve().parent.parent / "spiceinit"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


class RunProfile(NamedTuple):
    name: str
    cpu_s: float        # the ngspice process's own user and system time
    steps: int          # time points written by every analysis of the run


class Profile(NamedTuple):
    runs: int
    cpu_s: float
    steps: int

    @property
    def ms_per_step(self):
        return 1e3 * self.cpu_s / self.steps if self.steps else float("nan")


# CORE TOKENS
# Every bench of a sign-off run starts its own ngspice processes side by side, and together they
# asked for about 20 cores of 8; time-sliced, the large decks then took a third more CPU for the
# same steps. Each run therefore holds one of as many tokens as the machine has cores, a lock on a
# file that every bench on the machine shares; the kernel drops a lock whose process has died.
TOKEN_FOLDER = Path(tempfile.gettempdir()) / f"piafrac-cores-{os.getuid()}"
TOKEN_POLL = 0.05


def token_count():
    """Cores this process may run on: under taskset that is the set allowed, not the machine's."""
    try:
        allowed = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        allowed = os.cpu_count() or 1
    return max(1, allowed)


@contextlib.contextmanager
def core_token(folder=TOKEN_FOLDER, count=None, poll=TOKEN_POLL):
    """Hold one of count machine-wide tokens while the block runs; wait while all are held."""
    count = token_count() if count is None else count
    if count < 1:
        raise SimulationError(f"{count} core tokens")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handles = [open(folder / f"core{k}", "a") for k in range(count)]
    try:
        while True:
            for handle in handles:
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    continue
                try:
                    yield folder / Path(handle.name).name
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                return
            time.sleep(poll)
    finally:
        for handle in handles:
            handle.close()


# Every run of this process, in the order they ended; runs come from several threads
_LEDGER = []
_LEDGER_LOCK = threading.Lock()
_LAST = threading.local()
DATA_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$", re.MULTILINE)


class BenchEnv(NamedTuple):
    header: str         # the corner's model header that signoff writes
    netlist: str        # the cells' netlist (schematic or extracted)
    work: Path          # this bench's run folder
    corner: str
    vdd: float
    temp: float


def bench_env():
    """The corner that signoff sets for a command bench; a missing variable raises KeyError."""
    return BenchEnv(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                    float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def stdcell_include():
    return ".include " + os.path.expandvars(STDCELLS)


def place_spiceinit(folder):
    """Put the .spiceinit (which loads the kit's OSDI models) into folder. Several runs share a
    folder from parallel threads, and a copy in place would truncate the file under an ngspice
    that is reading it, which then starts without the models. The file is written under a name of
    its own and renamed over the old one, so a reader sees the whole file, old or new."""
    target = folder / ".spiceinit"
    text = SPICEINIT.read_text()
    if target.is_file() and target.read_text() == text:
        return
    fd, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(fd, "w") as handle:
        handle.write(text)
    os.replace(temporary, target)


def steps_of(log):
    """Points of every analysis in an ngspice log (time points of a transient); a log without
    any raises."""
    rows = DATA_ROWS.findall(log)
    if not rows:
        raise SimulationError("the ngspice log gives no data rows")
    return sum(int(row) for row in rows)


def profile(since=0, prefix=""):
    """Runs, CPU seconds and steps of the runs of this process from ledger entry since on, of
    those whose name starts with prefix."""
    with _LEDGER_LOCK:
        entries = [entry for entry in _LEDGER[since:] if entry.name.startswith(prefix)]
    return Profile(len(entries), sum(e.cpu_s for e in entries), sum(e.steps for e in entries))


def ledger_size():
    with _LEDGER_LOCK:
        return len(_LEDGER)


def last_entry():
    """The ledger entry of the last run that ended in the calling thread; none raises."""
    entry = getattr(_LAST, "entry", None)
    if entry is None:
        raise SimulationError("no ngspice run has ended in this thread")
    return entry


def profile_lines(prefix="ngspice", since=0):
    """Figures of the ngspice runs: count, CPU minutes, steps and ms a step."""
    total = profile(since)
    if total.runs == 0:
        raise SimulationError("no ngspice run to profile")
    return [f"{prefix}_runs = {total.runs}", f"{prefix}_cpu_min = {total.cpu_s / 60:.3f}",
            f"{prefix}_steps = {total.steps}", f"{prefix}_ms_per_step = {total.ms_per_step:.3f}"]


def cpu_minutes():
    """CPU minutes of every child process so far, ngspice and the rest."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def _execute(folder, name):
    """ngspice on name.sp in folder: (exit code, log, CPU seconds of that process alone)."""
    with tempfile.TemporaryFile(dir=folder) as output, tempfile.TemporaryFile(dir=folder) as errors:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=output, stderr=errors)
        # wait4 reaps this child alone, so parallel runs keep their own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log = ""
        for stream in (output, errors):
            stream.seek(0)
            log += stream.read().decode(errors="replace")
    return process.returncode, log, usage.ru_utime + usage.ru_stime


def run(deck, folder, name="run", halt=False):
    """Run one ngspice batch job in folder and return its log; raise on any failure.

    Each run that ends well enters the ledger with its CPU time and steps (profile()). With halt
    set the deck may end its transient with ngspice's stop command. ngspice reports the halt on
    the line after "condition met" as "doAnalyses: pause requested", or in a large deck as
    "doAnalyses: Too many iterations without convergence"; that line alone is then no failure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    place_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    with core_token():
        returncode, log, cpu_s = _execute(folder, name)
    (folder / f"{name}.log").write_text(log)

    # ngspice can exit 0 after an aborted transient, so read the log as well
    fatal = ("simulation(s) aborted", "Error:", "error on line", "Timestep too small",
             "doAnalyses:", "could not find a valid modelname", "unknown subckt")
    lines = log.splitlines()
    pause = ("doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence")
    halted = {k + 1 for k, line in enumerate(lines[:-1])
              if halt and "condition met: stop" in line and lines[k + 1].strip() in pause}
    problems = [line for k, line in enumerate(lines)
                if k not in halted and any(word in line for word in fatal)]
    if returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {returncode}"
        raise SimulationError(f"ngspice failed in {folder}/{name}.sp: {detail}")
    try:
        steps = steps_of(log)
    except SimulationError as error:
        raise SimulationError(f"{folder}/{name}.sp: {error}") from None
    entry = RunProfile(name, cpu_s, steps)
    with _LEDGER_LOCK:
        _LEDGER.append(entry)
    _LAST.entry = entry
    return log
