import math
from typing import NamedTuple

import numpy as np
import pytest

from benches.pllbench.noise import (BAND, F_REF, NoiseError, _echo, device_totals, edge_psd,
                                    gated_psd, grouped_psd, jitter_ps, largest, mash_noise, pump_noise,
                                    read_noise, reference_noise, state_shares, state_signs, timing_noise,
                                    plan_met, total, unity_gain, vco_figures)

CARRIER = 2.44e9
GRID = np.geomspace(1e3, 40e6, 461)


class FixedLoop(NamedTuple):
    """A loop whose closed-loop transfer is a first-order low pass at corner (Hz)."""
    ratio: float
    corner: float
    pump_gain: float = 75e-6

    def closed(self, f):
        return 1 / (1 + 1j * np.asarray(f) / self.corner)


def closed_form_flat(level_dbc, carrier=CARRIER, band=BAND):
    return math.sqrt(2 * 10 ** (level_dbc / 10) * (band[1] - band[0])) / (2 * math.pi * carrier) * 1e12


def closed_form_low_pass(level_dbc, corner, carrier=CARRIER, band=BAND):
    area = 10 ** (level_dbc / 10) * corner * (math.atan(band[1] / corner) - math.atan(band[0] / corner))
    return math.sqrt(2 * area) / (2 * math.pi * carrier) * 1e12


# INTEGRATION

def test_flat_spectrum_gives_its_closed_form():
    expected = closed_form_flat(-100)
    assert expected == pytest.approx(2.916, abs=1e-3)
    assert jitter_ps(GRID, np.full(GRID.size, -100.0), CARRIER) == pytest.approx(expected, rel=1e-6)


def test_only_the_band_counts():
    grid = np.geomspace(1e3, 1e8, 501)
    level = np.where((grid > BAND[0] * 0.999) & (grid < BAND[1] * 1.001), -100.0, -60.0)
    coarse = np.geomspace(1e4, 1e7, 31)
    assert jitter_ps(coarse, np.full(coarse.size, -100.0), CARRIER) == pytest.approx(closed_form_flat(-100),
                                                                                    rel=1e-6)
    assert jitter_ps(grid, level, CARRIER) == pytest.approx(closed_form_flat(-100), rel=1e-6)


def test_first_order_low_pass_source_gives_its_closed_form():
    loop = FixedLoop(ratio=2440 / 96, corner=1e6)
    level = 10 * np.log10(reference_noise(GRID, loop, floor_dbc=-150.0))
    in_band = -150 + 20 * math.log10(loop.ratio)
    assert level[0] == pytest.approx(in_band, abs=1e-3)
    assert jitter_ps(GRID, level, CARRIER) == pytest.approx(closed_form_low_pass(in_band, 1e6), rel=1e-4)


def test_sources_add_as_powers():
    a, b = np.full(GRID.size, 1e-10), np.full(GRID.size, 0.5e-10)
    summed = total({"a": a, "b": b})
    assert np.allclose(summed, 1.5e-10)
    ja, jb, jt = (jitter_ps(GRID, 10 * np.log10(x), CARRIER) for x in (a, b, summed))
    assert jt**2 == pytest.approx(ja**2 + jb**2, rel=1e-9)


@pytest.mark.parametrize("values, expected", [({"pump": 1.2, "vco": 0.7}, "pump"),
                                              ({"pump": 0.7, "vco": 1.2}, "vco"),
                                              ({"vco": 0.31, "R1": 0.3, "mash": 0.02}, "vco"),
                                              ({"vco": 0.3, "R1": 0.31, "mash": 0.02}, "R1")])
def test_largest_source_is_picked_in_either_order(values, expected):
    assert largest(values) == (expected, values[expected])


# TRANSFERS AND CYCLE WEIGHTS

