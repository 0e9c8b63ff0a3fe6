from pathlib import Path

import numpy as np
import pytest

from benches.pllbench.vco import (CODES, MeasurementError, bank_view, choose_band, figures, loaded_check,
                                  loaded_deck, period_frequency, read_measures, search_vtune,
                                  half_span_frequency, deck)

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


# LOCK WINDOW (DR41)
# The comparator's switching points at tt, ss and ff as the tunewin bench gave them (CI 8f4a402).
TT_POINTS = {"lo_down": 0.2957, "lo_up": 0.3046, "hi_down": 0.8955, "hi_up": 0.9044}
SS_POINTS = {"lo_down": 0.2812, "lo_up": 0.2896, "hi_down": 0.8506, "hi_up": 0.8590}


def test_lock_window_takes_lo_rising_and_hi_falling_inside_the_pump_window():
    assert vco.lock_window(VDD, TT_POINTS) == pytest.approx((0.3046, 0.8955))
    # at 1.14 V both release points lie outside 0.3 V to vdd - 0.3 V
    assert vco.lock_window(1.14, SS_POINTS) == pytest.approx((0.3, 0.84))


def test_lock_window_takes_each_end_on_its_own():
    points = dict(TT_POINTS, lo_down=0.28, lo_up=0.29)
    assert vco.lock_window(VDD, points) == pytest.approx((0.3, 0.8955))
    points = dict(TT_POINTS, hi_down=0.91, hi_up=0.92)
    assert vco.lock_window(VDD, points) == pytest.approx((0.3046, 0.9))


@pytest.mark.parametrize("change", [
    {"lo_up": 0.2900},                      # lo's rising point below its falling one
    {"hi_down": 0.9100},                    # hi's falling point above its rising one
    {"lo_up": float("nan")},
    {"lo_down": 0.65, "lo_up": 0.66},       # lo above vdd/2: no window around it
])
def test_lock_window_refuses_garbled_points(change):
    with pytest.raises(MeasurementError):
        vco.lock_window(VDD, dict(TT_POINTS, **change))


def test_lock_window_refuses_a_missing_point():
    points = dict(TT_POINTS)
    del points["hi_down"]
    with pytest.raises(MeasurementError):
        vco.lock_window(VDD, points)


def test_curve_points_run_from_end_to_end_through_vdd_half():
    assert vco.curve_points(VDD, True) == pytest.approx([0.3, 0.45, 0.6, 0.75, 0.9])
    assert vco.curve_points(VDD, True, (0.3046, 0.8955)) == pytest.approx(
        [0.3046, 0.4523, 0.6, 0.74775, 0.8955])
    assert vco.curve_points(VDD, False, (0.3046, 0.8955)) == pytest.approx([0.3046, 0.6, 0.8955])
    with pytest.raises(MeasurementError):
        vco.curve_points(VDD, True, (0.62, 0.9))


def test_figures_over_the_lock_window_read_the_curves_at_its_ends():
    ends = (0.3046, 0.8955)
    vtunes = np.array(vco.curve_points(VDD, True, ends))
    curves = {code: (vtunes, 2.62e9 - 18e6 - 22e6 * code + 60e6 * (vtunes - VDD / 2))
              for code in range(16)}
    result = figures(curves, VDD, 60 * MHZ, ends)
    assert result["f_high_ghz"] == pytest.approx((2.62e9 - 18e6 + 60e6 * (0.8955 - 0.6)) / 1e9, abs=1e-9)
    assert result["f_low_ghz"] == pytest.approx((2.62e9 - 18e6 - 330e6 - 60e6 * (0.6 - 0.3046)) / 1e9,
                                                abs=1e-9)
    band = 60e6 * (0.8955 - 0.3046)
    assert result["overlap_pct"] == pytest.approx(100 * (band - 22e6) / band)
    # the pump window's ends are not points of these curves
    with pytest.raises(MeasurementError):
        figures(curves, VDD, 60 * MHZ)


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


def printed(value):
    """A value as ngspice prints a measure: six significant digits."""
    return float(f"{value:.5e}")


def printed_span(span):
    """A span (s) as the deck prints it: whole ps and the fraction, each to six digits."""
    whole = np.floor(span * 1e12)
    return (printed(whole) + printed(span * 1e12 - whole)) * 1e-12


def test_spans_resolve_what_printed_crossings_do_not():
    # 64 cycles counted from 80 ns at ss, -40 C: the last crossing lies past 100 ns
    errors = {"spans": [], "crossings": []}
    for f_true in 2.44e9 + np.linspace(-50e3, 50e3, 41):
        period = 1 / f_true
        first, middle, last = 80.0123e-9, 80.0123e-9 + 32 * period, 80.0123e-9 + 64 * period
        f, drift = half_span_frequency(printed_span(middle - first), printed_span(last - middle), 64)
        errors["spans"].append(f - f_true)
        assert drift == pytest.approx(0, abs=1e-5)
        errors["crossings"].append(period_frequency(printed(first), printed(middle), printed(last), 64)[0]
                                   - f_true)
    assert max(np.abs(errors["spans"])) < 10
    assert max(np.abs(errors["crossings"])) > 40e3


