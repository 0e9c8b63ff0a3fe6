import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import ngspice  # noqa: E402

RC_DECK = """rc
v1 a 0 sin(0 1 50meg)
r1 a b 1k
c1 b 0 1p
.tran {step} 100n 0 {step}
.meas tran vend find v(b) at=90n
.end
"""

LOG = """ No. of Data Rows : 4821
 tfirst = 2.5e-08
 No. of Data Rows : 1
"""


def test_steps_summed_over_analyses():
    assert ngspice.steps_of(LOG) == 4822


def test_log_without_rows_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.steps_of("Total analysis time (seconds) = 18.55\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.steps_of("No. of Data Rows : many\n")


def test_profile_needs_a_run():
    with pytest.raises(ngspice.SimulationError):
        ngspice.profile_lines(since=ngspice.ledger_size())


def test_ms_per_step():
    assert ngspice.Profile(2, 3.0, 1500).ms_per_step == pytest.approx(2.0)
    assert ngspice.Profile(2, 1500.0, 3.0).ms_per_step == pytest.approx(5e5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_runs_enter_the_ledger_with_their_steps(tmp_path):
    since = ngspice.ledger_size()
    ngspice.run(RC_DECK.format(step="0.1n"), tmp_path, "fine")
    ngspice.run(RC_DECK.format(step="1n"), tmp_path, "coarse")
    fine, coarse = ngspice.profile(since), ngspice.profile(since + 1)
    assert fine.runs == 2 and coarse.runs == 1
    # a tenth of the step gives about ten times the points
    assert 8 < (fine.steps - coarse.steps) / coarse.steps < 12
    assert fine.cpu_s >= coarse.cpu_s >= 0
    lines = ngspice.profile_lines("rc", since)
    assert lines[0] == "rc_runs = 2" and lines[2] == f"rc_steps = {fine.steps}"


HALT_DECK = """rc halted
v1 a 0 pwl(0 0 10n 1)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 100n 0 0.1n
.control
stop when v(b) > {level}
run
let rows = length(time)
let last = time[rows - 1]
if last < 99.9n
  echo
  echo "No. of Data Rows : $&rows"
end
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_halted_run_passes_only_when_told(tmp_path):
    since = ngspice.ledger_size()
    log = ngspice.run(HALT_DECK.format(level=0.5), tmp_path, "halted", halt=True)
    assert "condition met" in log
    # halted near 5.5 ns of 100 ns: far fewer rows than the whole run
    halted = ngspice.profile(since)
    assert 20 < halted.steps < 200
    with pytest.raises(ngspice.SimulationError, match="doAnalyses"):
        ngspice.run(HALT_DECK.format(level=0.5), tmp_path, "unexpected")
    # a run whose condition is never met ends as usual, its rows counted once
    ngspice.run(HALT_DECK.format(level=2), tmp_path, "whole", halt=True)
    assert ngspice.profile(ngspice.ledger_size() - 1).steps > 900