def test_pump_noise_is_input_phase_times_ratio():
    loop = FixedLoop(ratio=25.0, corner=1e9)
    current = 4e-24
    expected = current * (2 * math.pi / loop.pump_gain) ** 2 * 25.0**2 / 2
    assert pump_noise(np.array([1e3]), current, loop)[0] == pytest.approx(expected, rel=1e-6)


def test_edge_timing_noise_folds_into_the_band():
    # 1 nV/sqrt(Hz) white from 1 kHz to 10 GHz over 10 V/ns: folded variance over fref/2 and the
    # direct part below it
    f_noise = np.geomspace(1e3, 1e10, 141)
    psd = np.full(f_noise.size, 1e-18)
    slew = 1e10
    folded = 1e-18 * (1e10 - F_REF / 2) * 2 / F_REF / slew**2
    direct = 1e-18 / slew**2
    assert edge_psd(np.array([1e5]), f_noise, psd, slew, direct=False, high=1e10)[0] == pytest.approx(folded, rel=1e-3)
    assert edge_psd(np.array([1e5]), f_noise, psd, slew, high=1e10)[0] == pytest.approx(folded + direct, rel=1e-3)
    loop = FixedLoop(ratio=25.0, corner=1e9)
    s_t = 1e-34
    assert timing_noise(np.array([1e3]), s_t, loop)[0] == pytest.approx(
        s_t * (2 * math.pi * F_REF) ** 2 * 625 / 2, rel=1e-6)


def test_mash_noise_has_its_closed_form():
    loop = FixedLoop(ratio=25.0, corner=1e12)
    f = np.array([1e6])
    expected = (2 * math.pi) ** 2 / (12 * F_REF) * (2 * math.sin(math.pi * 1e6 / F_REF)) ** 4
    assert mash_noise(f, loop)[0] == pytest.approx(expected, rel=1e-6)


def test_state_shares_follow_the_offset_and_reset():
    shares = state_shares(static_offset=1e-9, reset=0.3e-9, period=10e-9)
    assert shares == pytest.approx({"idle": 0.87, "up": 0.1, "both": 0.03})
    swapped = state_shares(static_offset=0.3e-9, reset=1e-9, period=10e-9)
    assert swapped["up"] == pytest.approx(0.03) and swapped["both"] == pytest.approx(0.1)
    with pytest.raises(NoiseError):
        state_shares(static_offset=9.9e-9, reset=0.3e-9, period=10e-9)


def test_white_noise_of_one_state_counts_by_its_share():
    f_noise = np.geomspace(1e3, 1e9, 121)
    flat = np.full(f_noise.size, 1e-22)
    states = {"idle": np.zeros(f_noise.size), "up": flat, "both": np.zeros(f_noise.size)}
    shares = {"idle": 0.7, "up": 0.25, "both": 0.05}
    assert np.allclose(gated_psd(GRID, states, shares, f_noise), 0.25e-22)


def test_slow_noise_of_one_state_counts_by_its_share_squared():
    f_noise = np.geomspace(1e3, 1e9, 121)
    flicker = np.where(f_noise < 1e7, 1e-20, 0.0)
    states = {"idle": np.zeros(f_noise.size), "up": flicker, "both": np.zeros(f_noise.size)}
    shares = {"idle": 0.7, "up": 0.25, "both": 0.05}
    assert gated_psd(np.array([1e4]), states, shares, f_noise)[0] == pytest.approx(0.25**2 * 1e-20)