@pytest.mark.parametrize("early, late", [(float("nan"), 1e-8), (1e-8, float("inf")), (-1e-8, 1e-8),
                                         (1e-8, 0.0)])
def test_half_span_frequency_refuses_garbled_spans(early, late):
    with pytest.raises(MeasurementError):
        half_span_frequency(early, late, 64)


def test_deck_measures_spans_only_when_asked():
    plain = deck("h.spice", "n.spice", VDD, 5, 0.6, 80e-9, 64)
    precise = deck("h.spice", "n.spice", VDD, 5, 0.6, 80e-9, 64, spans=True)
    assert "earlywhole" not in plain
    assert ".meas tran earlywhole param='floor((tmiddle-tfirst)*1e12)'" in precise
    assert ".meas tran latepart param='(tlast-tmiddle)*1e12-floor((tlast-tmiddle)*1e12)'" in precise


def test_period_frequency_rejects_swapped_crossings():
    with pytest.raises(MeasurementError):
        period_frequency(20e-9, 15e-9, 30e-9, 32)


def test_read_measures_and_missing_measure():
    log = "tfirst              =  3.500000e-08 at=  3.500000e-08\nswing = 1.2\n"
    assert read_measures(log, ["tfirst", "swing"]) == {"tfirst": 3.5e-8, "swing": 1.2}
    with pytest.raises(MeasurementError):
        read_measures(log, ["tlast"])


# BAND CHOICE AND VTUNE SEARCH

def test_band_choice_picks_the_nearest_band():
    mids = {c: 2.6e9 - 22 * MHZ * c for c in range(CODES)}
    assert choose_band(mids[6] - 8 * MHZ, mids.get) == 6
    assert choose_band(mids[6] - 14 * MHZ, mids.get) == 7
    assert choose_band(3e9, mids.get) == 0
    assert choose_band(2e9, mids.get) == 15


def test_search_reaches_target_on_a_curved_band():
    def band(v):
        return 2.44e9 + 70 * MHZ * (v - 0.6) - 30 * MHZ * (v - 0.6) ** 2

    vtune, f = search_vtune(2.45e9, band, 0.6, 0.3, 0.9)
    assert abs(f - 2.45e9) < 20e3
    assert vtune == pytest.approx(0.6 + 10 / 70 * (1 + 3 / 7 * 10 / 70), abs=2e-3)


def test_search_fails_outside_the_window():
    with pytest.raises(MeasurementError, match="outside"):
        search_vtune(2.6e9, lambda v: 2.44e9 + 60 * MHZ * (v - 0.6), 0.6, 0.3, 0.9)


def test_search_refuses_a_falling_band():
    with pytest.raises(MeasurementError, match="fall"):
        search_vtune(2.45e9, lambda v: 2.44e9 - 60 * MHZ * (v - 0.6), 0.6, 0.3, 0.9)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_search_refuses_a_garbled_measure(value):
    with pytest.raises(MeasurementError, match="measure gave"):
        search_vtune(2.45e9, lambda v: value, 0.6, 0.3, 0.9)


def test_search_passes_on_a_missing_measure():
    def missing(v):
        raise MeasurementError("measure tfirst missing from the ngspice log")

    with pytest.raises(MeasurementError, match="tfirst"):
        search_vtune(2.45e9, missing, 0.6, 0.3, 0.9)


@pytest.mark.parametrize("arguments", [dict(tolerance=0), dict(iterations=0), dict(guess_slope=-60e6),
                                       dict(start=1.0), dict(low=0.9, high=0.3)])
def test_search_refuses_bad_settings(arguments):
    settings = dict(target_hz=2.45e9, measure=lambda v: 2.44e9 + 60 * MHZ * (v - 0.6), start=0.6,
                    low=0.3, high=0.9) | arguments
    with pytest.raises(ValueError):
        search_vtune(**settings)


def test_search_stops_after_its_steps():
    calls = []

    def stuck(v):
        calls.append(v)
        return 2.44e9 + 60 * MHZ * (v - 0.6) + (1 if len(calls) % 2 else -1) * 30e3

    with pytest.raises(MeasurementError, match="not found in 3 steps"):
        search_vtune(2.44e9, stuck, 0.6, 0.3, 0.9, iterations=3)
    assert len(calls) == 4


# SEARCH WITH THE COUNT'S SCATTER
# Bands of 52 to 73 MHz/V with curvature, their roots across the window, measured with a scatter
# of 18 kHz rms that depends on vtune alone, as a count's rounding and step grid do. The secant
# that the search replaced takes its slope from the last two points: on band 28 it went from
# -61 and -56 kHz at 0.77493 and 0.77581 V to a 6 MHz/V slope and +683 kHz, and it misses 5 of
# the 400 bands.

