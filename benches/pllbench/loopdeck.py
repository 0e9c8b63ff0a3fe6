import re
from pathlib import Path
from typing import NamedTuple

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


TOP_INSTANCE = "xpll"
PUMP_METER = "vpump"
PUMP_CURRENT = f"i(v.{TOP_INSTANCE}.{PUMP_METER})"
SAVED = ("v(ref) v(div) v(tankp) v(tankn) v(vtune) i(vdda) v(p0) v(p1) v(p2) v(p3) v(xpll.cp) "
         f"v(xpll.c1) {PUMP_CURRENT} v(winlo) v(winhi)")


# SUPPLY METERS
# The loop deck reads the power of each block: every leaf instance under the pll cell takes vdd
# through a zero-volt source of its own. The upper levels are read from circuits/ and written into
# the deck with only the leaf instances' supply node and the pump's meter (below) changed, so they
# cannot drift from the files.
UPPER_LEVELS = ("pll", "pllfront", "vco", "mmd")
LEAVES = ("bias", "pfd", "chargepump", "loopfilter", "tunewin", "vco_core", "vco_tune", "cml23",
          "cml2cmos", "tspc23", "retimer", "buffer", "sg13g2_inv_1")


class DeckError(ValueError):
    pass


class Meter(NamedTuple):
    current: str        # the saved branch current, positive while the block draws from vdd
    block: str          # the leaf cell behind it
    path: str           # its instance path


def _subckts(text):
    """Bodies of the subcircuits in text, by name: the header's ports and the body lines."""
    found = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if name is not None or len(fields) < 2:
                raise DeckError(f"unexpected line {line.strip()!r}")
            name, lines = fields[1].lower(), [line]
        elif fields and fields[0].lower() == ".ends":
            if name is None:
                raise DeckError(".ends outside a subcircuit")
            found[name] = lines + [line]
            name = None
        elif name is not None:
            lines.append(line)
    if name is not None:
        raise DeckError(f"subcircuit {name} has no .ends")
    return found


def _instance(line):
    """(instance name, nodes, cell) of an x line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 3:
        raise DeckError(f"instance line {line.strip()!r} has no supply pair")
    return fields[0], positional[:-1], positional[-1].lower()


def metered_levels(texts, top="pll", prefix=TOP_INSTANCE, leaves=LEAVES):
    """The upper levels in texts, with a supply meter on every leaf instance under top.

    Leaf cells end their ports with vdd and vss, so the last node but one is the supply; a signal
    port tied to vdd elsewhere on the line is kept. Returns (subcircuit text, meters). An instance
    of a cell that is neither an upper level in texts nor a leaf raises.
    """
    bodies = _subckts("\n".join(texts))
    if top not in bodies:
        raise DeckError(f"no subcircuit {top} among the upper levels")
    written = {}
    meters = []

    def visit(name, path):
        if name not in bodies:
            raise DeckError(f"no subcircuit {name} among the upper levels")
        ports = bodies[name][0].split()[2:]
        if len(ports) < 2 or ports[-2].lower() != "vdd":
            raise DeckError(f"subcircuit {name} does not end its ports with vdd and vss")
        lines = []
        for line in bodies[name]:
            parsed = _instance(line)
            if parsed is None:
                lines.append(line)
                continue
            instance, nodes, cell = parsed
            if cell in bodies:
                visit(cell, f"{path}.{instance.lower()}")
                lines.append(line)
            elif cell in leaves:
                if nodes[-2].lower() != "vdd":
                    raise DeckError(f"{instance} in {name}: supply node {nodes[-2]}, expected vdd")
                node = f"vdd_{instance.lower()}"
                source = f"vsupply_{instance.lower()}"
                lines.append(" ".join([instance, *nodes[:-2], node, nodes[-1],
                                       *line.split()[len(nodes) + 1:]]))
                lines.append(f"{source} vdd {node} 0")
                meters.append(Meter(f"i(v.{path}.{source})", cell, f"{path}.{instance.lower()}"))
            else:
                raise DeckError(f"{instance} in {name}: cell {cell} is neither a leaf nor an upper level")
        written[name] = "\n".join(lines)

    visit(top, prefix)
    return "\n\n".join(written[name] for name in bodies if name in written), meters


# PUMP METER
# The pll cell joins the pump's output and the filter's cp input on one net. The deck parts them
# again with a zero-volt source, through which the loop bench reads the pump's output current.
def port_meter(texts, parent, cell, port, source):
    """The subcircuits in texts with a zero-volt source on port of the one instance of cell in parent.

    The instance's node on that port is renamed after the port, and the source runs from there to
    the net, so its current is the one that leaves the port. Returns the subcircuits' texts.
    """
    bodies = _subckts("\n".join(texts))
    for name in (parent, cell):
        if name not in bodies:
            raise DeckError(f"no subcircuit {name} among the upper levels")
    ports = [name.lower() for name in bodies[cell][0].split()[2:]]
    if port not in ports:
        raise DeckError(f"subcircuit {cell} has no port {port}")

    lines = bodies[parent]
    in_use = {field.lower() for field in lines[0].split()[2:]}
    found = []
    for index, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if fields and fields[0][0] not in "*.+":
            in_use.update(field.lower() for field in fields[1:] if "=" not in field)
        parsed = _instance(line)
        if parsed is not None and parsed[2] == cell:
            found.append(index)
    if port in in_use:
        raise DeckError(f"node {port} is already in use in {parent}")
    if len(found) != 1:
        raise DeckError(f"{len(found)} instances of {cell} in {parent}, one expected")

    index = found[0]
    fields = lines[index].split()
    if len(_instance(lines[index])[1]) != len(ports):
        raise DeckError(f"{fields[0]} in {parent} does not connect every port of {cell}")
    position = 1 + ports.index(port)
    net = fields[position]
    fields[position] = port
    bodies[parent] = [*lines[:index], " ".join(fields), f"{source} {port} {net} 0", *lines[index + 1:]]
    return ["\n".join(body) for body in bodies.values()]


def pll_levels():
    """The metered upper levels of the pll cell from circuits/, with the pump's meter."""
    texts = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in UPPER_LEVELS]
    return metered_levels(port_meter(texts, "pll", "pllfront", "pump", PUMP_METER))


