from pathlib import Path

COSIM_LIBRARY = Path(__file__).resolve().parents[2] / "build" / "cosim" / "mash111_cosim.so"
FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
RESET_INTEGER = 25
DITHER_SEED = 0x7FFFFF
DITHER_MASK = (1 << 23) - 1
LATENCY = 4                 # a word sampled on edge m reaches p on edge m + 4
REFERENCE_MHZ = 96
CHANNELS = 40


def channel_frequency_mhz(channel):
    if not 0 <= channel < CHANNELS:
        raise ValueError(f"channel {channel} is outside 0 to {CHANNELS - 1}")
    return 2402 + 2 * channel


def channel_word(channel):
    """Integer part and 20-bit fraction of the ratio for one BLE channel, rounded to nearest."""
    quotient, remainder = divmod(channel_frequency_mhz(channel) * MODULUS, REFERENCE_MHZ)
    if 2 * remainder >= REFERENCE_MHZ:
        quotient += 1
    return quotient >> FRACTION_BITS, quotient & (MODULUS - 1)


class Mash111:
    """Register-level copy of rtl/mash111.sv. Each call to clock() is one rising edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.integer_q = RESET_INTEGER
        self.fraction_q = 0
        self.enable_q = False
        self.lfsr = DITHER_SEED
        self.sums = [0, 0, 0]
        self.carries = [0, 0, 0]
        self.delayed1 = [0, 0, 0]
        self.delayed2 = [0, 0, 0]
        self.integer_pipe = [RESET_INTEGER] * 3
        self.p = RESET_INTEGER - 16

    def next_p(self):
        positive = (self.integer_pipe[2] + self.delayed2[0] + self.delayed1[1]
                    + self.carries[2] + self.delayed2[2])
        negative = 2 * self.delayed1[2] + self.delayed2[1]
        return min(max(positive - negative - 16, 0), 15)

    def clock(self, integer, fraction, enable=True):
        if not 0 <= integer < 32:
            raise ValueError(f"integer part {integer} does not fit 5 bits")
        if not 0 <= fraction < MODULUS:
            raise ValueError(f"fraction {fraction} does not fit {FRACTION_BITS} bits")
        p = self.next_p()

        # modulator state
        if self.enable_q:
            sum1, sum2, sum3 = self.sums
            totals = (sum1 + self.fraction_q + (self.lfsr & 1), sum2 + sum1, sum3 + sum2)
            self.delayed2 = list(self.delayed1)
            self.delayed1 = list(self.carries)
            self.carries = [total >> FRACTION_BITS for total in totals]
            self.sums = [total & (MODULUS - 1) for total in totals]
            feedback = ((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1
            self.lfsr = ((self.lfsr << 1) | feedback) & DITHER_MASK
        else:
            self.sums = [0, 0, 0]
            self.carries = [0, 0, 0]
            self.delayed1 = [0, 0, 0]
            self.delayed2 = [0, 0, 0]
            self.lfsr = DITHER_SEED

        # pipeline and inputs
        self.integer_pipe = [self.integer_q] + self.integer_pipe[:2]
        self.integer_q = integer
        self.fraction_q = fraction
        self.enable_q = bool(enable)
        self.p = p
        return p


def sequence(integer, fraction, clocks):
    """p after each of the first clocks rising edges that follow reset, with the word and en held."""
    modulator = Mash111()
    return [modulator.clock(integer, fraction) for _ in range(clocks)]


def mean_ratio(integer, fraction, clocks, skip=LATENCY):
    """Mean of 16 + p over clocks edges, starting after the first skip edges."""
    values = sequence(integer, fraction, skip + clocks)[skip:]
    return 16 + sum(values) / clocks


def cosim_inputs(integer, fraction, clock="mash_clk", reset="mash_rst_n", enable="mash_one"):
    """Input list of rtl/mash111_cosim.sv for d_cosim, MSB first, with the word on constant nets."""
    if not 0 <= integer < 32 or not 0 <= fraction < MODULUS:
        raise ValueError(f"word {integer}, {fraction} does not fit 5 and {FRACTION_BITS} bits")
    word = format(integer, "05b") + format(fraction, f"0{FRACTION_BITS}b")
    bits = " ".join("mash_one" if bit == "1" else "mash_zero" for bit in word)
    return f"[{clock} {reset} {enable} {bits}]"


def cosim_block(integer, fraction, vdd, clock="div", supply="vddd", release=0.5e-9,
                library=COSIM_LIBRARY):
    """Netlist of the modulator in d_cosim, clocked from the analog net clock and driving p0..p3
    through kit buffers on supply."""
    library = Path(library)
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing, build it with make cosim")
    if release < 0.3e-9:
        raise ValueError("reset must be released after its fall at 0.1 ns")
    inputs = cosim_inputs(integer, fraction)
    stages = "\n".join(f"rmash{bit} mash_d{bit} mash_b{bit} 200\n"
                        f"xmash{bit} p{bit} mash_b{bit} {supply} 0 sg13g2_buf_1"
                        for bit in (3, 2, 1, 0))
    return f"""* MODULATOR
* Verilator starts every register at zero and sees no edge on a reset that is
* low from time zero, so rst_n starts high and falls at 0.1 ns.
amash_clock [{clock}] [mash_clk] mash_input
vmash_reset mash_reset 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 {release:.4e} 0 {release + 0.1e-9:.4e} {vdd})
amash_reset [mash_reset] [mash_rst_n] mash_input
amash_one mash_one mash_high
amash_zero mash_zero mash_low
amash {inputs}
+ [mash_q3 mash_q2 mash_q1 mash_q0] mash_rtl
amash_output [mash_q3 mash_q2 mash_q1 mash_q0] [mash_d3 mash_d2 mash_d1 mash_d0] mash_output
{stages}
.model mash_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model mash_high d_pullup
.model mash_low d_pulldown
.model mash_rtl d_cosim simulation="{library}" delay=150p
.model mash_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
"""
