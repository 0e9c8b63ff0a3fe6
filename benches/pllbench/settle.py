"""Settling run of the two-run lock form: behavioural VCO and divider, transistor detector, pump,
filter and bias."""
from pathlib import Path

import numpy as np

from . import mash
from .loopdeck import T_REF
from .ngspice import stdcell_include

ROOT = Path(__file__).resolve().parents[2]
FIRST_EDGE = 3e-9
EDGE_PHASE = 0.08           # divider edge width in VCO cycles, about 30 ps
VTUNE_LOAD = 0.2e-12        # varactor gates seen from vtune

# EDGE GRID
# Between edges the settling run is quiet and steps at its maximum. The divider edge comes from a
# B source of the VCO phase, which gives ngspice no breakpoint, and its truncation error control
# does not see a kit buffer's edge (about 1 fC of gate charge, under the charge tolerance), so a
# coarse step jumps over it and the edge moves by up to half a step. Breakpoints every 20 ps
# around each expected divider and reference edge hold the steps there at 10 ps or less (ngspice
# restarts at a tenth of the gap after each breakpoint), as in a run stepped at 10 ps throughout.
# The divider window covers the buffer's delay and the error's excursion from its start.
EDGE_GRID = 20e-12
DIVIDER_WINDOW = (-100e-12, 300e-12)    # about the edge at the start frequency
REFERENCE_WINDOW = (-50e-12, 250e-12)   # about the start of the source's rise


def fit_vco(vtunes, frequencies):
    """Quadratic f(vtune) through the measured points, as coefficients for ngspice (lowest first)."""
    if len(vtunes) < 3:
        raise ValueError("the VCO fit needs three points or more")
    return np.polynomial.polynomial.polyfit(np.asarray(vtunes) , np.asarray(frequencies), 2)


def divider_edges(channel, cycles, first_count, delay_phase):
    """Phase of every divider rising edge, in VCO cycles, from the modulator's bit-exact sequence.

    Edge k follows VCO edge first_count + N0 + ... + N(k-1) by delay_phase.
    """
    integer, fraction = mash.channel_word(channel)
    ratios = 16 + np.array(mash.sequence(integer, fraction, cycles + 2))
    counts = first_count + np.concatenate(([0], np.cumsum(ratios)))[:cycles + 2]
    return counts + delay_phase, ratios


def quantization_mean(channel, cycles):
    """Mean accumulated quantization error of the modulator from reset, in seconds.

    The pump balances the raw error, so the corrected error settles this far from the bleed's
    static lead, the other way.
    """
    integer, fraction = mash.channel_word(channel)
    n_avg = integer + fraction / 2**20
    ratios = 16 + np.array(mash.sequence(integer, fraction, cycles))
    accumulated = np.concatenate(([0.0], np.cumsum(ratios - n_avg)[:-1])) * T_REF / n_avg
    return float(np.mean(accumulated))


def divider_pwl(edges, ratios, vdd):
    """ngspice pwl() arguments of a square wave in phase: high for half of each ratio."""
    # pwl() extends its end segments, so both ends are made flat.
    points = [(-1.0, 0.0)]
    for edge, ratio in zip(edges, ratios):
        fall = edge + ratio / 2
        points += [(edge - EDGE_PHASE, 0.0), (edge, vdd), (fall - EDGE_PHASE, vdd), (fall, 0.0)]
    points.append((points[-1][0] + 1.0, 0.0))
    return ", ".join(f"{phase:.6f}, {level:.3f}" for phase, level in points)


def first_divider_edge(f_start, divider_delay):
    """VCO edge count and time of the first divider edge, which falls at or after FIRST_EDGE."""
    count = int(np.ceil((FIRST_EDGE - divider_delay) * f_start))
    return count, count / f_start + divider_delay


def edge_grid(times, window, step=EDGE_GRID):
    """Times every step over window about each time, merged and sorted."""
    offsets = np.arange(window[0], window[1] + step / 2, step)
    grid = np.unique(np.round((np.asarray(times)[:, None] + offsets[None, :]).ravel() / 1e-12) * 1e-12)
    return grid[grid > 0]