def test_shared_reference_noise_cancels_at_the_balance_point():
    # a noise that scales every current moves each state's current in proportion to it; at the
    # balance the shares weight those currents to zero, so the slow part cancels with the signs
    signs, currents = state_signs(up=77e-6, down=77e-6, bleed=7e-6)
    assert signs == {"idle": -1.0, "up": 1.0, "both": -1.0}
    up_share = 7 / 77
    shares = {"idle": 1 - up_share - 0.03, "up": up_share, "both": 0.03}
    assert sum(shares[k] * currents[k] for k in shares) == pytest.approx(0, abs=1e-12)
    f_noise = np.geomspace(1e3, 1e9, 121)
    slow = np.where(f_noise < 1e7, 1.0, 0.0)
    states = {name: (abs(currents[name]) * 1e-7) ** 2 * slow for name in currents}
    f = np.array([1e4, 1e5])
    assert np.all(gated_psd(f, states, shares, f_noise, signs) < 1e-40)
    bound = sum(shares[k] * abs(currents[k]) * 1e-7 for k in shares) ** 2
    assert gated_psd(f, states, shares, f_noise) == pytest.approx([bound, bound])
    assert state_signs(up=60e-6, down=77e-6, bleed=7e-6)[0]["both"] == -1.0
    assert state_signs(up=60e-6, down=50e-6, bleed=7e-6)[0]["both"] == 1.0


def test_unity_gain_of_a_stage():
    f = np.geomspace(1e3, 1e11, 81)
    gain = 48 / (1 + f / 100e6)
    output = (1e-8 * gain) ** 2
    assert unity_gain(f, output, np.full(f.size, 1e-16)) == pytest.approx(4.7e9, rel=0.3)
    with pytest.raises(NoiseError):
        unity_gain(f, np.full(f.size, 1e-18), np.full(f.size, 1e-16))


# READING .noise

def raw_text(frequencies, vectors, points=None):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies) if points is None else points}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{'frequency grid=3' if k == 0 else 'voltage-density'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for i, f in enumerate(frequencies):
        lines.append(f" {i}\t{f:.6e}")
        lines += [f"\t{vectors[name][i]:.6e}" for name in vectors]
    return "\n".join(lines) + "\n"


def noise_vectors():
    a = np.array([3e-9, 2e-9, 1e-9])
    b = np.array([4e-9, 1e-9, 1e-9])
    return {
        "inoise_spectrum": np.ones(3),
        "onoise_n.xbias.xm1.nsg13_lv_nmos": a,
        "onoise_n.xbias.xm1.nsg13_lv_nmos_flicker": a * 0.9,
        "onoise_n.xcp.xr1.nr1": b,
        "onoise_n.xcp.xr1.nr1_body thermal noise": b * 0.5,
        "onoise_spectrum": np.sqrt(a**2 + b**2),
    }


def test_read_noise_and_group_devices(tmp_path):
    path = tmp_path / "pump.raw"
    path.write_text(raw_text([1e3, 1e6, 1e9], noise_vectors()))
    f, columns = read_noise(path)
    assert np.allclose(f, [1e3, 1e6, 1e9])
    assert sorted(device_totals(columns)) == ["xbias.xm1.nsg13_lv_nmos", "xcp.xr1.nr1"]
    groups = grouped_psd(columns, {"bias": ("xbias",), "pump": ("",)})
    assert np.allclose(groups["bias"], np.array([3e-9, 2e-9, 1e-9]) ** 2)
    assert np.allclose(groups["pump"], np.array([4e-9, 1e-9, 1e-9]) ** 2)


def test_lost_device_fails(tmp_path):
    vectors = noise_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    path = tmp_path / "pump.raw"
    path.write_text(raw_text([1e3, 1e6, 1e9], vectors))
    with pytest.raises(NoiseError, match="add up"):
        grouped_psd(read_noise(path)[1], {"all": ("",)})


def test_missing_or_garbled_noise_files_fail(tmp_path):
    with pytest.raises(NoiseError, match="no such"):
        read_noise(tmp_path / "absent.raw")
    lines_only = tmp_path / "log.raw"
    lines_only.write_text("Circuit: pump noise\nDoing analysis at TEMP = 27\n")
    with pytest.raises(NoiseError, match="not an ASCII raw"):
        read_noise(lines_only)
    text = raw_text([1e3, 1e6, 1e9], noise_vectors())
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("1.000000e+06", "abc", 1))
    with pytest.raises(NoiseError, match="not a number"):
        read_noise(garbled)
    short = tmp_path / "short.raw"
    short.write_text(text[: text.rindex("\t")])
    with pytest.raises(NoiseError):
        read_noise(short)
    empty = tmp_path / "empty.raw"
    empty.write_text(raw_text([], {"onoise_spectrum": np.array([])}, points=0))
    with pytest.raises(NoiseError, match="0 points"):
        read_noise(empty)


