import numpy as np
import pytest

from benches.pllbench.pump import (RAIL_MV, MeasurementError, compliance_name, derive, lock_line,
                                   pump_currents, read_currents, read_transfer, sweep_points)

UA = 1e-6
NS = 1e-9
FC = 1e-15
PERIOD = 1 / 96e6
VDD = 1.2


# STATIC CURRENTS

def low_share(mv):
    """Sink side near vss in the synthetic sweep: straight from the rail to the window's end."""
    return min(mv / 300, 1.0)


def high_share(mv):
    """Source side near vdd: a different shape, so that swapped sides show."""
    return min(mv / 300, 1.0) ** 0.5


def sweep_log(up=88 * UA, down=86 * UA, bleed=8 * UA, rail_up=0.0):
    """Ammeters read the current into each pump: bleed when idle, bleed - up, bleed + down. Up
    falls toward vdd, down and the bleed toward vss; rail_up is the up current at vdd itself."""
    points = {"mid": (1.0, 1.0)}
    for mv in RAIL_MV:
        points[f"low{mv}"] = (1.0, low_share(mv))
        points[f"high{mv}"] = (high_share(mv), 1.0)
    lines = ["Circuit: piafrac pump currents from rail to rail", ""]
    for label, (source, sink) in points.items():
        up_here = rail_up if label == "high0" else up * source
        lines.append(f"idle_{label}            =  {bleed * sink:.6e}")
        lines.append(f"up_{label}              =  {bleed * sink - up_here:.6e}")
        lines.append(f"dn_{label}              =  {(bleed + down) * sink:.6e}")
    return "\n".join(lines) + "\n"


def test_currents_come_out_with_their_signs():
    result = pump_currents(read_currents(sweep_log(), VDD))
    assert result["cp_up_a"] == pytest.approx(88 * UA)
    assert result["cp_dn_a"] == pytest.approx(86 * UA)
    assert result["cp_bleed_a"] == pytest.approx(8 * UA)
    assert result["up_low_a"] == pytest.approx(88 * UA)
    assert result["dn_high_a"] == pytest.approx(86 * UA)
    assert result["bleed_low_a"] == pytest.approx(8 * UA)


def test_up_and_down_are_not_swapped():
    result = pump_currents(read_currents(sweep_log(up=80 * UA, down=90 * UA), VDD))
    assert result["cp_up_a"] == pytest.approx(80 * UA)
    assert result["cp_dn_a"] == pytest.approx(90 * UA)


def test_compliance_points_fall_toward_their_own_rail():
    result = pump_currents(read_currents(sweep_log(up=80 * UA, down=90 * UA), VDD))
    assert result[compliance_name("up", "high", 50)] == pytest.approx(80 * UA * high_share(50))
    assert result[compliance_name("up", "low", 50)] == pytest.approx(80 * UA)
    assert result[compliance_name("dn", "low", 100)] == pytest.approx(90 * UA / 3)
    assert result[compliance_name("dn", "high", 100)] == pytest.approx(90 * UA)
    assert result[compliance_name("bleed", "low", 150)] == pytest.approx(4 * UA)
    assert result[compliance_name("bleed", "high", 0)] == pytest.approx(8 * UA)
    assert result[compliance_name("up", "high", 0)] == 0.0


def test_sweep_points_sit_from_each_rail():
    points = sweep_points(1.14)
    assert points["mid"] == pytest.approx(0.57)
    assert points["low50"] == pytest.approx(0.05)
    assert points["high50"] == pytest.approx(1.09)
    assert points["high0"] == pytest.approx(1.14)


def test_small_reverse_current_at_the_rail_passes_and_a_large_one_fails():
    pump_currents(read_currents(sweep_log(rail_up=-1 * UA), VDD))
    with pytest.raises(MeasurementError, match="cp_up_high_0mv_a"):
        pump_currents(read_currents(sweep_log(rail_up=-5 * UA), VDD))


def test_a_pump_that_sources_on_down_fails():
    with pytest.raises(MeasurementError, match="cp_dn_a"):
        pump_currents(read_currents(sweep_log(down=-10 * UA), VDD))


