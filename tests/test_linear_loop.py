import numpy as np
import pytest

from model.linear_loop import (LoopModelError, LoopPoint, bands_in_use, channel_ratio, loop_figures,
                               sweep, worst)

PUMP = 88e-6
KVCO = 60e6
RATIO = 2440 / 96
FILTER = (20e3, 100e-12, 5e-12, 8e3, 0.7e-12)


def plan(f2=0.0):
    """Filter and pump of the plan, and bands 22 MHz apart with f(0.6 V) = 2620 MHz - 22 MHz * K
    and 60 MHz/V there."""
    params = dict(cp_up_a=PUMP, lf_r1=20e3, lf_c1=100e-12, lf_c2=5e-12, lf_r3=8e3, lf_c3=0.7e-12,
                  vco_vlow=0.3, vco_vhigh=0.9, vdd=1.2)
    for band in range(16):
        params[f"vco_f2_{band}"] = f2
        params[f"vco_f1_{band}"] = KVCO - 2 * f2 * 0.6
        params[f"vco_f0_{band}"] = 2620e6 - 22e6 * band - 0.6 * params[f"vco_f1_{band}"] - 0.36 * f2
    return params


# CLOSED FORM

@pytest.mark.parametrize("r1", [20e3, 7e3])
def test_second_order_loop_meets_its_closed_form(r1):
    # with C2 = C3 = 0 the loop is Icp Kvco (1 + s R1 C1) / (N C1 s^2)
    c1 = 100e-12
    natural = np.sqrt(PUMP * KVCO / (RATIO * c1))
    damping = natural * r1 * c1 / 2
    a = 1 + 2 * damping**2
    bandwidth = natural * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi)
    x = (np.sqrt(1 + 8 * damping**2) - 1) / (4 * damping**2)
    peaking = 10 * np.log10((1 + 4 * damping**2 * x) / ((1 - x)**2 + 4 * damping**2 * x))

    figures = loop_figures(PUMP, KVCO, RATIO, (r1, c1, 0.0, 0.0, 0.0), sampling_delay=False)
    assert figures[0] == pytest.approx(bandwidth, rel=0.01)
    assert figures[1] == pytest.approx(peaking, rel=0.01)
    assert figures[3] == pytest.approx(np.degrees(np.arctan(2 * np.pi * figures[2] * r1 * c1)), abs=0.1)


def test_plan_loop_reads_the_plan_figures():
    bandwidth, peaking, crossover, margin = loop_figures(PUMP, KVCO, RATIO, FILTER[:4] + (0.5e-12,),
                                                         sampling_delay=False)
    assert bandwidth == pytest.approx(0.95e6, rel=0.02)
    assert peaking == pytest.approx(1.0, abs=0.05)
    assert crossover == pytest.approx(0.59e6, rel=0.02)
    assert margin == pytest.approx(60, abs=1)


def test_sampling_delay_costs_phase():
    plain = loop_figures(PUMP, KVCO, RATIO, FILTER, sampling_delay=False)
    delayed = loop_figures(PUMP, KVCO, RATIO, FILTER)
    assert delayed[3] == pytest.approx(plain[3] - 360 * plain[2] / (2 * 96e6), abs=0.01)
    assert delayed[1] > plain[1]


def test_doubling_the_pump_raises_the_bandwidth():
    single = loop_figures(PUMP, KVCO, RATIO, FILTER)
    double = loop_figures(2 * PUMP, KVCO, RATIO, FILTER)
    assert 1.5 < double[0] / single[0] < 2.2
    assert 1.5 < double[2] / single[2] < 2.2


# BANDS

def test_channel_between_two_presets_uses_both_bands():
    params = plan()
    # channel 19 (2440 MHz) lies 4 MHz from band 8 and 18 MHz from band 9, past 11 + 2.4 MHz
    assert bands_in_use(params, 19) == [(8, pytest.approx(0.6 - 4 / 60), pytest.approx(KVCO))]
    # channel 16 (2434 MHz) lies 10 and 12 MHz from bands 8 and 9, both within 13.4 MHz
    assert [band for band, _, _ in bands_in_use(params, 16)] == [8, 9]


def test_gain_is_the_curve_slope_at_the_channel():
    params = plan(f2=-40e6)
    [(band, vtune, kvco)] = bands_in_use(params, 19)
    assert band == 8
    f = params["vco_f0_8"] + params["vco_f1_8"] * vtune + params["vco_f2_8"] * vtune**2
    assert f == pytest.approx(2440e6, abs=1)
    assert kvco == pytest.approx(KVCO - 80e6 * (vtune - 0.6), rel=1e-9)
    assert kvco > KVCO


def test_band_whose_window_misses_the_channel_is_left_out():
    params = plan()
    params["vco_vhigh"] = 0.62
    # band 9 would need 0.8 V for 2434 MHz
    assert [band for band, _, _ in bands_in_use(params, 16)] == [8]


def test_channel_that_no_band_reaches_fails():
    params = plan()
    for band in range(16):
        params[f"vco_f0_{band}"] += 300e6
    with pytest.raises(LoopModelError, match="channel 0 "):
        sweep(params)


def test_sweep_covers_every_channel():
    points = sweep(plan())
    assert sorted({p.channel for p in points}) == list(range(40))
    assert len(points) > 40
    for p in points:
        assert p.bandwidth == pytest.approx(loop_figures(PUMP, p.kvco, channel_ratio(p.channel), FILTER)[0])


def test_pump_gain_may_be_given():
    low = worst(sweep(plan(), pump_gain=0.5 * PUMP))
    nominal = worst(sweep(plan()))
    assert low.bandwidth_min.bandwidth < 0.7 * nominal.bandwidth_min.bandwidth


# WORST

def test_worst_is_the_same_in_both_orders():
    points = [LoopPoint(3, 9, 0.5, 70e6, 0.91e6, 1.10, 0.5e6, 58),
              LoopPoint(0, 10, 0.6, 80e6, 1.21e6, 0.92, 0.7e6, 61),
              LoopPoint(39, 6, 0.4, 60e6, 0.80e6, 1.31, 0.45e6, 56),
              LoopPoint(20, 8, 0.7, 75e6, 1.02e6, 1.02, 0.6e6, 59)]
    forward, backward = worst(points), worst(points[::-1])
    assert forward == backward
    assert [point.channel for point in forward] == [39, 0, 39]

    points[1] = points[1]._replace(peaking=1.4)
    forward, backward = worst(points), worst(points[::-1])
    assert forward == backward
    assert forward.peaking.channel == 0


def test_worst_of_nothing_fails():
    with pytest.raises(LoopModelError):
        worst([])


# GARBLED PARAMETERS

@pytest.mark.parametrize("name", ["cp_up_a", "lf_c1", "lf_r3", "vco_f1_7", "vco_vhigh"])
def test_missing_parameter_fails_by_name(name):
    params = plan()
    del params[name]
    with pytest.raises(LoopModelError, match=f"lack {name}"):
        sweep(params)


@pytest.mark.parametrize("name, value", [("lf_r1", 0.0), ("lf_c2", -1e-12), ("lf_c1", np.nan),
                                         ("vco_vlow", 1.0)])
def test_bad_parameter_fails(name, value):
    params = plan()
    params[name] = value
    with pytest.raises(LoopModelError, match=name):
        sweep(params)