def slew_log(cml=4e9, last_div="2.0E+10"):
    lines = [f"slew cml {cml:.5E}"] * 4 + ["slew div 2.1E+10", f"slew div {last_div}"]
    lines += ["slew up 1.8E+10"] * 2 + ["slew dn 1.6E+10"] * 2
    return "\n".join(lines) + "\n"


def test_slews_are_read_and_checked():
    from benches.pllbench.noise import read_slews
    assert read_slews(slew_log()) == pytest.approx({"cml": 4e9, "div": 2.05e10, "up": 1.8e10, "dn": 1.6e10})
    with pytest.raises(NoiseError, match="garbled"):
        read_slews(slew_log(last_div=""))
    with pytest.raises(NoiseError, match="failed measure"):
        read_slews(slew_log(last_div="$&slewdiv2"))
    with pytest.raises(NoiseError, match="1 slews of div"):
        read_slews(slew_log().replace("slew div 2.1E+10\n", ""))
    with pytest.raises(NoiseError, match="slews of cml"):
        read_slews(slew_log(cml=-1.25e8))


def test_echo_lines_must_be_there_and_be_numbers():
    assert _echo("cml_balance 1.04 1e-7\n", "cml_balance", 2) == [1.04, 1e-7]
    with pytest.raises(NoiseError, match="no trips"):
        _echo("cml_balance 1.04 1e-7\n", "trips", 2)
    with pytest.raises(NoiseError, match="garbled"):
        _echo("trips 0.95 \n", "trips", 2)
    with pytest.raises(NoiseError, match="garbled"):
        _echo("trips 0.95 failed\n", "trips", 2)


@pytest.mark.parametrize("offsets, levels", [([], []), ([1e4, 1e7], [-100.0, float("nan")]),
                                             ([1e4, 1e6], [-100.0, -100.0]), ([1e7, 1e4], [-100.0, -100.0])])
def test_bad_spectra_fail(offsets, levels):
    with pytest.raises(NoiseError):
        jitter_ps(np.array(offsets), np.array(levels), CARRIER)


def test_empty_or_bad_comparisons_fail():
    with pytest.raises(NoiseError):
        largest({})
    with pytest.raises(NoiseError):
        largest({"vco": float("nan"), "pump": 1.0})
    with pytest.raises(NoiseError):
        total({})


# SOLVER

@pytest.mark.parametrize("deck", ["pump", "filter", "edge"])
def test_noise_decks_set_the_sparse_solver_after_the_header(deck):
    from benches.pllbench import noise
    text = {"pump": lambda: noise.pump_noise_deck("HEADER.spice", "CELLS.spice", 1.2, 0.6),
            "filter": lambda: noise.filter_noise_deck("HEADER.spice", "CELLS.spice", 1.2, 8, 0.6),
            "edge": lambda: noise.edge_noise_deck("HEADER.spice", "CELLS.spice", 1.2)}[deck]()
    assert text.index(".options sparse") > text.index(".include HEADER.spice")
    assert "klu" not in text.lower().replace("klu breaks", "")


def test_solver_check_refuses_klu():
    from benches.pllbench.noise import _solver_check
    _solver_check("Using SPARSE 1.3 as Direct Linear Solver\n", "deck")
    with pytest.raises(NoiseError):
        _solver_check("Using KLU as Direct Linear Solver\n", "deck")
    with pytest.raises(NoiseError):
        _solver_check("no solver line\n", "deck")