def test_missing_or_garbled_measure_fails():
    log = sweep_log()
    with pytest.raises(MeasurementError, match="up_high50"):
        read_currents(log.replace("up_high50 ", "up_hihg50 "), VDD)
    with pytest.raises(MeasurementError, match="dn_low100"):
        read_currents("\n".join(line for line in log.splitlines() if not line.startswith("dn_low100 ")), VDD)
    garbled = "\n".join("dn_mid = failed" if line.startswith("dn_mid") else line
                         for line in log.splitlines())
    with pytest.raises(MeasurementError, match="not a number"):
        read_currents(garbled, VDD)


def test_current_deck_sweeps_from_rail_to_rail():
    from benches.pllbench.pump import current_deck
    deck = current_deck("h.spice", "n.spice", 1.14)
    assert ".dc vout 0 1.1450 0.0050" in deck
    assert ".meas dc up_high50 find i(vup) at=1.0900" in deck
    assert ".meas dc idle_low0 find i(vidle) at=0.0000" in deck


# TRANSFER RUNS

def transfer_log(lags, charges, lead=2.5 * NS):
    lines = ["Circuit: piafrac pump and detector transfer curve"]
    for k, (lag, charge) in enumerate(zip(lags, charges)):
        lines.append(f"transfer {k} {lag:.6e} {charge:.6e} 0 {lag + 0.29 * NS:.6e} 2.9E-10 3.01E-09")
        if lag <= -3 * NS:
            lines.append(f"lead {k} {lead:.6e}")
    return "\n".join(lines) + "\n"


LAGS = np.array([-4, -3, 0, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35, 4]) * NS


def linear_charges(slope=86.5 * UA, balance=0.95 * NS):
    return slope * (LAGS - balance)


def test_transfer_lines_parse_in_run_order():
    records = read_transfer(transfer_log(LAGS, linear_charges()), LAGS.size)
    assert [r["lag"] for r in records] == pytest.approx(LAGS)
    assert records[0]["lead"] == pytest.approx(2.5 * NS)
    assert "lead" not in records[2]
    assert records[5]["sample"] == pytest.approx(3.01 * NS)


def test_missing_duplicated_or_garbled_transfer_line_fails():
    log = transfer_log(LAGS, linear_charges())
    lines = log.splitlines()
    with pytest.raises(MeasurementError, match="no transfer line for runs \\[4\\]"):
        read_transfer("\n".join(line for line in lines if not line.startswith("transfer 4 ")),
                      LAGS.size)
    with pytest.raises(MeasurementError, match="twice"):
        read_transfer(log + lines[3] + "\n", LAGS.size)
    with pytest.raises(MeasurementError, match="garbled"):
        read_transfer(log.replace("transfer 6 ", "transfer 6 1 "), LAGS.size)
    garbled = [line.replace(" 0 ", " failed ") if line.startswith("transfer 7 ") else line
               for line in lines]
    with pytest.raises(MeasurementError, match="not a number"):
        read_transfer("\n".join(garbled), LAGS.size)


def currents(up=88 * UA, down=88 * UA, bleed=8 * UA):
    return {"cp_up_a": up, "cp_dn_a": down, "cp_bleed_a": bleed}


def test_slope_offset_and_model_charge_of_a_linear_pump():
    records = read_transfer(transfer_log(LAGS, linear_charges()), LAGS.size)
    result = derive(currents(), records, VDD)
    assert result["slope_lock_a"] == pytest.approx(86.5 * UA, rel=1e-5)
    assert result["static_offset_s"] == pytest.approx(0.95 * NS, abs=0.01e-12)
    assert result["pfd_reset_s"] == pytest.approx(0.29 * NS)
    assert result["lockerr_lead_s"] == pytest.approx(2.5 * NS)
    # Model at the balance: 88 uA * (0.95 + 0.29) ns - 88 uA * 0.29 ns - 8 uA * T + q = 0
    expected = 8 * UA * PERIOD - 88 * UA * 0.95 * NS
    assert result["cp_q_offset_c"] == pytest.approx(expected, abs=1e-3 * FC)
    assert expected < 0