def scattered_band(seed, rms=18e3):
    draw = np.random.default_rng(seed)
    root, gain, curvature = draw.uniform(0.35, 0.85), draw.uniform(52, 73) * MHZ, draw.uniform(-40, 40) * MHZ

    def measure(v):
        scatter = np.random.default_rng([seed, int(round(v * 1e9))]).normal(0, rms)
        return 2.44e9 + gain * (v - root) + curvature * (v - root) ** 2 + scatter

    return measure


def replaced_secant(target_hz, measure, start, low, high, guess_slope=60 * MHZ, tolerance=20e3,
                    iterations=8):
    v0, f0 = start, measure(start)
    if abs(f0 - target_hz) < tolerance:
        return v0
    v1 = float(np.clip(v0 + (target_hz - f0) / guess_slope, low, high))
    for _ in range(iterations):
        f1 = measure(v1)
        if abs(f1 - target_hz) < tolerance:
            return v1
        v_next = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
        if not low <= v_next <= high:
            return None
        v0, f0, v1 = v1, f1, v_next
    return None


def test_search_converges_through_the_counts_scatter():
    bands = [scattered_band(seed) for seed in range(400)]
    failed = [k for k, band in enumerate(bands) if replaced_secant(2.44e9, band, 0.6, 0.3, 0.9) is None]
    assert len(failed) >= 3, "the bands must be hard enough to defeat the replaced secant"
    calls = 0
    for band in bands:
        def counted(v, band=band):
            nonlocal calls
            calls += 1
            return band(v)

        vtune, f = search_vtune(2.44e9, counted, 0.6, 0.3, 0.9)
        assert abs(f - 2.44e9) < 20e3
    assert calls / len(bands) < 4.5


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


# TAIL PUSHING AND GATE FILTER

from benches.pllbench import fit, vco  # noqa: E402


def tail_log(f=2.44e9, count=32, swing=0.93, gate=(0.463714, 0.0170021, -0.000968, -2.2), tail=0.3356):
    half = count // 2
    early, late = half / f * 1e12, (count - half) / f * 1e12
    return (f"spans {early:.6f} {late:.6f}\n"
            f"tankswing {swing}\n"
            "gate " + " ".join(f"{value:g}" for value in gate) + "\n"
            f"tailnode {tail}\n")


def test_tail_deck_takes_the_current_from_the_tail_node_and_sets_preset():
    added = vco.tail_deck("h.spice", "n.spice", VDD, 8, 0.6, 20e-6, preset=True)
    assert "ipushtail xvco.xcore.tail 0 dc 2.0000e-05" in added
    assert "rpreset preset vdd 1k" in added
    alone = vco.tail_deck("h.spice", "n.spice", VDD, 8, 0.6)
    assert "ipushtail xvco.xcore.tail 0 dc 0.0000e+00" in alone
    assert "rpreset preset 0 1k" in alone
    assert "bgatebelow gatebelow 0 v=1e3*(v(ib_vco)-v(xvco.xcore.gate))" in alone
    assert f"rise={1 + vco.TAIL_COUNT} td={vco.TAIL_SETTLE_TIME:.4e}" in alone
    assert vco.TAIL_SETTLE_TIME == pytest.approx(60e-9)
    assert "v(xvco.xcore.tail)=0.3000" in alone
    started = vco.tail_deck("h.spice", "n.spice", VDD, 8, 0.6, tail_start=0.3356)
    assert "v(xvco.xcore.tail)=0.3356" in started


def test_read_tail_run_of_a_known_clock_and_gate():
    result = vco.read_tail_run(tail_log())
    assert result["f_hz"] == pytest.approx(2.44e9, rel=1e-9)
    assert result["drift_hz"] == pytest.approx(0, abs=50)
    assert result["gate_v"] == pytest.approx(0.463714)
    # mV in the log, uV out
    assert result["gate_below_diode_op_uv"] == pytest.approx(17.0021)
    assert result["gate_below_diode_uv"] == pytest.approx(-0.968)
    assert result["gate_drift_uv"] == pytest.approx(-2.2)
    assert result["tail_mean_v"] == pytest.approx(0.3356)


def test_read_tail_run_counts_the_cycles_it_was_given():
    # the same spans read as 16 cycles give half the frequency
    assert vco.read_tail_run(tail_log(count=32), count=16)["f_hz"] == pytest.approx(1.22e9, rel=1e-9)


