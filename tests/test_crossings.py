import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from crossings import (CONDITIONS, DECKS, Check, Condition, CrossingError, Deck,  # noqa: E402
                       check_temperature, judge, read_figures, rewrite, spread, tables)

DECK = """amplifier bench
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.include ../circuits/amplifier.sp
.param vdd=1.2
vsup vdd 0 {vdd}
.end
"""

SMALL = Deck("benches/small.sp", ("gain_db", "power_mw"),
             (Check("gain_db", 20, None, "gain"), Check("power_mw", None, 1.0, "power")))


# DECK REWRITE
def test_rewrite_sets_corner_supply_and_temperature():
    text = rewrite(DECK, Condition("ss", "bcs", 1.14, -40), root=Path("/project"))
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_bcs\n" in text
    assert ".lib /kit/cornerCAP.lib cap_bcs\n" in text
    assert ".param vdd=1.14\n.temp -40\n" in text
    assert ".include /project/circuits/amplifier.sp" in text
    assert "mos_tt" not in text and "typ" not in text


def test_rewrite_takes_the_cap_corner_apart_from_the_res_corner():
    text = rewrite(DECK, Condition("ff", "bcs", 1.26, 105, cap="wcs"), root=Path("/project"))
    assert ".lib /kit/cornerRES.lib res_bcs\n" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs\n" in text
    text = rewrite(DECK, Condition("ss", "wcs", 1.14, -40, cap="bcs"), root=Path("/project"))
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/cornerCAP.lib cap_bcs\n" in text


def test_rewrite_replaces_an_existing_temperature():
    text = rewrite(DECK.replace(".param vdd=1.2", ".temp 27\n.param vdd=1.2"),
                   Condition("ff", "wcs", 1.26, 105))
    assert text.count(".temp") == 1
    assert ".temp 105\n" in text


@pytest.mark.parametrize("line", [".lib /kit/cornerRES.lib res_typ\n", ".param vdd=1.2\n"])
def test_rewrite_fails_on_a_missing_line(line):
    with pytest.raises(CrossingError):
        rewrite(DECK.replace(line, ""), CONDITIONS["ss_cold"])


def test_rewrite_fails_on_a_doubled_line():
    with pytest.raises(CrossingError):
        rewrite(DECK + ".lib /kit/cornerMOSlv.lib mos_tt\n", CONDITIONS["ss_cold"])


@pytest.mark.parametrize("name", list(DECKS))
def test_every_project_deck_rewrites_at_every_condition(name):
    text = (crossings.ROOT / DECKS[name].path).read_text()
    for condition in CONDITIONS.values():
        out = rewrite(text, condition)
        assert f"mos_{condition.process}" in out
        assert f".temp {condition.temp:g}" in out
        assert "../circuits/" not in out


