import numpy as np
import pytest

from benches.pllbench import fit, loopdeck
from benches.pllbench.loopbench import (FIT_SPAN, PULSE_LEAD, REFERENCE_BUFFER_DELAY, block_powers,
                                        first_edge, lock_point, loop_divider_delay, model_error,
                                        model_params, model_start, read_step, reference_start, run_cost,
                                        settling_start)
from benches.pllbench.loopdeck import DeckError, Meter, metered_levels, port_meter
from benches.pllbench.phase import MeasurementError

REF_PERIOD = 1 / 96e6
N_AVG = 25 + 436907 / 2**20


def step_file(path, ratios, lag=1.2e-9, header=True):
    """Rows as Vtb_step writes them, for a divider whose VCO runs at exactly n_avg times the
    reference, so the corrected error is the lag throughout."""
    t_ref = 12e-9 + REF_PERIOD * np.arange(len(ratios))
    counts = np.concatenate(([0], np.cumsum(ratios)))[:len(ratios)]
    t_div = t_ref[0] + lag + counts * REF_PERIOD / N_AVG
    lines = ["# t_ref_s t_div_s ratio vtune"] if header else []
    lines += [f"{a:.15e} {b:.15e} {r} 0.612345678" for a, b, r in zip(t_ref, t_div, ratios)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ratios(count=48):
    pattern = [25, 26, 24, 27, 25, 25, 26, 25, 25, 26, 25, 26]
    return np.resize(pattern, count)


def test_model_error_of_a_steady_divider(tmp_path):
    sequence = ratios()
    step = read_step(step_file(tmp_path / "step.txt", sequence))
    error = model_error(step, N_AVG)
    raw = step["t_div"] - step["t_ref"]
    assert np.ptp(raw) > 100e-12
    assert error == pytest.approx(np.full(sequence.size, 1.2e-9), abs=1e-15)


def test_model_error_sign_follows_the_divider(tmp_path):
    late = model_error(read_step(step_file(tmp_path / "late.txt", ratios(), lag=1.5e-9)), N_AVG)
    early = model_error(read_step(step_file(tmp_path / "early.txt", ratios(), lag=-0.5e-9)), N_AVG)
    assert np.mean(late) == pytest.approx(1.5e-9, abs=1e-15)
    assert np.mean(early) == pytest.approx(-0.5e-9, abs=1e-15)


@pytest.mark.parametrize("case", ["missing", "columns", "word", "short", "nan"])
def test_garbled_step_file_fails(tmp_path, case):
    path = step_file(tmp_path / "step.txt", ratios())
    lines = path.read_text().splitlines()
    if case == "missing":
        path = tmp_path / "none.txt"
    elif case == "columns":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif case == "word":
        lines[5] = lines[5].replace("0.612345678", "vtune")
    elif case == "short":
        lines = lines[:2]
    else:
        lines[5] = lines[5].replace("0.612345678", "nan")
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_step(path)


def test_parameter_file_holds_the_measured_entries(tmp_path):
    pump = {"cp_up_a": 89e-6, "cp_dn_a": 88.5e-6, "cp_bleed_a": 8.1e-6, "cp_q_offset_c": 0.5e-15,
            "pfd_reset_s": 0.29e-9, "lockerr_sample_s": 3.0e-9, "lockerr_lead_s": 2.5e-9,
            "slope_lock_a": 86.5e-6}
    pump |= {name: 80e-6 + 1e-7 * k for k, name in enumerate(fit.PUMP_COMPLIANCE)}
    filter_values = {"lf_r1": 20.1e3, "lf_c1": 99.7e-12, "lf_c2": 5.0e-12, "lf_r3": 8.05e3,
                     "lf_c3": 0.71e-12}
    params = model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)
    fit.write_params(tmp_path / "params.txt", params, leave_out=fit.OPTIONAL)
    read = fit.read_params(tmp_path / "params.txt", leave_out=fit.OPTIONAL)
    # the pump's compliance comes from this corner's sweep; the fall-off and the window are left out
    assert read["cp_up_high_50mv_a"] == pytest.approx(pump["cp_up_high_50mv_a"])
    assert read["cp_bleed_low_0mv_a"] == pytest.approx(pump["cp_bleed_low_0mv_a"])
    assert not set(fit.OPTIONAL) & set(read)
    assert read["vco_f0_7"] == pytest.approx(2.3e9)
    assert read["vco_f1_7"] == pytest.approx(75e6)
    assert read["vco_f2_7"] == pytest.approx(4e6)
    assert read["vco_f0_8"] != pytest.approx(2.3e9)
    assert read["cp_q_offset_c"] == pytest.approx(0.5e-15)
    assert read["div_delay_s"] == pytest.approx(0.31e-9)
    assert read["lf_c1"] == pytest.approx(99.7e-12)
    assert read["vco_vlow"] == pytest.approx(0.3)
    assert read["vco_vhigh"] == pytest.approx(0.9)
    # the lock error's timing, which the step bench does not read, holds the plan's values
    pump.update({"lockerr_sample_s": 4.1e-9, "lockerr_lead_s": 1.1e-9})
    params = model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)
    assert params["lockerr_sample_s"] == pytest.approx(3.0e-9)
    assert params["lockerr_lead_s"] == pytest.approx(2.5e-9)
    # the window comparator is left out: the step bench builds the model without it
    assert not set(fit.WINDOW) & set(params)
    del pump["lockerr_sample_s"], pump["lockerr_lead_s"]
    assert model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)["cp_up_a"] == pytest.approx(89e-6)
    del pump["cp_q_offset_c"]
    with pytest.raises(KeyError):
        model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)
    pump["cp_q_offset_c"] = 0.5e-15
    del pump["cp_dn_low_50mv_a"]
    with pytest.raises(KeyError):
        model_params((2.3e9, 75e6, 4e6), 7, pump, 0.31e-9, filter_values, 1.2)


