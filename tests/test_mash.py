import shutil
import subprocess
from pathlib import Path

import pytest

from benches.pllbench import mash

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mash_tb"
CHANNEL19 = (25, 436907)
RATIO19 = 2440 / 96                    # 25.416667

TESTBENCH = r"""
#include <cstdio>
#include <cstdlib>
#include "Vmash111.h"
#include "verilated.h"

int main(int argc, char **argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: mash_tb integer fraction clocks\n");
        return 2;
    }
    VerilatedContext context;
    Vmash111 top{&context};
    top.integer_part = std::atoi(argv[1]);
    top.fraction = std::atoi(argv[2]);
    const int clocks = std::atoi(argv[3]);

    // reset
    top.en = 1;
    top.clk = 0;
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    for (int k = 0; k < 3; ++k) {
        top.clk = 1;
        top.eval();
        top.clk = 0;
        top.eval();
    }
    top.rst_n = 1;
    top.eval();

    // run
    for (int k = 0; k < clocks; ++k) {
        top.clk = 1;
        top.eval();
        std::printf("%d\n", top.p);
        top.clk = 0;
        top.eval();
    }
    top.final();
    return 0;
}
"""


@pytest.fixture(scope="module")
def rtl_binary():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the RTL cannot be compared with the model")
    BUILD.mkdir(parents=True, exist_ok=True)
    source = BUILD / "mash_tb.cpp"
    source.write_text(TESTBENCH)
    command = ["verilator", "--cc", "--exe", "--build", "-Wall", "--top-module", "mash111",
               "--Mdir", str(BUILD / "obj"), "-o", "mash_tb",
               str(ROOT / "rtl" / "mash111.sv"), str(source)]
    result = subprocess.run(command, capture_output=True, text=True)
    binary = BUILD / "obj" / "mash_tb"
    if result.returncode != 0 or not binary.exists():
        pytest.fail("Verilator build of mash111 failed:\n" + result.stdout[-2000:]
                    + result.stderr[-2000:])
    return binary


def rtl_sequence(binary, integer, fraction, clocks):
    result = subprocess.run([str(binary), str(integer), str(fraction), str(clocks)],
                            capture_output=True, text=True, check=True)
    return [int(line) for line in result.stdout.split()]


# CHANNEL WORDS

def test_channel_words():
    assert mash.channel_word(0) == (25, 21845)
    assert mash.channel_word(19) == CHANNEL19
    assert mash.channel_word(39) == (25, 873813)


def test_channel_outside_band_is_refused():
    with pytest.raises(ValueError):
        mash.channel_word(40)
    with pytest.raises(ValueError):
        mash.channel_word(-1)


# MODEL

def test_mean_ratio_channel19():
    assert mash.mean_ratio(*CHANNEL19, 4096) == pytest.approx(RATIO19, abs=1e-3)


@pytest.mark.parametrize("fraction, expected", [(0, 25.0), (1 << 18, 25.25), (1 << 19, 25.5),
                                                (3 << 18, 25.75)])
def test_mean_ratio_known_fractions(fraction, expected):
    assert mash.mean_ratio(25, fraction, 4096) == pytest.approx(expected, abs=1e-3)


def test_cancellation_leaves_third_difference_of_last_stage():
    # M y[n] = x[n-2] - (s3[n] - 3 s3[n-1] + 3 s3[n-2] - s3[n-3]), where x is the
    # first-stage input with its dither bit and s3 the last accumulator.
    integer, fraction = CHANNEL19
    modulator = mash.Mash111()
    drives, states, outputs = [], [], []
    for _ in range(3000):
        drives.append(modulator.fraction_q + (modulator.lfsr & 1) if modulator.enable_q else 0)
        outputs.append(modulator.clock(integer, fraction))
        states.append(modulator.sums[2])
    for n in range(3, len(outputs) - 1):
        shaped = states[n] - 3 * states[n - 1] + 3 * states[n - 2] - states[n - 3]
        assert mash.MODULUS * (16 + outputs[n + 1] - integer) == drives[n - 2] - shaped, n