def test_model_charge_follows_a_pump_mismatch_in_both_directions():
    records = read_transfer(transfer_log(LAGS, linear_charges()), LAGS.size)
    high = derive(currents(up=90 * UA), records, VDD)["cp_q_offset_c"]
    low = derive(currents(down=90 * UA), records, VDD)["cp_q_offset_c"]
    assert high == pytest.approx(8 * UA * PERIOD - 90 * UA * 1.24 * NS + 88 * UA * 0.29 * NS)
    assert low == pytest.approx(8 * UA * PERIOD - 88 * UA * 1.24 * NS + 90 * UA * 0.29 * NS)


def test_falling_transfer_curve_fails():
    records = read_transfer(transfer_log(LAGS, -linear_charges()), LAGS.size)
    with pytest.raises(MeasurementError, match="does not rise"):
        derive(currents(), records, VDD)


def test_balance_outside_the_lock_runs_fails():
    records = read_transfer(transfer_log(LAGS, linear_charges(balance=2 * NS)), LAGS.size)
    with pytest.raises(MeasurementError, match="outside the lock runs"):
        derive(currents(), records, VDD)


# LOCK RUNS ALONE

def test_lock_line_of_the_lock_runs_alone_matches_the_whole_curve():
    near = (LAGS > 0.45 * NS) & (LAGS < 1.45 * NS)
    whole = derive(currents(), read_transfer(transfer_log(LAGS, linear_charges()), LAGS.size), VDD)
    records = read_transfer(transfer_log(LAGS[near], linear_charges()[near]), int(near.sum()))
    slope, static, residual, reset = lock_line(records)
    assert slope == pytest.approx(86.5 * UA, rel=1e-5) == pytest.approx(whole["slope_lock_a"])
    assert static == pytest.approx(0.95 * NS, abs=0.01e-12)
    assert reset == pytest.approx(0.29 * NS) == pytest.approx(whole["pfd_reset_s"])
    assert residual == pytest.approx(0, abs=1e-3 * FC)
    with pytest.raises(MeasurementError, match="does not rise"):
        lock_line(read_transfer(transfer_log(LAGS[near], -linear_charges()[near]), int(near.sum())))
    with pytest.raises(MeasurementError, match="need 3"):
        lock_line(records[:2])


def test_measure_lock_runs_the_lock_lags_alone(monkeypatch, tmp_path):
    from benches.pllbench import pump
    lags = np.array(pump.LOCK_LAGS)
    decks = {}

    def fake_run(deck, work, name):
        decks[name] = deck
        if name == "currents":
            return sweep_log(up=88 * UA, down=86 * UA)
        return transfer_log(lags, 86.5 * UA * (lags - 0.95 * NS))
    monkeypatch.setattr(pump, "run", fake_run)
    result = pump.measure_lock("h", "n", VDD, tmp_path)
    assert "foreach source " + " ".join(f"{lag * 1e9:.4f}" for lag in lags) in decks["transfer"]
    assert result["slope_lock_a"] == pytest.approx(86.5 * UA, rel=1e-5)
    assert result["static_offset_s"] == pytest.approx(0.95 * NS, abs=0.01e-12)
    assert result["cp_up_a"] == pytest.approx(88 * UA) and result["cp_dn_a"] == pytest.approx(86 * UA)
    # the model's charge at the balance, as derive() gives it from the whole curve
    up, down, bleed = (result[name] for name in ("cp_up_a", "cp_dn_a", "cp_bleed_a"))
    reset = result["pfd_reset_s"]
    assert result["cp_q_offset_c"] == pytest.approx(bleed * PERIOD - up * (0.95 * NS + reset) + down * reset,
                                                    abs=1e-3 * FC)
    assert result["transfer_lag_s"] == pytest.approx(list(lags), abs=1e-15)
    assert len(result["transfer_charge_c"]) == lags.size
    monkeypatch.setattr(pump, "run", lambda deck, work, name: sweep_log() if name == "currents" else "")
    with pytest.raises(MeasurementError, match="no transfer line"):
        pump.measure_lock("h", "n", VDD, tmp_path)
