import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import logic

RTL = Path(__file__).resolve().parent.parent / "rtl"


def scenario_output(failed=(), errors=None, offrange="1"):
    lines = ["model parameters: plan values"]
    for name in logic.CASES:
        verdict = "FAIL" if name in failed else "PASS"
        lines.append(f"{verdict} {name}: detail with numbers 1.25 us, band 8")
    lines.append(f"errors = {len(failed) if errors is None else errors}")
    lines.append(f"offrange_fault = {offrange}")
    lines.append("- tb_piafrac.sv:800: Verilog $finish")
    return "\n".join(lines) + "\n"


# KNOWN OUTPUT
def test_clean_run_gives_its_figures():
    assert logic.parse_logic(scenario_output()) == {"errors": 0, "offrange_fault": 1}


def test_failed_cases_are_counted():
    text = scenario_output(failed=("band_boundary", "temperature"), offrange="0")
    assert logic.parse_logic(text) == {"errors": 2, "offrange_fault": 0}


def test_reset_count():
    assert logic.parse_reset("reset_unknowns = 3\nreset_test.sv:107: $finish\n") == 3


# MISSING OR GARBLED
def test_missing_errors_line_fails():
    text = scenario_output().replace("errors = 0\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


def test_missing_offrange_line_fails():
    text = scenario_output().replace("offrange_fault = 1\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


@pytest.mark.parametrize("value", ["1x", "-1", "nan", "", "0.5"])
def test_garbled_errors_fails(value):
    with pytest.raises(logic.BenchError):
        logic.parse_logic(scenario_output(errors=value))


def test_offrange_outside_zero_and_one_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_logic(scenario_output(offrange="2"))


def test_missing_case_line_fails():
    text = "\n".join(line for line in scenario_output().splitlines()
                     if not line.startswith("PASS loss_slip"))
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


def test_repeated_case_line_fails():
    text = scenario_output() + "PASS hold: again\n"
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


def test_errors_that_disagree_with_case_lines_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_logic(scenario_output(failed=("hold",), errors="0"))
    with pytest.raises(logic.BenchError):
        logic.parse_logic(scenario_output(errors="1"))


def test_repeated_figure_fails():
    text = scenario_output() + "errors = 0\n"
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = x\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\n"])
def test_garbled_reset_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# TOOLS
def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "SIMULATOR", tmp_path / "absent" / "Vtb_piafrac")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main() == 1


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["false"], tmp_path, "false.log")


# RESET TEST IN ICARUS
def copy_rtl(destination):
    destination.mkdir()
    for source in RTL.glob("*.sv"):
        shutil.copy(source, destination / source.name)
    return destination


def test_reset_test_of_the_design_finds_nothing(tmp_path):
    assert logic.reset_test(tmp_path, copy_rtl(tmp_path / "rtl")) == 0


def test_reset_test_counts_a_band_left_out_of_reset(tmp_path):
    rtl = copy_rtl(tmp_path / "rtl")
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text()
    reset_line = "      band   <= 4'b1000;\n      locked <= 1'b0;\n"
    assert text.count(reset_line) == 1
    sequencer.write_text(text.replace(reset_line, "      locked <= 1'b0;\n"))
    assert logic.reset_test(tmp_path, rtl) == 4


def test_reset_test_counts_a_window_input_left_open(tmp_path, monkeypatch):
    bench = tmp_path / "reset_test.sv"
    text = logic.RESET_TEST.read_text()
    port = "      .winhi   (winhi),\n"
    assert text.count(port) == 1
    bench.write_text(text.replace(port, ""))
    monkeypatch.setattr(logic, "RESET_TEST", bench)
    # the open input reaches STATUS.window_high through its synchroniser
    assert logic.reset_test(tmp_path, copy_rtl(tmp_path / "rtl")) == 1


def test_reset_test_without_sources_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path, tmp_path / "rtl")


# FAULT BUILD

def test_the_logic_fault_rebuilds_the_logic_simulator_alone():
    root = RTL.parent
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    config = tomllib.loads((root / "signoff" / "piafrac.toml").read_text())
    fault = next(f for f in config["fault"] if f["name"] == "band_search_last_pair")
    target = fault["build"].split()[-1]
    assert fault["build"] == f"make {target}"
    touched = re.findall(r"^\+\+\+ b/(\S+)", (root / fault["patch"]).read_text(), re.MULTILINE)
    assert touched == ["rtl/band_search.sv"]
    # a dry run as if the patched file were new: the logic bench's simulator is rebuilt, and no other
    plan = subprocess.run(["make", "-n", "-W", touched[0], target], cwd=root, capture_output=True,
                          text=True, check=True).stdout
    built = re.findall(r"^cp \S+ (\S+)$", plan, re.MULTILINE)
    assert [root / path for path in built] == [logic.SIMULATOR]
    assert touched[0] in plan
