import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIMULATOR = ROOT / "build" / "model" / "Vtb_piafrac"
RESET_TEST = ROOT / "benches" / "tb" / "reset_test.sv"
TIMEOUT_S = 900

# Case lines the logic scenario must print, in any order
CASES = (
    "reset",
    "cold_start",
    "band_boundary",
    "register_range",
    "band_midpoint",
    "table_hop",
    "hold",
    "loss_lockerr",
    "loss_slip",
    "hop_during_search",
    "recalibrate_during_search",
    "temperature",
    "drift",
    "window_fallback",
    "window_step_fault",
    "window_end_fault",
    "window_step_lock",
    "window_holds_lock",
    "holdoff_write",
    "holdoff_at_close",
    "holdoff_range",
    "direct_word",
    "no_divider",
    "lock_holdoff",
    "lock_frequency",
    "offrange_high",
    "offrange_low",
    "fault_recovery",
)

CASE_LINE = re.compile(r"^(PASS|FAIL) (\w+): ")


class BenchError(Exception):
    pass


def figure(text, name):
    """The integer printed once as `name = N`."""
    lines = [line for line in text.splitlines() if line.startswith(name + " =")]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} =' line, found {len(lines)}")
    value = lines[0].split("=", 1)[1].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"unparsed value in '{lines[0]}'")
    return int(value)


def parse_logic(text):
    """errors and offrange_fault of the logic scenario, checked against its case lines."""
    results = {}
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            name = match.group(2)
            if name in results:
                raise BenchError(f"case {name} reported twice")
            results[name] = match.group(1) == "PASS"
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"cases not reported: {', '.join(missing)}")
    unknown = [name for name in results if name not in CASES]
    if unknown:
        raise BenchError(f"unknown cases: {', '.join(unknown)}")

    errors = figure(text, "errors")
    offrange = figure(text, "offrange_fault")
    failed = sum(1 for passed in results.values() if not passed)
    if errors != failed:
        raise BenchError(f"errors = {errors} but {failed} case lines failed")
    if offrange not in (0, 1):
        raise BenchError(f"offrange_fault = {offrange} is not 0 or 1")
    return {"errors": errors, "offrange_fault": offrange}


def parse_reset(text):
    return figure(text, "reset_unknowns")


def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s")
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n"
                         f"{result.stderr[-2000:]}")
    return result.stdout


def logic_scenario(work):
    if not SIMULATOR.is_file():
        raise BenchError(f"{SIMULATOR} is missing, build it with make model-sim")
    output = run([str(SIMULATOR), "+scenario=logic"], work, "logic.log")
    for line in output.splitlines():
        if CASE_LINE.match(line):
            print(line)
    return parse_logic(output)


def reset_test(work, rtl=ROOT / "rtl"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = sorted(str(path) for path in rtl.glob("*.sv") if path.name != "mash111_cosim.sv")
    if not sources:
        raise BenchError(f"no RTL sources in {rtl}")
    image = work / "reset_test.vvp"
    run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(RESET_TEST), *sources],
        work, "reset_build.log")
    output = run(["vvp", "-n", str(image)], work, "reset.log")
    return parse_reset(output)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "/tmp/work_A/logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = logic_scenario(work)
        unknowns = reset_test(work)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"errors = {figures['errors']}")
    print(f"offrange_fault = {figures['offrange_fault']}")
    print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