# MODEL'S OWN LOCK POINT

CHANNEL_HZ = 2440e6
BAND = (2440e6 - 0.6 * 62e6 - 0.6 ** 2 * 8e6, 62e6, 8e6)   # the channel at 0.6 V


def test_model_starts_where_its_own_band_gives_the_channel():
    assert model_start(BAND, CHANNEL_HZ, 1.2, 0.6) == pytest.approx(0.6, abs=1e-9)
    # a model VCO 1 MHz slow starts about 1 MHz / Kvco higher, at its own lock point
    slow = (BAND[0] - 1e6, BAND[1], BAND[2])
    start = model_start(slow, CHANNEL_HZ, 1.2, 0.6)
    assert np.polynomial.polynomial.polyval(start, slow) == pytest.approx(CHANNEL_HZ, abs=1.0)
    assert start - 0.6 == pytest.approx(1e6 / (62e6 + 2 * 8e6 * 0.6), rel=0.02)
    fast = (BAND[0] + 1e6, BAND[1], BAND[2])
    assert model_start(fast, CHANNEL_HZ, 1.2, 0.6) < 0.6
    # the guess (the transistors' lock point) does not move it
    assert model_start(slow, CHANNEL_HZ, 1.2, 0.35) == pytest.approx(start, abs=1e-12)


def test_model_start_takes_the_rising_root_in_the_window():
    # f = f_ch + k (v - 0.5)(v - 1.1) rises only above 0.8 V and reaches the channel at 1.1 V,
    # outside the window, and falls through it at 0.5 V
    k = 100e6
    curve = (CHANNEL_HZ + k * 0.55, -k * 1.6, k)
    with pytest.raises(MeasurementError):
        model_start(curve, CHANNEL_HZ, 1.2, 0.5)
    with pytest.raises(MeasurementError):
        model_start((2.0e9, 62e6, 0.0), CHANNEL_HZ, 1.2, 0.6)
    with pytest.raises(MeasurementError):
        model_start((np.nan, 62e6, 0.0), CHANNEL_HZ, 1.2, 0.6)
    assert model_start((CHANNEL_HZ - 0.6 * 62e6, 62e6, 0.0), CHANNEL_HZ, 1.2, 0.6) == pytest.approx(0.6)


def test_run_cost_takes_the_process_cpu_and_the_logged_steps():
    log = "No. of Data Rows : 54123\n\nTransient analysis time = 1843.25\n"
    cost = run_cost(log, 843.25)
    assert cost.steps == 54123
    assert cost.minutes == pytest.approx(843.25 / 60)
    assert cost.ms_per_step == pytest.approx(843.25e3 / 54123)
    assert run_cost(log, 2 * 843.25).ms_per_step == pytest.approx(2 * 843.25e3 / 54123)