# DIVIDER HOLD
# The divider's count at time zero is the operating point's, and the tank starts from a 40 mV kick.
# Left free, the first divider edge fell anywhere from 2.2 to 5.6 ns, too early at ff, 105 C and
# 1.14 V for the first charge window, and at ss, -40 C and 1.14 V the first count of two runs 20 mV
# apart on the filter once differed by one VCO cycle. The level shifter's inner node is held at
# ground, so the clock of the divider's TSPC cells and retimer stays high and the count stands
# still until release, after which the switch is 1 Tohm; the first edge then falls 4.4 to 4.6 ns
# later. Held low, the cells rested in a state at ff, 105 C whose first edge came at release and
# whose next period counted 21 for a word of 25. Every transistor run holds it alike.
DIVIDER_RELEASE = 3.5e-9
HOLD_NODE = "xpll.xmmd.xconv.amp"


def divider_hold(release, vdd, node=HOLD_NODE):
    """Switch from node to ground, closed from the operating point until release (s)."""
    if not release > 0:
        raise DeckError(f"divider release at {release} s")
    return (f"* DIVIDER HOLD\n"
            f"sdivhold {node} 0 divhold 0 divhold\n"
            f"vdivhold divhold 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 20e-12:.6e} 0)\n"
            f".model divhold sw vt={vdd / 2:.4f} vh=0.1 ron=100 roff=1e12")


def deck(header, netlist, vdd, code, vtune, channel, stop, ref_delay, raw_name, max_step=8e-12,
         filter_step=0.0, release=DIVIDER_RELEASE):
    """The whole transistor loop: the pll cell with its coil, kit cells for the logic and the modulator.

    ref_delay of None holds the reference low, for the run that finds the first divider edge.
    filter_step (V) is added to every filter capacitor's start, for the frequency step. The
    divider's clock is held high until release (s).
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
    levels, meters = pll_levels()
    saved = " ".join([SAVED, *(meter.current for meter in meters)])

    return f"""piafrac loop on transistors, channel {channel}
.include {header}
.include {netlist}
.include {ROOT}/benches/coil.sp
{stdcell_include()}

* UPPER LEVELS, EACH LEAF ON A SUPPLY METER
{levels}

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
xpll ref en preset b0 b1 b2 b3 p0 p1 p2 p3 tankp tankn lop lon div lockerr winlo winhi vtune vdda 0 pll
xcoil tankp tankn 0 coil coil_q={{coil_q}}
clop lop 0 150f
clon lon 0 150f
xlockerr lockerr_logic lockerr vddd 0 sg13g2_buf_1
* The window comparator's outputs rest in lock, so kit buffers stand in for the synchroniser
* flops' D inputs (about 3 fF each): two sg13g2_dfrbp_1 put a fifth more transistors in every step.
xwinlo winlo_logic winlo vddd 0 sg13g2_buf_1
xwinhi winhi_logic winhi vddd 0 sg13g2_buf_1
xdivclock div_logic div vddd 0 sg13g2_buf_1

{mash.cosim_block(integer, fraction, vdd, clock='div_logic')}

{divider_hold(release, vdd)}

.ic v(xpll.cp)={start:.6f} v(xpll.vtune)={start:.6f} v(xpll.c1)={start:.6f}
{vco.start_ic(vdd, core='xpll.xvco.xcore.')}
.ic v(xpll.xfront.up)=0 v(xpll.xfront.dn)=0
* KLU takes the same iterations as the default solver for less CPU; the deck has no .noise.
.options method=trap rshunt=1e10 klu
.save {saved}
.tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}

* The modulator's d_cosim makes ngspice cut trtol from 7 to 1 for the whole circuit, which took
* a quarter more steps, cut at every tank peak. xtrtol restores the time-step control of the
* block runs that the model is fitted to; no analog code model sits in the loop.
.control
set xtrtol=7
run
rusage trantime
set filetype=binary
write {raw_name} {saved}
.endc
.end
"""