def test_empty_group_fails(tmp_path):
    path = tmp_path / "pump.raw"
    path.write_text(raw_text([1e3, 1e6, 1e9], noise_vectors()))
    with pytest.raises(NoiseError, match="no device in group r1"):
        grouped_psd(read_noise(path)[1], {"r1": ("xlf.xr1.",), "other": ("",)})


# VCO FREE RUNNING

def free_running(offsets=GRID):
    """L(f) of a VCO whose parts fall as 1/f^2 (white) and 1/f^3 (baseband), known at 1 MHz."""
    white = -120.0 - 20 * np.log10(offsets / 1e6)
    baseband = -110.0 - 30 * np.log10(offsets / 1e6)
    total_level = 10 * np.log10(10 ** (white / 10) + 10 ** (baseband / 10))
    return {"offsets_hz": offsets, "l_dbc_hz": total_level, "l_white_dbc_hz": white,
            "l_baseband_dbc_hz": baseband,
            "l_groups_dbc_hz": {"filter_resistor": baseband - 20.0, "tail_device": baseband - 17.0,
                                "other": baseband - 0.5}}


def test_vco_figures_at_one_megahertz():
    figures = vco_figures(free_running())
    assert figures["vco_l_1mhz_dbc_hz"] == pytest.approx(10 * math.log10(1e-12 + 1e-11), abs=0.01)
    assert figures["vco_white_1mhz_dbc_hz"] == pytest.approx(-120.0, abs=0.01)
    assert figures["vco_baseband_1mhz_dbc_hz"] == pytest.approx(-110.0, abs=0.01)
    assert figures["vco_filter_resistor_1mhz_dbc_hz"] == pytest.approx(-130.0, abs=0.01)
    assert figures["vco_tail_device_1mhz_dbc_hz"] == pytest.approx(-127.0, abs=0.01)
    assert "vco_other_1mhz_dbc_hz" not in figures
    # a decade lower the baseband part rises by 30 dB and the white by 20
    lower = vco_figures(free_running(), offset=100e3)
    assert lower["vco_baseband_0.1mhz_dbc_hz"] == pytest.approx(-80.0, abs=0.01)
    assert lower["vco_white_0.1mhz_dbc_hz"] == pytest.approx(-100.0, abs=0.01)


def test_vco_figures_missing_or_garbled_fail():
    free = free_running()
    del free["l_groups_dbc_hz"]
    with pytest.raises(NoiseError, match="lacks l_groups_dbc_hz"):
        vco_figures(free)
    free = free_running()
    free["l_groups_dbc_hz"]["tail_device"] = free["l_groups_dbc_hz"]["tail_device"].copy()
    free["l_groups_dbc_hz"]["tail_device"][300] = np.nan
    with pytest.raises(NoiseError, match="tail_device"):
        vco_figures(free)
    free = free_running()
    free["l_white_dbc_hz"] = free["l_white_dbc_hz"][:-1]
    with pytest.raises(NoiseError, match="white"):
        vco_figures(free)
    with pytest.raises(NoiseError, match="outside"):
        vco_figures(free_running(), offset=100e6)


@pytest.mark.parametrize("level, met", [(-118.0, True), (-117.0, True), (-116.9, False), (-98.0, False)])
def test_plan_met_on_both_sides(level, met):
    assert plan_met(level) is met


def test_plan_met_refuses_a_missing_level():
    with pytest.raises(NoiseError):
        plan_met(float("nan"))


def test_group_of_takes_the_first_match():
    from benches.pllbench.noise import group_of
    groups = {"r1": ("xlf.xr1.",), "filter": ("xlf.",), "other": ("",)}
    assert group_of("xlf.xr1.nr1", groups) == "r1"
    assert group_of("xlf.xr3.nr1", groups) == "filter"
    assert group_of("xcp.xmnref.nsg13_lv_nmos", groups) == "other"
    with pytest.raises(NoiseError, match="belongs to no group"):
        group_of("xcp.xmnref.nsg13_lv_nmos", {"r1": ("xlf.xr1.",)})
