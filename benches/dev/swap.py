#!/usr/bin/env python3
"""Development loop: behavioural blocks swapped for transistors one stage at a time.

Usage: python3 benches/dev/swap.py STAGE CORNER FOLDER
Stages: behavioural, filter, pump, bias. Each stage keeps the transistors of the stages before it.
The phase-domain VCO and ideal fractional divider stay behavioural here. The whole transistor
loop is the loop bench.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pllbench import loopdeck, ngspice, phase, raw  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STAGES = ["behavioural", "filter", "pump", "bias"]
KVCO = 60e6
CYCLES = 192


def deck(stage, header, vdd, vstart, lead):
    level = STAGES.index(stage)
    n_avg = loopdeck.channel_word(19)[2]
    f_vco = n_avg * loopdeck.F_REF
    first_edge = 20e-9
    parts = [f"piafrac development loop, stage {stage}", f".include {header}",
             ngspice.stdcell_include()]
    blocks = [["loopfilter"], ["pfd", "chargepump"], ["bias"]]
    for group in blocks[:level]:
        parts.extend(f".include {ROOT}/circuits/{block}.sp" for block in group)

    parts.append(f"""
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} {first_edge - lead - 50e-12:.6e} 100p 100p {loopdeck.T_REF / 2 - 100e-12:.6e} {loopdeck.T_REF:.6e})
rref refsrc refin 50
xrefbuf ref refin vddd 0 sg13g2_buf_4

* PHASE-DOMAIN VCO AND IDEAL FRACTIONAL DIVIDER
bfreq 0 phase i = {f_vco} + {KVCO}*(v(vtune) - {vstart})
cphase phase 0 1
bdiv divsrc 0 v = {vdd}*(0.5 + 0.5*tanh(50*sin(2*pi*(v(phase)/{n_avg} - {f_vco * first_edge / n_avg}))))*(time > 15n)
rdiv divsrc divin 50
xdivbuf div divin vddd 0 sg13g2_buf_1
""")

    if level >= 3:
        parts.append("xbias vddd ib_vco ib_cp ib_div ib_buf ib_win vdda 0 bias\n"
                     "xloadv ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u\n"
                     "xloadd ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u\n"
                     "xloadb ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u")
    else:
        parts.append("iib vdda ib_cp 10u")

    if level >= 2:
        parts.append("xpfd ref div vddd up upb dn dnb lockerr vdda 0 pfd\n"
                     "xcp up upb dn dnb cp ib_cp vdda 0 chargepump")
    else:
        parts.append("""aref [ref] [refd] tocmos
adiv [div] [divd] tocmos
.model tocmos adc_bridge(in_low={h} in_high={h} rise_delay=1p fall_delay=1p)
ahigh high pullup
.model pullup d_pullup
alow low pulldown
.model pulldown d_pulldown
aup high refd low reset upd upbd flop
adn high divd low reset dnd dnbd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
aclear [upd dnd] reset clear
.model clear d_and(rise_delay=150p fall_delay=20p)
aout [upd dnd] [up dn] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
gup 0 cp cur='88u*v(up)'
gdn cp 0 cur='88u*v(dn)'
ibleed cp 0 8u
rload ib_cp 0 60k""".replace("{h}", str(vdd / 2)))

    if level >= 1:
        parts.append("xlf cp vtune c1 0 vdda 0 loopfilter\n"
                     f".ic v(cp)={vstart} v(c1)={vstart} v(vtune)={vstart}")
    else:
        parts.append(f"""r1 cp c1 20k
c1 c1 0 100p
c2 cp 0 5p
r3 cp vtune 8k
c3 vtune 0 0.5p
.ic v(cp)={vstart} v(c1)={vstart} v(vtune)={vstart}""")

    stop = first_edge + (CYCLES + 0.5) * loopdeck.T_REF
    parts.append(f""".ic v(phase)=0
.options method=trap
.tran 10p {stop:.6e} 0 10p
.control
run
set filetype=binary
write swap.raw v(ref) v(div) v(vtune) v(phase)
.endc
.end
""")
    return "\n".join(parts)


CORNERS = {"tt": ("tt", "typ", 1.2, 27), "ss": ("ss", "wcs", 1.14, 105), "ff": ("ff", "bcs", 1.26, -40)}


def corner_header(corner, folder):
    process, passives, vdd, temp = CORNERS[corner]
    models = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             f".temp {temp}"]
    path = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


def main():
    stage, corner, folder = sys.argv[1], sys.argv[2], Path(sys.argv[3]).resolve()
    header, vdd = corner_header(corner, folder)
    ngspice.run(deck(stage, header, vdd, 0.6, loopdeck.static_lead() + 40e-12), folder, "swap")
    trace = raw.read_raw(folder / "swap.raw", ["v(ref)", "v(div)", "v(vtune)"])
    t_ref = phase.rising_edges(trace["time"], trace["v(ref)"], vdd / 2)
    t_div = phase.rising_edges(trace["time"], trace["v(div)"], vdd / 2)
    count = min(len(t_ref), len(t_div))
    error = t_div[:count] - t_ref[:count]
    decision = phase.lock_decision(error)
    print(f"stage {stage}: first errors (ps) {[round(e * 1e12, 1) for e in error[:6]]}")
    print(f"locked {decision.locked}, mean {decision.mean * 1e12:.1f} ps, "
          f"spread {decision.spread * 1e12:.2f} ps, drift {decision.drift * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