@pytest.mark.parametrize("log", [
    "",
    "spans 6557.4 6557.4\ntankswing 0.9\n",
    "spans 6557.4 6557.4\ngate 0.46 0.017 0.0 -2.2\n",
    "tankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n",
    "spans 6557.4 nan\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n",
    "spans 6557.4 6557.4x\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n",
    "spans 6557.4\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n",
    "spans 6557.4 6557.4\ntankswing 0.9\ngate 0.46 0.017 0.0\n",
    "spans 6557.4 6557.4\nspans 6557.4 6557.4\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n",
    "spans -6557.4 6557.4\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n",
    "spans 6557.4 6557.4\ntankswing 0.02\ngate 0.46 0.017 0.0 -2.2\n",
    "spans 6557.4 6557.4\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\ntailnode\n",
    "spans 6557.4 6557.4\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\ntailnode 0.3 0.3\n",
])
def test_read_tail_run_rejects_a_missing_or_garbled_log(log):
    with pytest.raises(MeasurementError):
        vco.read_tail_run(log)
    # the same log with a good tail line, where it lacked one, still fails
    if "tailnode" not in log:
        with pytest.raises(MeasurementError):
            vco.read_tail_run(log + "tailnode 0.3356\n")


def test_tail_run_rejects_a_frequency_still_moving(monkeypatch, tmp_path):
    f = 2.44e9
    half = vco.TAIL_COUNT // 2
    early = half / f
    late = half / (f + 3 * vco.TAIL_DRIFT)
    log = (f"spans {early * 1e12:.6f} {late * 1e12:.6f}\ntankswing 0.9\ngate 0.46 0.017 0.0 -2.2\n"
           "tailnode 0.3356\n")
    monkeypatch.setattr(vco, "run", lambda deck, work, name: log)
    with pytest.raises(MeasurementError, match="still moving"):
        vco.tail_run(8, 0.6, "h", "n", VDD, tmp_path)
    monkeypatch.setattr(vco, "run", lambda deck, work, name: tail_log())
    assert vco.tail_run(8, 0.6, "h", "n", VDD, tmp_path)["f_hz"] == pytest.approx(f)


def test_pushing_known_answer_sign_and_scale():
    # 20 uA more tail current, 0.8 MHz lower: -40 kHz/uA, which is -4e10 Hz/A
    assert vco.pushing(2.4392e9, 2.4400e9, 20e-6) == pytest.approx(-4e10)
    assert vco.pushing(2.4408e9, 2.4400e9, 20e-6) == pytest.approx(4e10)
    assert vco.pushing(2.4392e9, 2.4400e9, 40e-6) == pytest.approx(-2e10)
    with pytest.raises(ValueError):
        vco.pushing(2.4392e9, 2.4400e9, -20e-6)


def test_preset_shift_is_low_less_high_in_either_order():
    assert vco.preset_shift(2.4400e9, 2.4403e9) == pytest.approx(0.3e6)
    assert vco.preset_shift(2.4403e9, 2.4400e9) == pytest.approx(-0.3e6)


@pytest.mark.parametrize("shift", [0.0, 0.15e6, -0.15e6, 0.2e6, -0.2e6])
def test_preset_verdict_passes_a_shift_within_the_limit(shift):
    assert vco.preset_verdict(shift) is None


@pytest.mark.parametrize("shift", [0.21e6, -0.21e6, 0.4e6, -3e6, float("nan"), float("inf")])
def test_preset_verdict_fails_a_shift_over_the_limit(shift):
    assert vco.preset_verdict(shift) is not None


def fake_tail_runs(monkeypatch, f_high, f_added, f_low, calls=None, tail_mean=0.3356):
    def fake(code, vtune, header, netlist, vdd, work, tail_current=0.0, preset=False,
             tail_start=None):
        if calls is not None:
            calls.append((tail_current, preset, tail_start))
        if preset:
            f = f_added if tail_current > 0 else f_high
        else:
            if tail_current != 0:
                raise AssertionError("pushing is measured with preset high")
            f = f_low
        return {"f_hz": f, "drift_hz": 1e3, "swing_v": 0.9, "gate_v": 0.46,
                "gate_below_diode_op_uv": 0.0 if preset else 17.0, "gate_below_diode_uv": -1.0,
                "gate_drift_uv": -2.0, "tail_mean_v": tail_mean if tail_start is None else tail_start}
    monkeypatch.setattr(vco, "tail_run", fake)


def test_tail_figures_take_pushing_with_preset_high_and_the_shift_low_less_high(monkeypatch, tmp_path):
    calls = []
    fake_tail_runs(monkeypatch, 2.4400e9, 2.4392e9, 2.4401e9, calls)
    result = vco.tail_figures(8, 0.6, "h", "n", VDD, tmp_path)
    # a probe with preset high from the usual start, then three runs from its tail mean
    assert calls[0] == (0.0, True, None)
    assert sorted(calls[1:]) == sorted([(0.0, True, 0.3356), (20e-6, True, 0.3356), (0.0, False, 0.3356)])
    assert result["tail_start_v"] == pytest.approx(0.3356)
    assert result["pushing_hz_per_a"] == pytest.approx(-4e10)
    assert result["preset_shift_hz"] == pytest.approx(0.1e6)
    fake_tail_runs(monkeypatch, 2.4401e9, 2.4393e9, 2.4400e9)
    result = vco.tail_figures(8, 0.6, "h", "n", VDD, tmp_path)
    assert result["preset_shift_hz"] == pytest.approx(-0.1e6)


