import numpy as np
import pytest

from benches.pllbench.vco import (CODES, MeasurementError, bank_view, choose_band, figures, loaded_check,
                                  loaded_deck, period_frequency, read_measures, secant)

VDD = 1.2
MHZ = 1e6


# SYNTHETIC BANDS

def bands(step=22 * MHZ, slope=60 * MHZ, top=2.62e9, points=(0.3, 0.6, 0.9), skew=None):
    curves = {}
    for code in range(CODES):
        vtunes = np.array(points)
        centre = top - 18 * MHZ - code * step
        frequencies = centre + slope * (vtunes - VDD / 2)
        if skew is not None and code == skew:
            frequencies = centre + slope * (vtunes - VDD / 2) + 40 * MHZ * (vtunes - VDD / 2) ** 2
        curves[code] = (vtunes, frequencies)
    return curves


def fine(curves, codes=(0, 15)):
    for code in codes:
        vtunes = np.linspace(0.3, 0.9, 5)
        centre = curves[code][1][1]
        slope = (curves[code][1][2] - curves[code][1][0]) / 0.6
        curves[code] = (vtunes, centre + slope * (vtunes - VDD / 2))
    return curves


# FIGURES

def test_figures_of_linear_bands():
    result = figures(fine(bands()), VDD, 60 * MHZ)
    assert result["f_high_ghz"] == pytest.approx(2.62, abs=1e-9)
    assert result["f_low_ghz"] == pytest.approx((2.62e9 - 36e6 - 15 * 22e6) / 1e9, abs=1e-9)
    assert result["overlap_pct"] == pytest.approx(100 * (36 - 22) / 36)
    assert result["kvco_ratio"] == pytest.approx(1.0)
    assert result["kvco_mhz_per_v"] == pytest.approx(60)
    assert result["band_margin_mhz"] == pytest.approx(18 - 11 - 2.4)


def test_overlap_and_margin_take_the_worst_band_in_either_order():
    curves = fine(bands())
    for narrow in (3, 4):
        changed = {c: (v.copy(), f.copy()) for c, (v, f) in curves.items()}
        changed[narrow] = (changed[narrow][0], changed[narrow][1][1] + 30 * MHZ * (changed[narrow][0] - 0.6))
        result = figures(changed, VDD, 60 * MHZ)
        assert result["overlap_pct"] == pytest.approx(100 * (9 + 18 - 22) / 18)
        assert result["band_margin_mhz"] == pytest.approx(9 - 11 - 2.4)


def test_gain_ratio_sees_a_curved_band():
    curves = fine(bands(), codes=(0, 15))
    vtunes = np.linspace(0.3, 0.9, 5)
    curves[15] = (vtunes, curves[15][1][2] + 80 * MHZ * (vtunes - 0.6) - 50 * MHZ * (vtunes - 0.6) ** 2)
    slopes = np.diff(curves[15][1]) / 0.15
    assert figures(curves, VDD, 60 * MHZ)["kvco_ratio"] == pytest.approx(slopes.max() / slopes.min())


def test_falling_band_fails():
    curves = fine(bands())
    vtunes, frequencies = curves[7]
    curves[7] = (vtunes, frequencies[::-1])
    with pytest.raises(MeasurementError):
        figures(curves, VDD, 60 * MHZ)


def test_missing_band_fails():
    curves = fine(bands())
    del curves[9]
    with pytest.raises(MeasurementError):
        figures(curves, VDD, 60 * MHZ)


# PERIOD AND LOG

def test_period_frequency_of_a_known_clock():
    period = 1 / 2.44e9
    f, drift = period_frequency(10e-9, 10e-9 + 16 * period, 10e-9 + 32 * period, 32)
    assert f == pytest.approx(2.44e9, rel=1e-12)
    assert drift == pytest.approx(0, abs=1e-12)


def test_period_frequency_rejects_swapped_crossings():
    with pytest.raises(MeasurementError):
        period_frequency(20e-9, 15e-9, 30e-9, 32)


def test_read_measures_and_missing_measure():
    log = "tfirst              =  3.500000e-08 at=  3.500000e-08\nswing = 1.2\n"
    assert read_measures(log, ["tfirst", "swing"]) == {"tfirst": 3.5e-8, "swing": 1.2}
    with pytest.raises(MeasurementError):
        read_measures(log, ["tlast"])


