import os
import shutil
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

SPICEINIT = Path(__file__).resolve().parent.parent / "spiceinit"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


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


def run(deck, folder, name="run"):
    """Run one ngspice batch job in folder and return its log; raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    place_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice can exit 0 after an aborted transient, so read the log as well
    fatal = ("simulation(s) aborted", "Error:", "error on line", "Timestep too small",
             "doAnalyses:", "could not find a valid modelname", "unknown subckt")
    problems = [line for line in log.splitlines() if any(word in line for word in fatal)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}/{name}.sp: {detail}")
    return log
