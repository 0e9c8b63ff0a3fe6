from pathlib import Path

from . import mash, vco
from .ngspice import stdcell_include

ROOT = Path(__file__).resolve().parents[2]
F_REF = 96e6
T_REF = 1 / F_REF
RATIO_BASE = 16
BLEED_OVER_PUMP = 8 / 88


def channel_word(channel):
    ratio = (2402e6 + 2e6 * channel) / F_REF
    integer = int(ratio)
    fraction = round((ratio - integer) * 2**20)
    return integer, fraction, integer + fraction / 2**20


def static_lead():
    """Reference lead at which the bleed's charge and the up pulse balance."""
    return BLEED_OVER_PUMP * T_REF


SAVED = ("v(ref) v(div) v(tankp) v(tankn) v(vtune) i(vdda) v(p0) v(p1) v(p2) v(p3) v(xpll.cp) "
         "v(xpll.xlf.c1node) i(v.xpll.vpump)")


def deck(header, netlist, vdd, code, vtune, channel, stop, ref_delay, raw_name, max_step=8e-12,
         filter_step=0.0):
    """The whole transistor loop: the pll cell with its coil, kit cells for the logic and the modulator.

    ref_delay of None holds the reference low, for the run that finds the first divider edge.
    filter_step (V) is added to every filter capacitor's start, for the frequency step.
    """
    integer, fraction, _ = channel_word(channel)
    bits = [(code >> k) & 1 for k in range(4)]
    start = vtune + filter_step

    if ref_delay is None:
        reference = "vrefsrc refsrc 0 0"
    else:
        reference = (f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay - 50e-12:.6e} 100p 100p "
                     f"{T_REF / 2 - 100e-12:.6e} {T_REF:.6e})")

    band = "\n".join(f"xbband{k} b{k} {'vddd' if bit else '0'} vddd 0 sg13g2_buf_1"
                     for k, bit in enumerate(bits))

    return f"""piafrac loop on transistors, channel {channel}
.include {header}
.include {netlist}
.include {ROOT}/circuits/vco.sp
.include {ROOT}/circuits/mmd.sp
.include {ROOT}/circuits/pllfront.sp
.include {ROOT}/circuits/pll.sp
.include {ROOT}/benches/coil.sp
{stdcell_include()}

* SUPPLIES
* The analog blocks sit alone on vdda, so its current is their power.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE
* Crystal oscillator output with 100 ps edges behind 50 ohm, squared by a kit buffer.
{reference}
rref refsrc refin 50
xrefbuf ref refin vddd 0 sg13g2_buf_4

* STATIC CONTROLS
xben en vddd vddd 0 sg13g2_buf_1
xbpreset preset 0 vddd 0 sg13g2_buf_1
{band}

* SYNTHESIZER
xpll ref en preset b0 b1 b2 b3 p0 p1 p2 p3 tankp tankn lop lon div lockerr vtune vdda 0 pll
xcoil tankp tankn 0 coil coil_q={{coil_q}}
clop lop 0 150f
clon lon 0 150f
xlockerr lockerr_logic lockerr vddd 0 sg13g2_buf_1
xdivclock div_logic div vddd 0 sg13g2_buf_1

{mash.cosim_block(integer, fraction, vdd, clock='div_logic')}

.ic v(xpll.cp)={start:.6f} v(xpll.vtune)={start:.6f} v(xpll.xlf.c1node)={start:.6f}
{vco.start_ic(vdd, core='xpll.xvco.xcore.')}
.ic v(xpll.xfront.up)=0 v(xpll.xfront.dn)=0
.options method=trap rshunt=1e10
.save {SAVED}
.tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}

.control
run
rusage trantime
set filetype=binary
write {raw_name} {SAVED}
.endc
.end
"""