# LOG READING
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
gain_ref            =  1.000000e+00 from=  1.0e-09 to=  2.0e-09
gain_db = 2.400000e+01
power_mw = 5.000000e-01
"""


def test_read_figures_known_values():
    assert read_figures(LOG, SMALL) == {"gain_db": 24.0, "power_mw": 0.5}


@pytest.mark.parametrize("bad", ["power_mw = nan", "power_mw = 5.0e-01.3", "power_mw = 0.5mW",
                                 "power_mw = inf"])
def test_read_figures_garbled_value_fails(bad):
    with pytest.raises(CrossingError):
        read_figures(LOG.replace("power_mw = 5.000000e-01", bad), SMALL)


def test_read_figures_missing_figure_fails():
    with pytest.raises(CrossingError, match="power_mw"):
        read_figures(LOG.replace("power_mw = 5.000000e-01\n", ""), SMALL)


def test_read_figures_printed_twice_fails():
    with pytest.raises(CrossingError, match="twice"):
        read_figures(LOG + "gain_db = 3.0e+01\n", SMALL)


def test_read_figures_sections_keep_sweeps_apart():
    log = ("fin = 2.2e9\nperiods = 7.0e+00\nfin = 2.8e9\nperiods = 6.0e+00\n"
           "ratio 16\ncount = 1.6e+01\nload_ff = 1.9e+01\n")
    deck = Deck("benches/sweep.sp", ("2.2e9.periods", "2.8e9.periods", "16.count", "load_ff"), (),
                r"^(?:fin = (\S+)|ratio (\d+))$")
    assert read_figures(log, deck) == {"2.2e9.periods": 7.0, "2.8e9.periods": 6.0,
                                       "16.count": 16.0, "load_ff": 19.0}


def test_mmd_log_with_a_lost_edge_fails():
    log = "\n".join(["fin = 2.05e9", "periods = 7", "missing = 0", "errors_next = 0",
                     "errors_late = 7", "div_delay_ps = 330", "div_delay_spread_ps = 1",
                     "power_mw = 1.3", "fin = 2.9e9", "periods = 7", "missing = 1",
                     "errors_next = 0", "errors_late = 7", "div_delay_ps = 325",
                     "div_delay_spread_ps = 3", "power_mw = 1.4", "ratio 16", "count = 16",
                     "ratio 31", "count = 31", "cin_p_ff = 19.4", "cin_n_ff = 19.3"])
    figures = read_figures(log, DECKS["mmd"])
    misses = judge(figures, DECKS["mmd"], CONDITIONS["tt"])
    assert [miss[0] for miss in misses] == ["2.9e9.missing"]


def test_check_temperature():
    check_temperature(LOG, -40)
    with pytest.raises(CrossingError):
        check_temperature(LOG, 105)
    with pytest.raises(CrossingError):
        check_temperature("gain_db = 24\n", -40)


# CRITERIA
def test_judge_limits_catch_a_factor_of_two():
    check = DECKS["bias"].checks[0]
    assert check.figure == "icp_r1_v"
    assert check.holds(0.2, 1.2)
    assert not check.holds(0.4, 1.2)
    assert not check.holds(0.1, 1.2)


def test_judge_lists_misses_on_either_side():
    condition = CONDITIONS["tt"]
    assert judge({"gain_db": 24, "power_mw": 0.5}, SMALL, condition) == []
    misses = judge({"gain_db": 19.9, "power_mw": 1.1}, SMALL, condition)
    assert [miss[0] for miss in misses] == ["gain_db", "power_mw"]


def test_swing_limit_follows_the_supply():
    check = next(c for c in DECKS["buffer"].checks if c.figure == "lop_swing_v")
    assert check.holds(0.95, 1.14)
    assert not check.holds(0.95, 1.26)


@pytest.mark.parametrize("low, high", [(60.0, 76.0), (76.0, 60.0)])
def test_pump_window_takes_the_weaker_end(low, high):
    derived = dict(DECKS["pfdcp"].derived)
    figures = {"up_low_ua": low, "up_high_ua": high, "up_mid_ua": 80.0}
    assert derived["up_window_pct"](figures) == pytest.approx(75.0)


@pytest.mark.parametrize("order", [(0.18, 0.24), (0.24, 0.18)])
def test_spread_in_both_orders(order):
    figures = {"a": {"icp_r1_v": order[0]}, "b": {"icp_r1_v": order[1]}}
    assert spread(figures, "icp_r1_v") == pytest.approx(0.24 / 0.18)


def test_spread_without_a_positive_value_fails():
    with pytest.raises(CrossingError):
        spread({"a": {"icp_r1_v": 0.0}}, "icp_r1_v")


# TABLES
def test_tables_mark_errors_and_misses(monkeypatch):
    monkeypatch.setitem(DECKS, "small", SMALL)
    results = {("small", "ss_cold"): {"gain_db": 24.0, "power_mw": 1.5},
               ("small", "ff_hot"): CrossingError("missing figures: gain_db")}
    lines, failures = tables(results, ["small"], ["ss_cold", "ff_hot"])
    text = "\n".join(lines)
    assert "| power_mw | 1.5 FAIL | ERROR | <= 1 |" in text
    assert "| gain_db | 24 | ERROR | >= 20 |" in text
    assert len(failures) == 2
    assert any("ff_hot" in failure and "missing" in failure for failure in failures)


def test_criterion_that_follows_the_supply_is_printed_per_volt():
    check = next(c for c in DECKS["buffer"].checks if c.figure == "lop_swing_v")
    assert crossings.bound_text(check) == ">= 0.8 vdd"
    assert crossings.bound_text(Check("count", 15.9, 16.1)) == "15.9 to 16.1"