def grid_source(times):
    """A voltage source whose pwl corners are breakpoints at times, and nothing else."""
    points = ["0 0"] + [f"{t:.9e} 0" for t in times]
    lines = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "vgrid grid 0 pwl(" + "\n+ ".join(lines) + ")\nrgrid grid 0 1meg"


def deck(header, netlist, vdd, coefficients, vtune, divider_delay, channel, cycles, lead, raw_name,
         max_step=10e-12):
    """Reference lead is the time from the reference source's first edge to the first divider edge."""
    f_start = np.polynomial.polynomial.polyval(vtune, coefficients)
    first_count, first_time = first_divider_edge(f_start, divider_delay)
    edges, ratios = divider_edges(channel, cycles, first_count, divider_delay * f_start)
    source_edge = first_time - lead
    stop = source_edge + (cycles + 0.5) * T_REF
    c0, c1, c2 = coefficients
    reference_starts = source_edge - 50e-12 + T_REF * np.arange(cycles + 1)
    grid = np.union1d(edge_grid(edges / f_start, DIVIDER_WINDOW),
                      edge_grid(reference_starts, REFERENCE_WINDOW))
    grid = grid[grid < stop]

    return f"""piafrac settling run, behavioural VCO and divider, channel {channel}
.include {header}
.include {netlist}
.include {ROOT}/circuits/pllfront.sp
{stdcell_include()}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE
vrefsrc refsrc 0 pulse(0 {vdd} {source_edge - 50e-12:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rref refsrc refin 50
xrefbuf ref refin vddd 0 sg13g2_buf_4
xbpreset preset 0 vddd 0 sg13g2_buf_1
xben en vddd vddd 0 sg13g2_buf_1

* BIAS, DETECTOR, PUMP AND FILTER AS IN THE PLL CELL
* The VCO and divider bias inputs are diodes like their mirrors.
xfront ref div en preset pump ib_vco ib_div ib_win lockerr vdda 0 pllfront
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xloaddiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
vpump pump cp 0
xlf cp vtune c1 preset vdda 0 loopfilter
cvtune vtune 0 {VTUNE_LOAD}
xlockerr lockerr_logic lockerr vddd 0 sg13g2_buf_1

* VCO PHASE IN CYCLES, FITTED AT THIS CORNER
bfrequency 0 phase i = {c0:.9e} + {c1:.9e}*v(vtune) + {c2:.9e}*v(vtune)*v(vtune)
cphase phase 0 1

* DIVIDER, FROM THE MODULATOR SEQUENCE AND THE FITTED DELAY
* A kit buffer gives the edge a gate's slope, as the retimer's: behind 50 ohm alone the detector
* balanced 14 ps later than in the transistor loop. The second buffer stands in for the clock buffer.
bdivider divsrc 0 v = pwl(v(phase), {divider_pwl(edges, ratios, vdd)})
rdivider divsrc divin 50
xdivbuf div divin vddd 0 sg13g2_buf_1
xdivload divload div vddd 0 sg13g2_buf_1

* EDGE GRID
{grid_source(grid)}

.ic v(phase)=0 v(cp)={vtune} v(vtune)={vtune} v(c1)={vtune}
.ic v(xfront.up)=0 v(xfront.dn)=0
* KLU takes the same iterations as the default solver for less CPU; the deck has no .noise.
.options method=trap rshunt=1e10 klu
.tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}

.control
run
rusage trantime
set filetype=binary
write {raw_name} v(ref) v(div) v(phase) v(vtune) v(c1) i(vpump)
.endc
.end
"""


def vco_edges(time, phase_cycles):
    """Times at which the VCO phase passes each whole cycle."""
    whole = np.arange(np.ceil(phase_cycles[0]), np.floor(phase_cycles[-1]) + 1)
    return np.interp(whole, phase_cycles, time)