@pytest.mark.parametrize("log", ["Transient analysis time = 843.25\n",
                                 "No. of Data Rows : many\nTransient analysis time = 843.25\n",
                                 "No. of Data Rows : 1\nTransient analysis time = 843.25\n"])
def test_missing_or_garbled_step_count_fails(log):
    with pytest.raises(MeasurementError):
        run_cost(log, 843.25)


@pytest.mark.parametrize("cpu_s", [0.0, -1.0, float("nan")])
def test_a_run_without_cpu_time_fails(cpu_s):
    with pytest.raises(MeasurementError):
        run_cost("No. of Data Rows : 54123\n", cpu_s)


# POWER BY BLOCK
TOP = """.subckt top a b vdd vss
xm a b vdd vss middle
xl a vdd_other vdd vss leaf
vsense b c 0
.ends top
"""
MIDDLE = """.subckt middle a b vdd vss
X0 a b vdd vss leaf
X1 b vdd vdd vss leaf w=2
.ends middle
"""


def test_every_leaf_gets_its_own_supply_meter():
    text, meters = metered_levels([TOP, MIDDLE], top="top", prefix="xtop", leaves=("leaf",))
    assert meters == [Meter("i(v.xtop.xm.vsupply_x0)", "leaf", "xtop.xm.x0"),
                      Meter("i(v.xtop.xm.vsupply_x1)", "leaf", "xtop.xm.x1"),
                      Meter("i(v.xtop.vsupply_xl)", "leaf", "xtop.xl")]
    lines = text.splitlines()
    # only the supply moves: a signal port tied to vdd stays, and so do parameters
    assert "X1 b vdd vdd_x1 vss leaf w=2" in lines
    assert "xl a vdd_other vdd_xl vss leaf" in lines
    assert "vsupply_x0 vdd vdd_x0 0" in lines
    # upper levels keep their own supply and their other lines
    assert "xm a b vdd vss middle" in lines and "vsense b c 0" in lines
    assert text.count(".subckt") == 2 and text.count(".ends") == 2


@pytest.mark.parametrize("case", ["unknown cell", "no ends", "supply", "no top"])
def test_a_hierarchy_that_cannot_be_metered_fails(case):
    top, middle = TOP, MIDDLE
    if case == "unknown cell":
        middle = middle.replace("X0 a b vdd vss leaf", "X0 a b vdd vss stranger")
    elif case == "no ends":
        middle = middle.replace(".ends middle\n", "")
    elif case == "supply":
        middle = middle.replace("X0 a b vdd vss leaf", "X0 a b vss vdd leaf")
    with pytest.raises(DeckError):
        metered_levels([top, middle], top="nothing" if case == "no top" else "top", prefix="xtop",
                       leaves=("leaf",))


# PUMP METER
PARENT = """.subckt parent in out vdd vss
xs in net vdd vss source
xl net out vdd vss load
.ends parent
"""
SOURCE = """.subckt source a drive vdd vss
x0 a drive vdd vss leaf
.ends source
"""


def test_the_port_meter_parts_the_port_from_its_net():
    texts = port_meter([PARENT, SOURCE], "parent", "source", "drive", "vdrive")
    lines = "\n".join(texts).splitlines()
    index = lines.index("xs in drive vdd vss source")
    # the source's first node is the port, so its current is the one that leaves the port
    assert lines[index + 1] == "vdrive drive net 0"
    assert "xl net out vdd vss load" in lines
    assert "\n".join(texts).count("vdrive") == 1
    assert texts[1] == SOURCE.rstrip("\n")


@pytest.mark.parametrize("case", ["no instance", "two instances", "no port", "node in use", "short line",
                                  "no parent"])
def test_a_port_that_cannot_be_metered_fails(case):
    parent, port = PARENT, "drive"
    if case == "no instance":
        parent = parent.replace("xs in net vdd vss source", "xs in net vdd vss load")
    elif case == "two instances":
        parent = parent.replace("xl net out vdd vss load", "xl net out vdd vss source")
    elif case == "no port":
        port = "sense"
    elif case == "node in use":
        parent = parent.replace("xl net out", "xl net drive")
    elif case == "short line":
        parent = parent.replace("xs in net vdd vss source", "xs in net vss source")
    with pytest.raises(DeckError):
        port_meter([parent, SOURCE], "nothing" if case == "no parent" else "parent", "source", port,
                   "vdrive")


