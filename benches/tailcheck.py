#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import ngspice, vco  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("bias", "vco_core", "vco_tune", "cml23", "cml2cmos", "buffer")
BAND = 8

# HOT SLOW CORNER
# The filtered tail gate leaks most at ss, 105 C and 1.14 V: the specification's slow corner.
CORNER = {"name": "ss", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs",
          "dio": "dio_ss", "temp": 105, "vdd": 1.14, "coil_q": 10}


class CheckError(RuntimeError):
    pass


def header_text(corner, models=MODELS):
    """The kit's corner libraries, temperature, supply and coil Q as ngspice lines."""
    root = os.path.expandvars(models)
    if "$" in root:
        raise CheckError("PDK_ROOT is not set, so the kit's models cannot be found")
    missing = [key for key in ("name", "mos", "res", "cap", "hbt", "dio", "temp", "vdd", "coil_q")
               if key not in corner]
    if missing:
        raise CheckError(f"corner lacks {', '.join(missing)}")
    return "\n".join([
        f"* {corner['name']}",
        f".lib {root}/cornerMOSlv.lib {corner['mos']}",
        f".lib {root}/cornerMOShv.lib {corner['mos']}",
        f".lib {root}/cornerRES.lib {corner['res']}",
        f".lib {root}/cornerCAP.lib {corner['cap']}",
        f".lib {root}/cornerHBT.lib {corner['hbt']}",
        f".lib {root}/cornerDIO.lib {corner['dio']}",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".param coil_q={corner['coil_q']:g}",
        "",
    ])


def cells_text(cells=CELLS, folder=ROOT / "circuits"):
    """The schematic of every cell the VCO deck needs, in one file."""
    parts = []
    for cell in cells:
        path = Path(folder) / f"{cell}.sp"
        if not path.is_file():
            raise CheckError(f"{path}: no such schematic")
        parts.append(path.read_text())
    return "\n".join(parts)


def main():
    work = ROOT / "build" / "tailcheck"
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = work / "header.spice", work / "cells.spice"
    header.write_text(header_text(CORNER))
    netlist.write_text(cells_text())
    vdd = CORNER["vdd"]

    # PRESET HIGH AGAINST LOW
    tail = vco.tail_figures(BAND, vdd / 2, str(header), str(netlist), vdd, work / "runs")
    print(f"tail check at {CORNER['name']}, schematic bank")
    for line in vco.tail_lines(tail, BAND, vdd):
        print(line)
    print(f"tail_check_cpu_min = {ngspice.cpu_minutes():.2f}")
    verdict = vco.preset_verdict(tail["preset_shift_hz"])
    if verdict is not None:
        print(f"FAIL: {verdict}")
        sys.exit(1)
    print(f"PASS: the frequency with preset low is within {vco.PRESET_SHIFT_LIMIT / 1e6:.1f} MHz of "
          f"that with preset high")


if __name__ == "__main__":
    main()