# BAND CHOICE AND SECANT

def test_band_choice_picks_the_nearest_band():
    mids = {c: 2.6e9 - 22 * MHZ * c for c in range(CODES)}
    assert choose_band(mids[6] - 8 * MHZ, mids.get) == 6
    assert choose_band(mids[6] - 14 * MHZ, mids.get) == 7
    assert choose_band(3e9, mids.get) == 0
    assert choose_band(2e9, mids.get) == 15


def test_secant_reaches_target_on_a_curved_band():
    def band(v):
        return 2.44e9 + 70 * MHZ * (v - 0.6) - 30 * MHZ * (v - 0.6) ** 2

    vtune, f = secant(2.45e9, band, 0.6, 0.3, 0.9)
    assert abs(f - 2.45e9) < 20e3
    assert vtune > 0.6


def test_secant_fails_outside_the_window():
    with pytest.raises(MeasurementError):
        secant(2.6e9, lambda v: 2.44e9 + 60 * MHZ * (v - 0.6), 0.6, 0.3, 0.9)


# LOADED VCO

def test_loaded_check_passes_a_settled_run_at_its_ratio():
    f = 2.44e9
    assert loaded_check(f, 1e-6, 8 * 25 / f, 25, 8) == f


@pytest.mark.parametrize("ratio_seen", [26, 24, 12.5, 50])
def test_loaded_check_rejects_a_divider_at_another_ratio(ratio_seen):
    f = 2.44e9
    with pytest.raises(MeasurementError, match="divides by"):
        loaded_check(f, 0.0, 8 * ratio_seen / f, 25, 8)


@pytest.mark.parametrize("change", [30e3 / 2.44e9, -30e3 / 2.44e9])
def test_loaded_check_rejects_a_frequency_still_moving(change):
    f = 2.44e9
    with pytest.raises(MeasurementError, match="still moving"):
        loaded_check(f, change, 8 * 25 / f, 25, 8)


def test_loaded_deck_sets_the_word_and_counts_whole_divider_periods():
    deck = loaded_deck("h.spice", "n.spice", VDD, 8, 0.69, 25, settle=100e-9, periods=8)
    # ratio 25 is word 9: p0 and p3 high
    assert "xbword0 p0 vddd vddd 0 sg13g2_buf_1" in deck
    assert "xbword1 p1 0 vddd 0 sg13g2_buf_1" in deck
    assert "xbword2 p2 0 vddd 0 sg13g2_buf_1" in deck
    assert "xbword3 p3 vddd vddd 0 sg13g2_buf_1" in deck
    # band 8: b3 high only
    assert "xbband3 b3 vddd vddd 0 sg13g2_buf_1" in deck
    assert "xbband0 b0 0 vddd 0 sg13g2_buf_1" in deck
    assert "rise=201 td=1.0000e-07" in deck
    assert "rise=101 td=1.0000e-07" in deck
    assert "xmmd tankp tankn p0 p1 p2 p3 div ib_div vdd 0 mmd" in deck
    assert "vtunesrc vtunesrc 0 0.690000" in deck


@pytest.mark.parametrize("ratio", [15, 32])
def test_loaded_deck_rejects_a_ratio_the_divider_cannot_take(ratio):
    with pytest.raises(ValueError):
        loaded_deck("h.spice", "n.spice", VDD, 8, 0.69, ratio)


# NETLIST VIEW

def test_bank_view(tmp_path):
    from benches.pllbench.vco import ROOT
    schematic = (ROOT / "circuits" / "vco_tune.sp").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench noise\n* vco_tune\n" + schematic)
    assert bank_view(netlist) == "schematic"
    first = next(line for line in schematic.splitlines() if line.upper().startswith("X"))
    name, port = first.split()[:2]
    extracted = schematic.replace(f"{name} {port} ", f"{name} {port}_1 ", 1)
    assert extracted != schematic
    netlist.write_text("* vco_tune\n" + extracted)
    assert bank_view(netlist) == "extracted"
    netlist.write_text("* no bank here\n")
    with pytest.raises(MeasurementError):
        bank_view(netlist)