def test_the_pll_cell_joins_pump_and_filter_and_the_deck_meters_the_pump():
    pll = (loopdeck.ROOT / "circuits" / "pll.sp").read_text().splitlines()
    assert "xfront ref div en preset cp ib_vco ib_div ib_win lockerr vdd vss pllfront" in pll
    lines = loopdeck.pll_levels()[0].splitlines()
    index = lines.index("xfront ref div en preset pump ib_vco ib_div ib_win lockerr vdd vss pllfront")
    assert lines[index + 1] == f"{loopdeck.PUMP_METER} pump cp 0"
    assert "xlf cp vtune c1 preset vdd_xlf vss loopfilter" in lines
    assert loopdeck.PUMP_CURRENT == "i(v.xpll.vpump)" and loopdeck.PUMP_CURRENT in loopdeck.SAVED.split()


def test_the_pll_cell_meters_each_leaf_once():
    text, meters = loopdeck.pll_levels()
    paths = [meter.path for meter in meters]
    assert len(paths) == len(set(paths)) == 15
    assert sorted({meter.block for meter in meters}) == sorted(loopdeck.LEAVES)
    assert [meter.block for meter in meters].count("tspc23") == 3
    assert text.count("vsupply_") == 15


def power_trace(currents, vdd=1.2):
    time = np.linspace(0, 100e-9, 201)
    trace = {"time": time}
    for name, current in currents.items():
        trace[name] = np.full(time.size, current)
    return trace


METERS = [Meter("i(v.a)", "vco_core", "x.a"), Meter("i(v.b)", "tspc23", "x.b"),
          Meter("i(v.c)", "tspc23", "x.c")]


def test_block_power_sums_instances_of_a_cell():
    trace = power_trace({"i(v.a)": 2.0e-3, "i(v.b)": 0.1e-3, "i(v.c)": 0.3e-3})
    powers = block_powers(trace["time"], trace, METERS, 1.2, 10e-9, 90e-9, 1.2 * 2.4e-3)
    assert powers["vco_core"] == pytest.approx(2.4e-3, rel=1e-12)
    assert powers["tspc23"] == pytest.approx(0.48e-3, rel=1e-12)


@pytest.mark.parametrize("case", ["sign", "missing", "double"])
def test_block_power_that_misses_the_supply_fails(case):
    currents = {"i(v.a)": 2.0e-3, "i(v.b)": 0.1e-3, "i(v.c)": 0.3e-3}
    total = 1.2 * 2.4e-3
    if case == "sign":
        currents["i(v.a)"] = -2.0e-3
    elif case == "missing":
        del currents["i(v.c)"]
    else:
        total *= 2
    trace = power_trace(currents)
    with pytest.raises(MeasurementError):
        block_powers(trace["time"], trace, METERS, 1.2, 10e-9, 90e-9, total)


# FIRST DIVIDER EDGE AND LOCK POINT

