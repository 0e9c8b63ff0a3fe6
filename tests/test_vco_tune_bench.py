import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "vco_tune.sp"

# A bank of known capacitors: 1 pF across the tank and 30 fF that bit 0 switches in
# (or, with the edge swapped, out).
STAND_IN = """
.subckt vco_tune tankp tankn vtune b0 b1 b2 b3 vdd vss
C0 tankp tankn 1p
* a conductance of 1 kS per volt of its control: closed at 1.2 V, open at 0 V
Bswitch tankp unit I=v(tankp, unit) * {on} * 1000
Cunit unit tankn 30f
Rleak unit tankn 1g
.ends vco_tune
"""


def run(tmp_path, stand_in):
    lines = DECK.read_text().splitlines()
    deck = "\n".join([lines[0], ".param vdd=1.2", stand_in] + lines[1:]) + "\n"
    path = tmp_path / "bench.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    return result, figures


def test_step_of_a_known_unit(tmp_path):
    _, figures = run(tmp_path, STAND_IN.format(on="v(b0, vss)"))
    assert figures["code0_ff"] == pytest.approx(1000, rel=0.01)
    assert figures["lsb_step_ff"] == pytest.approx(30, rel=0.01)


def test_step_with_the_bit_inverted_is_negative(tmp_path):
    # the switch closes when b0 is low: code 1 has the unit out
    _, figures = run(tmp_path, STAND_IN.format(on="v(vdd, b0)"))
    assert figures["lsb_step_ff"] == pytest.approx(-30, rel=0.01)


def test_missing_bank_prints_no_figure(tmp_path):
    result, figures = run(tmp_path, "")
    assert "lsb_step_ff" not in figures
    assert "error" in (result.stdout + result.stderr).lower()