def test_tail_figures_from_a_given_start_run_no_probe(monkeypatch, tmp_path):
    calls = []
    fake_tail_runs(monkeypatch, 2.4400e9, 2.4392e9, 2.4401e9, calls)
    result = vco.tail_figures(8, 0.6, "h", "n", VDD, tmp_path, start=0.3120)
    assert sorted(calls) == sorted([(0.0, True, 0.3120), (20e-6, True, 0.3120), (0.0, False, 0.3120)])
    assert result["tail_start_v"] == pytest.approx(0.3120)
    assert result["tail_start_from"] == "the gain runs"
    assert result["preset_shift_hz"] == pytest.approx(0.1e6)
    with pytest.raises(MeasurementError, match="outside the rails"):
        vco.tail_figures(8, 0.6, "h", "n", VDD, tmp_path, start=VDD)


@pytest.mark.parametrize("tail_mean", [0.0, -0.1, VDD, 1.5])
def test_tail_figures_reject_a_probe_tail_outside_the_rails(monkeypatch, tmp_path, tail_mean):
    fake_tail_runs(monkeypatch, 2.4400e9, 2.4392e9, 2.4401e9, tail_mean=tail_mean)
    with pytest.raises(MeasurementError, match="outside the rails"):
        vco.tail_figures(8, 0.6, "h", "n", VDD, tmp_path)


# BENCH REPORT

def load_bench():
    import importlib.util
    from benches.pllbench.vco import ROOT
    spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(monkeypatch, tmp_path, capsys, tail):
    bench = load_bench()
    from benches.pllbench.ngspice import BenchEnv
    monkeypatch.setattr(bench, "bench_env", lambda: BenchEnv("h", "n", tmp_path, "tt", VDD, 27.0))
    monkeypatch.setattr(bench.vco, "bank_view", lambda netlist: "extracted")
    curves = fine(bands())
    # release points outside the pump window, so that the lock window is the pump window itself
    monkeypatch.setattr(bench.tunewin, "release_points", lambda *args: {
        "lo_down": 0.28, "lo_up": 0.29, "hi_down": 0.91, "hi_up": 0.92})

    def tuning_curves(header, netlist, vdd, temp, work, ends):
        assert (header, netlist, vdd, temp) == ("h", "n", VDD, 27.0)
        assert ends == pytest.approx((0.3, 0.9))
        return curves
    monkeypatch.setattr(bench.fit, "tuning_curves", tuning_curves)
    monkeypatch.setattr(bench.vco, "gain_and_core", lambda *args, **kw: {
        "kvco_hz_per_v": 60 * MHZ, "power_w": 2.4e-3, "tail_mean_v": 0.3356})
    monkeypatch.setattr(bench.vco, "tail_figures", tail)
    monkeypatch.setattr(bench.ngspice, "profile_lines", lambda prefix: [f"{prefix}_runs = 3"])
    monkeypatch.setattr(bench, "curves_plot", lambda *args: None)
    code = 0
    try:
        bench.main()
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def bench_tail(shift_hz):
    def tail(*args, **kw):
        run = {"f_hz": 2.44e9, "drift_hz": 1e3, "swing_v": 0.9, "gate_v": 0.46,
               "gate_below_diode_op_uv": 17.0, "gate_below_diode_uv": -1.0, "gate_drift_uv": -2.0}
        low = dict(run, f_hz=2.44e9 + shift_hz)
        assert kw["start"] == pytest.approx(0.3356)
        return {"runs": {"preset_high": run, "added": dict(run, f_hz=2.4392e9), "preset_low": low},
                "pushing_hz_per_a": -4e10, "preset_shift_hz": shift_hz, "tail_start_v": 0.3356,
                "tail_start_from": "the gain runs"}
    return tail


def test_bench_prints_the_tail_figures_and_passes_a_small_shift(monkeypatch, tmp_path, capsys):
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, bench_tail(0.05e6))
    assert code == 0
    assert "lock_window_low_v = 0.3000" in out
    assert "lock_window_high_v = 0.9000" in out
    assert "tail_pushing_khz_per_ua = -40.0000" in out
    assert "f_preset_high_mhz = 2440.0000" in out
    assert "f_preset_low_mhz = 2440.0500" in out
    assert "preset_shift_mhz = 0.0500" in out
    assert "gate_below_diode_uv = 17.000" in out
    assert "power_mw = 2.4000" in out
    assert "tail node at 0.3356 V, its mean in the gain runs" in out
    assert "kvco_mhz_per_v = 60.0000" in out
    assert "FAIL" not in out + err


@pytest.mark.parametrize("shift", [0.3e6, -0.3e6])
def test_bench_fails_a_large_shift_with_every_figure_printed(monkeypatch, tmp_path, capsys, shift):
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, bench_tail(shift))
    assert code == 1
    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "power_mw", "preset_shift_mhz"):
        assert f"{name} = " in out
    assert "FAIL: the frequency with preset low differs" in err


