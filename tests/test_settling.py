import numpy as np
import pytest

from benches.pllbench.phase import MeasurementError
from benches.pllbench.settling import first_entry, settle_time, window_means

T_REF = 1 / 96e6
BAND = 25e3
US = 1e-6


def cycle_means(t, rate, amplitude, t_command):
    """Exact mean over each reference cycle of amplitude * exp(rate * (t - t_command)) after the
    command and zero before it. rate may be complex, in which case the real part is taken."""
    t = np.asarray(t)
    start = np.concatenate(([t[0] - T_REF], t[:-1]))
    low = np.maximum(start, t_command) - t_command
    high = np.maximum(t, t_command) - t_command
    integral = amplitude * (np.exp(rate * high) - np.exp(rate * low)) / rate
    return np.real(integral) / (t - start)


def ringing(t_command=2 * US, length=60 * US, old_channel=-40e6):
    """15 MHz residual ringing at a 1.5 us period and decaying over 2 us, after a hop from a channel
    40 MHz below."""
    t = np.arange(round(length / T_REF)) * T_REF
    rate = -1 / (2 * US) + 2j * np.pi / (1.5 * US)
    f_err = cycle_means(t, rate, 15e6, t_command)
    f_err[t <= t_command] = old_channel
    return t, f_err, t_command


def brute_force(t, f_err, t_command, per_window=96):
    ends = []
    for k in range(per_window, t.size):
        if t[k] > t_command and abs(np.mean(f_err[k - per_window + 1:k + 1])) > BAND:
            ends.append(t[k])
    return ends[-1] - t_command


# RINGING

def test_ringing_reads_the_late_crossing_not_the_first_entry():
    t, f_err, t_command = ringing()
    settled = settle_time(t, f_err, t_command)
    entry = first_entry(t, f_err, t_command)

    # the average first passes through the band within 2 us, yet leaves it again for 10 us
    assert entry < 2 * US
    assert settled > 5 * entry
    assert brute_force(t, f_err, t_command) <= settled <= brute_force(t, f_err, t_command) + T_REF

    # the window mean is bounded by A exp(-s/tau) |1 - exp(-p W)| / (|p| W) and meets that bound
    # once every half period, so the last crossing lies within half a period before it reaches 25 kHz
    rate = -1 / (2 * US) + 2j * np.pi / (1.5 * US)
    gain = abs(1 - np.exp(-rate * US)) / (abs(rate) * US)
    envelope_crossing = 2 * US * np.log(15e6 * gain / BAND)
    assert envelope_crossing - 0.75 * US < settled <= envelope_crossing


def test_sign_swapped_error_settles_at_the_same_time():
    t, f_err, t_command = ringing()
    assert settle_time(t, -f_err, t_command) == pytest.approx(settle_time(t, f_err, t_command), abs=1e-15)
    assert first_entry(t, -f_err, t_command) == pytest.approx(first_entry(t, f_err, t_command), abs=1e-15)


# EXPONENTIAL DECAY

@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_decay_crosses_at_its_closed_form(sign):
    tau, amplitude, t_command = 2 * US, 10e6, 3 * US
    jitter = 1e-12 * np.sin(np.arange(round(60 * US / T_REF)))
    t = np.arange(jitter.size) * T_REF + jitter
    f_err = sign * cycle_means(t, -1 / tau, amplitude, t_command)

    # mean over (T - W, T] of A exp(-s / tau) is A tau (exp(W / tau) - 1) exp(-T / tau) / W
    expected = tau * np.log(amplitude * tau * (np.exp(US / tau) - 1) / (US * BAND))
    assert expected == pytest.approx(12.504e-6, abs=1e-9)
    assert settle_time(t, f_err, t_command) == pytest.approx(expected, abs=2e-9)


# RUN LENGTH

def test_run_must_go_on_40_us_past_settling():
    t, f_err, t_command = ringing(length=70 * US)
    settled = settle_time(t, f_err, t_command)

    keep = t <= t_command + settled + 41 * US
    assert settle_time(t[keep], f_err[keep], t_command) == pytest.approx(settled, abs=1e-15)

    keep = t <= t_command + settled + 39 * US
    with pytest.raises(MeasurementError, match="short of the 40 us"):
        settle_time(t[keep], f_err[keep], t_command)


def test_run_that_never_settles_fails():
    t = np.arange(6000) * T_REF
    f_err = 1e6 * np.exp(-t / (20 * US))
    with pytest.raises(MeasurementError, match="still outside"):
        settle_time(t, f_err, 0.0)


@pytest.mark.parametrize("level", [0.0, 24e3, -24e3])
def test_run_that_never_leaves_the_band_settles_at_the_command(level):
    t = np.arange(6000) * T_REF
    f_err = np.full(t.size, level) + 500 * np.sin(t * 3e6)
    assert settle_time(t, f_err, 5 * US) == 0.0
    assert first_entry(t, f_err, 5 * US) == 0.0


def test_window_mean_of_a_constant_and_a_ramp():
    t = 1e-6 + np.arange(300) * T_REF
    means = window_means(t, np.full(300, 7e3))
    assert means.end[0] == pytest.approx(t[96])
    assert means.mean == pytest.approx(np.full(300 - 96, 7e3), rel=1e-12)

    means = window_means(t, np.arange(300.0))
    assert means.mean == pytest.approx(np.arange(96, 300) - 47.5, rel=1e-12)


# GARBLED INPUT

def garbled(case):
    t, f_err, t_command = ringing()
    if case == "not finite error":
        f_err[500] = np.nan
    elif case == "not finite time":
        t[500] = np.inf
    elif case == "unsorted":
        t[[500, 501]] = t[[501, 500]]
    elif case == "lengths":
        f_err = f_err[:-1]
    elif case == "few samples":
        t, f_err = t[:50], f_err[:50]
    elif case == "missing sample":
        t, f_err = np.delete(t, 500), np.delete(f_err, 500)
    elif case == "two columns":
        t, f_err = np.stack([t, t]), np.stack([f_err, f_err])
    elif case == "command outside":
        t_command = t[-1] + US
    elif case == "command not finite":
        t_command = np.nan
    return t, f_err, t_command


@pytest.mark.parametrize("case", ["not finite error", "not finite time", "unsorted", "lengths",
                                  "few samples", "missing sample", "two columns", "command outside",
                                  "command not finite"])
def test_garbled_input_fails(case):
    t, f_err, t_command = garbled(case)
    with pytest.raises(MeasurementError):
        settle_time(t, f_err, t_command)
    with pytest.raises(MeasurementError):
        first_entry(t, f_err, t_command)
