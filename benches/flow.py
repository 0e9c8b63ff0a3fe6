"""Bench flow: the control logic through the stock OpenROAD flow (flow/run.sh).

Runs the flow from an empty build folder, then prints, from the flow's own
reports, the worst setup and hold slack over the slow and fast corners (5%
derate, from the SDC) and the violations left by the detailed router. A missing
report, an unparsed line or a failed flow prints no figure and exits non-zero.
"""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from pllbench import flowreport  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "ihp-sg13g2" / "piafrac_ctrl" / "base"
REPORTS = BUILD / "reports" / "ihp-sg13g2" / "piafrac_ctrl" / "base"
LOGS = BUILD / "logs" / "ihp-sg13g2" / "piafrac_ctrl" / "base"
TIMEOUT_S = 3600


def read(path):
    if not path.is_file():
        raise flowreport.FlowReportError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def run_flow(log_path):
    if not os.environ.get("FLOW_HOME"):
        raise flowreport.FlowReportError("FLOW_HOME is not set")
    started = time.monotonic()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise flowreport.FlowReportError(f"the flow ran past {TIMEOUT_S} s")
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise flowreport.FlowReportError(
            f"flow/run.sh exited with {result.returncode}, see {log_path}")
    return wall, usage.ru_utime + usage.ru_stime


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "/tmp/flow_bench"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        wall, cpu = run_flow(work / "flow.log")
        setup, hold = flowreport.worst_paths(read(REPORTS / "6_finish.rpt"))
        violations = flowreport.route_violations(read(LOGS / "5_2_route.log"),
                                                 read(REPORTS / "5_route_drc.rpt"))
        if not (RESULTS / "6_final.odb").is_file():
            raise flowreport.FlowReportError("the flow wrote no 6_final.odb")
    except flowreport.FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for name, path in (("setup", setup), ("hold", hold)):
        print(f"worst {name} path: {path.start} -> {path.end}, {path.slack_ns:.4f} ns "
              f"at {path.corner}")
    print(f"flow wall {wall:.0f} s, cpu {cpu:.0f} s")
    print(f"bench_cpu_min = {cpu / 60:.2f}")
    print(f"setup_slack_ns = {setup.slack_ns:.4f}")
    print(f"hold_slack_ns = {hold.slack_ns:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