def test_accumulated_phase_stays_bounded():
    # Third-order shaping leaves the running sum of the ratio error inside a few
    # VCO cycles, while a wrong cancellation term makes it wander.
    integer, fraction = CHANNEL19
    exact = integer + (fraction + 0.5) / mash.MODULUS
    values = mash.sequence(integer, fraction, 50000)[mash.LATENCY:]
    phase, extreme = 0.0, 0.0
    for p in values:
        phase += 16 + p - exact
        extreme = max(extreme, abs(phase))
    assert extreme < 4


def test_dither_breaks_short_cycles():
    # Without dither a zero fraction gives a constant 25 and a half gives a
    # period of a few clocks.
    still = mash.sequence(25, 0, 4096)[mash.LATENCY:]
    assert len(set(still)) > 1
    half = mash.sequence(25, 1 << 19, 4096)[mash.LATENCY:]
    for period in range(1, 257):
        assert any(half[k] != half[k + period] for k in range(len(half) - period)), period


def test_ratio_range_over_all_channels():
    for channel in range(mash.CHANNELS):
        ratios = {16 + p for p in mash.sequence(*mash.channel_word(channel), 30000)}
        assert min(ratios) >= 21 and max(ratios) <= 29, channel


def test_first_outputs_idle_at_25():
    values = mash.sequence(*CHANNEL19, 20)
    assert values[:mash.LATENCY] == [9] * mash.LATENCY
    assert len(set(values[mash.LATENCY:])) > 1


def test_disable_restarts_sequence():
    modulator = mash.Mash111()
    first = [modulator.clock(*CHANNEL19) for _ in range(300)]
    idle = [modulator.clock(*CHANNEL19, enable=False) for _ in range(10)]
    again = [modulator.clock(*CHANNEL19) for _ in range(300)]
    assert idle[-5:] == [9] * 5
    assert again == first


def test_out_of_range_integer_is_clamped():
    assert set(mash.sequence(2, 1 << 19, 200)[mash.LATENCY:]) == {0}
    high = set(mash.sequence(31, 1 << 19, 200)[mash.LATENCY:])
    assert 15 in high and min(high) >= 12


def test_bad_word_is_refused():
    modulator = mash.Mash111()
    with pytest.raises(ValueError):
        modulator.clock(25, mash.MODULUS)
    with pytest.raises(ValueError):
        modulator.clock(32, 0)


# D_COSIM NETLIST

def test_cosim_inputs_spell_the_word_msb_first():
    inputs = mash.cosim_inputs(*CHANNEL19).strip("[]").split()
    assert inputs[:3] == ["mash_clk", "mash_rst_n", "mash_one"]
    bits = "".join("1" if net == "mash_one" else "0" for net in inputs[3:])
    assert bits == "11001" + "01101010101010101011"


def test_cosim_inputs_refuse_bad_word():
    with pytest.raises(ValueError):
        mash.cosim_inputs(25, mash.MODULUS)
    with pytest.raises(ValueError):
        mash.cosim_inputs(32, 0)


def test_cosim_block_needs_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        mash.cosim_block(*CHANNEL19, 1.2, library=tmp_path / "missing.so")
    library = tmp_path / "mash111_cosim.so"
    library.write_bytes(b"")
    block = mash.cosim_block(*CHANNEL19, 1.2, library=library)
    assert f'simulation="{library}"' in block
    assert sum(f"xmash{bit} p{bit} " in block for bit in range(4)) == 4


# RTL AGAINST MODEL

@pytest.mark.parametrize("channel", [0, 19, 39])
def test_rtl_matches_model(rtl_binary, channel):
    integer, fraction = mash.channel_word(channel)
    expected = mash.sequence(integer, fraction, 2000)
    assert rtl_sequence(rtl_binary, integer, fraction, 2000) == expected