def write_ascii_raw(path, columns):
    names = list(columns)
    points = len(columns["time"])
    lines = ["Title: first", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{columns[names[0]][k]:.15e}")
        lines += [f"\t{columns[name][k]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def divider_trace(path, first_div, delay, f_vco=2.4e9, divide=25, count=4):
    """Tank crossings every VCO period, divider rising delay after every divide-th one."""
    t = np.arange(0, first_div + count * divide / f_vco + 1e-9, 1e-12)
    tank = np.sin(2 * np.pi * f_vco * t)
    div = np.zeros_like(t)
    for k in range(count):
        rise = first_div + k * divide / f_vco
        div[(t >= rise) & (t < rise + 0.5 * divide / f_vco)] = 1.2
    write_ascii_raw(path, {"time": t, "v(div)": div, "v(tankp)": tank / 2, "v(tankn)": -tank / 2})


def test_first_edge_and_the_loop_divider_delay(tmp_path):
    # the tank rises at whole periods, so a divider edge 100 ps after one reads 100 ps
    period = 1 / 2.4e9
    first = 10 * period + 100e-12
    divider_trace(tmp_path / "first.raw", first, 100e-12)
    assert first_edge(tmp_path / "first.raw", 0.6) == pytest.approx(first, abs=2e-12)
    assert loop_divider_delay(tmp_path / "first.raw", 0.6) == pytest.approx(100e-12, abs=2e-12)


def test_the_delay_follows_the_divider_edge(tmp_path):
    # a later edge reads a longer delay, not the tank's period less it
    divider_trace(tmp_path / "first.raw", 10 / 2.4e9 + 300e-12, 300e-12)
    assert loop_divider_delay(tmp_path / "first.raw", 0.6) == pytest.approx(300e-12, abs=2e-12)


def test_first_edge_needs_one_divider_edge(tmp_path):
    divider_trace(tmp_path / "first.raw", 5e-9, 100e-12, count=1)
    assert first_edge(tmp_path / "first.raw", 0.6) == pytest.approx(5e-9, abs=2e-12)
    divider_trace(tmp_path / "none.raw", 5e-9, 100e-12, count=0)
    with pytest.raises(SystemExit, match="no edge"):
        first_edge(tmp_path / "none.raw", 0.6)


def test_loop_divider_delay_needs_three_divider_edges(tmp_path):
    divider_trace(tmp_path / "first.raw", 5e-9, 100e-12, count=2)
    with pytest.raises(SystemExit, match="2 edges"):
        loop_divider_delay(tmp_path / "first.raw", 0.6)


def test_first_edge_of_a_missing_file_fails(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        first_edge(tmp_path / "first.raw", 0.6)
    with pytest.raises(Exception, match="no such file"):
        loop_divider_delay(tmp_path / "first.raw", 0.6)


def test_lock_point_solves_the_quadratic():
    # f = 2.4 GHz + 60 MHz/V (v - 0.5) + 10 MHz/V^2 (v - 0.5)^2, channel 2.406 GHz
    coefficients = np.array([2.4e9 - 30e6 + 2.5e6, 60e6 - 10e6, 10e6])
    v = lock_point(coefficients, 2.406e9, 0.5)
    assert np.polynomial.polynomial.polyval(v, coefficients) == pytest.approx(2.406e9, abs=1.0)
    assert v == pytest.approx(0.5984, abs=1e-4)
    # below the fit's frequency at the guess the lock point moves down
    assert lock_point(coefficients, 2.394e9, 0.5) < 0.5


def test_settling_start_is_where_the_unshifted_fit_gives_the_channel():
    # the fit through 2,440.0 MHz at the tuned 0.60 V with 65 MHz/V: the channel 0.65 MHz up lies
    # 10 mV above the tune
    coefficients = np.polynomial.polynomial.polyfit([0.55, 0.60, 0.65], [2436.75e6, 2440.0e6, 2443.25e6], 2)
    assert settling_start(coefficients, 2440.65e6, 0.60) == pytest.approx(0.610, abs=1e-6)
    # half the gain puts it twice as far
    half = np.polynomial.polynomial.polyfit([0.55, 0.60, 0.65], [2438.375e6, 2440.0e6, 2441.625e6], 2)
    assert settling_start(half, 2440.65e6, 0.60) == pytest.approx(0.620, abs=1e-6)


@pytest.mark.parametrize("case", ["falling", "outside", "nan"])
def test_settling_start_refuses_a_fit_that_cannot_give_the_channel(case):
    frequencies = {"falling": [2443.25e6, 2440.0e6, 2436.75e6],
                   "outside": [2436.75e6, 2440.0e6, 2443.25e6],
                   "nan": [2436.75e6, float("nan"), 2443.25e6]}[case]
    coefficients = np.polynomial.polynomial.polyfit([0.55, 0.60, 0.65], frequencies, 2)
    # 4 MHz is 62 mV at 65 MHz/V, past the fit's outer points
    channel = 2444.0e6 if case == "outside" else 2440.65e6
    assert FIT_SPAN < 0.062
    with pytest.raises(MeasurementError):
        settling_start(coefficients, channel, 0.60)


def test_loop_deck_solves_with_klu_and_runs_no_noise():
    text = loopdeck.deck("header.spice", "cells.spice", 1.2, 7, 0.69, 19, 50e-9, 4.6e-9, "loop.raw")
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap rshunt=1e10 klu"]
    assert not [line for line in text.lower().splitlines() if line.split()[:1] in ([".noise"], ["noise"])]


def test_loop_deck_restores_the_block_runs_truncation_control_before_it_runs():
    text = loopdeck.deck("header.spice", "cells.spice", 1.2, 7, 0.69, 19, 50e-9, 4.6e-9, "loop.raw")
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    assert "set xtrtol=7" in control
    assert control.index("set xtrtol=7") < control.index("run")


# START OF THE TRANSISTOR RUNS

def test_reference_start_leads_the_first_divider_edge_by_the_estimate():
    source = reference_start(5e-9, 1.6e-9)
    assert source == pytest.approx(5e-9 - 1.6e-9 - REFERENCE_BUFFER_DELAY)
    # the reference edge, after its buffer, precedes the divider edge
    assert source + REFERENCE_BUFFER_DELAY < 5e-9


def test_reference_start_refuses_a_charge_window_before_time_zero():
    # ff, 105 C and 1.14 V once put the first divider edge at 2.151 ns
    with pytest.raises(MeasurementError, match="before the trace starts"):
        reference_start(2.151e-9, 1.6e-9)
    # the least first edge: estimate, phase step and the charge window's lead
    least = 1.6e-9 + 40e-12 + PULSE_LEAD
    reference_start(least + 1e-12, 1.6e-9)
    with pytest.raises(MeasurementError):
        reference_start(least - 1e-12, 1.6e-9)


@pytest.mark.parametrize("edge, estimate", [(float("nan"), 1.6e-9), (5e-9, -1.6e-9), (5e-9, float("inf"))])
def test_reference_start_refuses_garbled_times(edge, estimate):
    with pytest.raises(MeasurementError):
        reference_start(edge, estimate)


def test_divider_hold_closes_from_the_operating_point_until_release():
    lines = loopdeck.divider_hold(3.5e-9, 1.2).splitlines()
    switch = next(line for line in lines if line.startswith("sdivhold"))
    assert switch.split()[1:3] == [loopdeck.HOLD_NODE, "0"]
    control = next(line for line in lines if line.startswith("vdivhold"))
    assert "pwl(0 1.2 3.500000e-09 1.2 3.520000e-09 0)" in control
    model = next(line for line in lines if line.startswith(".model divhold"))
    assert "roff=1e12" in model and "vt=0.6000" in model


def test_divider_hold_needs_a_release_time():
    with pytest.raises(DeckError):
        loopdeck.divider_hold(0.0, 1.2)


def test_every_transistor_deck_holds_the_divider():
    text = loopdeck.deck("header.spice", "cells.spice", 1.2, 8, 0.6, 19, 40e-9, None, "first.raw")
    assert text.count("sdivhold xpll.xmmd.xconv.amp 0 divhold 0 divhold") == 1
    # the held node is the level shifter's inner node, whose inverter drives the divider's clock
    assert "Xconv out0p out0n clk1 vdd vss cml2cmos" in (loopdeck.ROOT / "circuits" / "mmd.sp").read_text()
    assert "XMn out amp vss vss" in (loopdeck.ROOT / "circuits" / "cml2cmos.sp").read_text()


# CHANNEL INPUT

def test_loop_bench_runs_channel_19_unless_told():
    from benches import loop
    assert loop.arguments(["loop"]).channel == 19
    assert loop.arguments(["loop", "--channel", "0"]).channel == 0
    assert loop.arguments(["loop", "--channel", "39"]).channel == 39
    assert loop.arguments(["model"]).channel is None


@pytest.mark.parametrize("argv", [["loop", "--channel", "40"], ["loop", "--channel", "-1"],
                                  ["loop", "--channel", "x"], ["model", "--channel", "0"], [],
                                  ["noise"]])
def test_loop_bench_refuses_a_bad_channel(argv):
    from benches import loop
    with pytest.raises(SystemExit):
        loop.arguments(argv)


def test_ci_runs_channel_19():
    text = (loopdeck.ROOT / "signoff" / "piafrac.toml").read_text()
    assert 'channel = "19"' in text
    assert 'command = "python3 benches/loop.py loop --channel $channel"' in text
