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