def test_bench_fails_when_the_tail_runs_fail(monkeypatch, tmp_path, capsys):
    # the script imports the package under its own name, with its own error class
    error = load_bench().vco.MeasurementError

    def broken(*args, **kw):
        raise error("tank swing 0.010 V, the oscillator did not start")
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, broken)
    assert code == 1
    assert "f_low_ghz = " in out
    assert "FAIL: the tail runs failed" in err


# GAIN, CORE AND CURVES

def core_log(vtune, icore=-1.98e-3, tail=0.3014, count=vco.COUNT, kvco=64e6, span=None):
    f = 2.434e9 + kvco * (vtune - 0.6)
    first = 25.1e-9
    log = (f"tfirst = {first:.6e}\ntmiddle = {first + (count // 2) / f:.6e}\n"
           f"tlast = {first + count / f:.6e}\nswing = 9.2e-01\n")
    if span is not None:
        log += f"span = {span(count / f):.8e}\n"
    return log + f"icore = {icore:.6e}\n" + (f"tailmean = {tail:.6e}\n" if tail is not None else "")


def vtune_of(deck):
    return float(deck.splitlines()[0].split("vtune")[1])


def test_gain_and_core_take_the_two_gain_runs(monkeypatch, tmp_path):
    decks = []

    def fake(deck, work, name):
        decks.append(deck)
        v = vtune_of(deck)
        return core_log(v, icore=-2e-3 - 0.2e-3 * (v - 0.6) / 0.025, tail=0.30 + (v - 0.6))
    monkeypatch.setattr(vco, "run", fake)
    result = vco.gain_and_core(7, "h", "n", VDD, tmp_path)
    assert sorted(vtune_of(deck) for deck in decks) == pytest.approx([0.575, 0.625])
    # 64 MHz/V within the crossings' six digits; the supply's current reads negative
    assert result["kvco_hz_per_v"] == pytest.approx(64e6, rel=2e-3)
    assert result["power_w"] == pytest.approx(2e-3 * VDD)
    assert result["tail_mean_v"] == pytest.approx(0.30)
    assert all(".meas tran tailmean avg v(xcore.tail)" in deck and "vddcore vddcore 0 1.2" in deck
               for deck in decks)
    monkeypatch.setattr(vco, "run", lambda deck, work, name: core_log(vtune_of(deck), tail=None))
    with pytest.raises(MeasurementError, match="tailmean"):
        vco.gain_and_core(7, "h", "n", VDD, tmp_path)


def test_span_reading_is_checked_against_the_crossings(monkeypatch, tmp_path):
    monkeypatch.setattr(vco, "run", lambda deck, work, name: core_log(0.6, span=lambda s: s))
    f = vco.frequency(7, 0.6, "h", "n", VDD, tmp_path, span=True)
    assert f == pytest.approx(2.434e9, rel=1e-7)
    for garbled in (lambda s: 2 * s, lambda s: -s, lambda s: s + 1e-12):
        monkeypatch.setattr(vco, "run", lambda deck, work, name: core_log(0.6, span=garbled))
        with pytest.raises(MeasurementError, match="span"):
            vco.frequency(7, 0.6, "h", "n", VDD, tmp_path, span=True)
    monkeypatch.setattr(vco, "run", lambda deck, work, name: core_log(0.6))
    with pytest.raises(MeasurementError, match="span"):
        vco.frequency(7, 0.6, "h", "n", VDD, tmp_path, span=True)
    assert ".meas tran span param='tlast - tfirst'" in vco.deck("h", "n", VDD, 7, 0.6, span=True)
    assert "span" not in vco.deck("h", "n", VDD, 7, 0.6)


def test_transient_decks_take_klu():
    for deck in (vco.deck("h", "n", VDD, 7, 0.6), vco.tail_deck("h", "n", VDD, 7, 0.6)):
        assert ".options klu" in deck
        assert ".options sparse" not in deck


# TUNING CURVES FROM RESTARTED PLATEAUS

def marker(code, k):
    """A net of the settling run's state at band code and plateau k: square in the code, so that
    a state interpolated from the wrong reference bands misses."""
    return code ** 2 + 0.01 * k


def interpolated_marker(code, k):
    low = max(c for c in fit.REFERENCE_BANDS if c <= code)
    high = min(c for c in fit.REFERENCE_BANDS if c >= code)
    share = 0.0 if high == low else (code - low) / (high - low)
    return (1 - share) * low ** 2 + share * high ** 2 + 0.01 * k


def truth(code, vtune, top=2602 * MHZ):
    return top - 22 * MHZ * code + 60 * MHZ * (vtune - VDD / 2) - 8 * MHZ * (vtune - VDD / 2) ** 2


def vtune_held(deck):
    return float(deck.split("vtunesrc vtunesrc 0 ")[1].split()[0])


def ic_of(deck, node):
    values = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith(f".ic v({node})=")]
    assert len(values) == 1, node
    return values[0]


def band_of(deck):
    """Band code of a settling or count deck, from its title."""
    return int(deck.splitlines()[0].split()[-1])


def pwl_values(deck):
    """Times and voltages of the deck's vtune pwl, in the order written."""
    return [float(x) for x in deck.split("pwl(")[1].split(")")[0].split()]


def fake_curve_runs(monkeypatch, top=2602 * MHZ, temp=27.0, count_log=None, trace_of=None):
    """fit.run and fit.raw.read_raw standing in for ngspice: a settling run writes a trace whose
    marker net gives its band and plateau, and a count run reads truth at its band and vtune.
    Returns the list of (name, deck) run."""
    runs = []
    settling = {}

    def run(deck, work, name):
        runs.append((name, deck))
        title = deck.splitlines()[0]
        log = f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n"
        if title.startswith("piafrac vco settling run band "):
            raw_name = deck.split("write ")[1].split()[0]
            settling[raw_name] = deck
            (work / raw_name).write_bytes(b"")
            return log
        assert title.startswith("piafrac vco count band ")
        code = int(title.split()[-1])
        vtune = vtune_held(deck)
        f = truth(code, vtune, top)
        half = fit.PLATEAU_COUNT // 2
        lines = log + f"plateau 0 {half / f * 1e12:.6f} {half / f * 1e12:.6f}\ntankswing 9.3e-01\n"
        return lines if count_log is None else count_log(code, vtune, lines)

    def read_raw(path):
        deck = settling[Path(path).name]
        code = band_of(deck)
        pairs = np.array(pwl_values(deck)).reshape(-1, 2)
        ends = fit.restart_ends(len(pairs) // 2 + 1)
        time = np.arange(0, ends[-1] + 1e-12, 4e-12)
        coil = -np.sin(2 * np.pi * 2.4e9 * time)
        plateau = np.searchsorted(ends, time, side="right").clip(max=len(ends) - 1)
        trace = {"time": time, "v(tankp)": 0.6 + 0.5 * coil, "v(tankn)": 0.6 - 0.5 * coil,
                 "v(xcoil.mid)": 0.6 - 0.5 * coil, f"v({fit.TUNE_NETS}sp0)": np.full_like(time, 0.86),
                 "v(vtune)": np.interp(time, pairs[:, 0], pairs[:, 1]),
                 "v(marker)": marker(code, plateau)}
        return trace if trace_of is None else trace_of(code, trace)

    monkeypatch.setattr(fit, "run", run)
    monkeypatch.setattr(fit.raw, "read_raw", read_raw)
    return runs


def bits_of(deck):
    return [int(line.split()[2] == "vdd") for k in range(4) for line in deck.splitlines()
            if line.startswith(f"rband{k} b{k} ")]


@pytest.mark.parametrize("top, near", [(2602 * MHZ, 7), (2660 * MHZ, 10)])
def test_tuning_curves_count_every_point_from_a_restart(monkeypatch, tmp_path, top, near):
    runs = fake_curve_runs(monkeypatch, top)
    curves = fit.tuning_curves("h", "n", VDD, 27.0, tmp_path)
    fine_points = vco.curve_points(VDD, True)
    assert vco.nearest_band(curves, VDD) == near
    # one settling run a reference band, through the five fine points
    settling = [(name, deck) for name, deck in runs if name.endswith("_settling")]
    assert sorted(band_of(deck) for _, deck in settling) == list(fit.REFERENCE_BANDS)
    for _, deck in settling:
        pwl = pwl_values(deck)[1::2]
        assert sorted(set(np.round(pwl, 6))) == pytest.approx(fine_points)
    # one count a band and point, at the band's own code: five points for bands 0, 15 and the
    # nearest band, the window's ends and vdd/2 for the others
    counts = [(band_of(deck), vtune_held(deck), deck)
              for name, deck in runs if not name.endswith("_settling")]
    assert len(runs) == len({name for name, _ in runs}) == 4 + 13 * 3 + 3 * 5
    assert len({(code, round(v, 6)) for code, v, _ in counts}) == len(counts) == 13 * 3 + 3 * 5
    for code in range(CODES):
        vtunes = sorted(v for c, v, _ in counts if c == code)
        expected = fine_points if code in (0, 15, near) else vco.curve_points(VDD)
        assert vtunes == pytest.approx(expected)
        assert curves[code][0] == pytest.approx(expected)
        assert curves[code][1] == pytest.approx([truth(code, v, top) for v in expected], abs=1e3)
    for code, vtune, deck in counts:
        assert bits_of(deck) == [(code >> k) & 1 for k in range(4)]
        # the state of the same point, the band's own or interpolated between its references
        k = int(np.argmin(np.abs(np.array(fine_points) - vtune)))
        assert ic_of(deck, "vtune") == pytest.approx(vtune, abs=1e-6)
        assert ic_of(deck, "marker") == pytest.approx(interpolated_marker(code, k), abs=1e-6)
    # band 7's state at vdd/2 lies between bands 5 and 10, not 0 and 15
    assert interpolated_marker(7, 2) == pytest.approx(55.02)


def test_tuning_curves_run_over_the_ends_they_are_given(monkeypatch, tmp_path):
    runs = fake_curve_runs(monkeypatch, 2602 * MHZ)
    ends = (0.3046, 0.8955)
    curves = fit.tuning_curves("h", "n", VDD, 27.0, tmp_path, ends=ends)
    fine_points = vco.curve_points(VDD, True, ends)
    near = vco.nearest_band(curves, VDD)
    settling = [deck for name, deck in runs if name.endswith("_settling")]
    assert len(settling) == len(fit.REFERENCE_BANDS)
    for deck in settling:
        assert sorted(set(np.round(pwl_values(deck)[1::2], 6))) == pytest.approx(fine_points)
    for code in range(CODES):
        expected = fine_points if code in (0, 15, near) else [ends[0], VDD / 2, ends[1]]
        assert curves[code][0] == pytest.approx(expected)


def test_tuning_curves_fail_on_a_missing_or_garbled_input(monkeypatch, tmp_path):
    def garbled(code, vtune, log):
        return log.replace("plateau 0 ", "plateau 0 x") if code == 9 else log
    fake_curve_runs(monkeypatch, count_log=garbled)
    with pytest.raises(fit.FitError, match="garbled"):
        fit.tuning_curves("h", "n", VDD, 27.0, tmp_path)

    def missing(code, vtune, log):
        return log.replace("tankswing", "swing") if code == 15 else log
    fake_curve_runs(monkeypatch, count_log=missing)
    with pytest.raises(fit.FitError, match="no swing"):
        fit.tuning_curves("h", "n", VDD, 27.0, tmp_path)

    # a trace of band 10 without the coil's mid node, then without the band's marker
    for vector, message in (("v(xcoil.mid)", "no v\\(xcoil.mid\\)"), ("v(marker)", "not of band 10")):
        def without(code, trace, vector=vector):
            if code == 10:
                del trace[vector]
            return trace
        fake_curve_runs(monkeypatch, trace_of=without)
        with pytest.raises(fit.FitError, match=message):
            fit.tuning_curves("h", "n", VDD, 27.0, tmp_path)

    # a log at another temperature than the corner's
    fake_curve_runs(monkeypatch, temp=105.0)
    with pytest.raises(fit.FitError, match="ran at 105 C, not 27 C"):
        fit.tuning_curves("h", "n", VDD, 27.0, tmp_path)
    fake_curve_runs(monkeypatch)
    with pytest.raises(fit.FitError, match="fine bands"):
        fit.tuning_curves("h", "n", VDD, 27.0, tmp_path, fine_codes=(0, 16))


def test_curve_indices_pick_the_fine_points():
    assert fit.curve_indices(VDD, False) == [0, 2, 4]
    assert fit.curve_indices(1.14, False) == [0, 2, 4]
    assert fit.curve_indices(VDD, True) == [0, 1, 2, 3, 4]


def test_tune_searches_the_bands_with_the_short_runs(monkeypatch, tmp_path):
    calls = []

    def fake(code, vtune, header, netlist, vdd, work, settle=vco.SETTLE_TIME, count=vco.COUNT,
             span=False, spans=False):
        calls.append((code, settle, count, span, spans))
        return 2620 * MHZ - 22 * MHZ * code + 60 * MHZ * (vtune - VDD / 2)
    monkeypatch.setattr(vco, "frequency", fake)
    code, vtune, f = vco.tune(2452 * MHZ, "h", "n", VDD, tmp_path)
    # 2452 MHz lies 8 MHz above band 8 and 14 MHz below band 7 at vdd/2
    assert code == 8
    assert vtune == pytest.approx(VDD / 2 + 8 / 60, abs=20e3 / 60e6)
    assert abs(f - 2452 * MHZ) < vco.TUNE_TOLERANCE
    search = [call for call in calls if call[1:] == (vco.CURVE_SETTLE_TIME, vco.CURVE_COUNT, True, False)]
    precise = [call for call in calls if call[1:] == (vco.TUNE_SETTLE_TIME, vco.TUNE_COUNT, False, True)]
    assert len(search) + len(precise) == len(calls)
    assert sorted(call[0] for call in search) == [4, 6, 7, 8]
    assert precise and {call[0] for call in precise} == {8}
    # a search that reads the bands in the wrong order picks the wrong band
    monkeypatch.setattr(vco, "frequency", lambda code, vtune, *args, **kwargs:
                        2290 * MHZ + 22 * MHZ * code + 60 * MHZ * (vtune - VDD / 2))
    with pytest.raises(MeasurementError):
        vco.tune(2452 * MHZ, "h", "n", VDD, tmp_path)
