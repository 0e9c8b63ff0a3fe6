#!/usr/bin/env python3
# Magic gives every finger of a multi-finger MOS as a device of its own, with each shared
# diffusion's whole area on one finger and as=0 on the others, which the kit's MOS subcircuits
# read as "not given" and replace by their own estimate on both sides. Fingers with the same
# model, length, gate, bulk and source-drain pair become one device with the summed width, ng
# the summed finger count and the summed drawn areas and perimeters. Every other line, the
# wiring capacitors and the ties of floating wiring included, is kept as it is. Anything the
# script cannot read fails.
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# Terminal counts of the kit's other devices that Magic writes
PASSIVE_MODELS = {"cap_cmim": 2, "cap_rfcmim": 3, "rppd": 3, "rsil": 3, "rhigh": 3}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value_of(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"{where}: {text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def parse_parameters(fields, where):
    parameters = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: {field!r} is not name=value")
        name = name.lower()
        if name in parameters:
            raise NetlistError(f"{where}: {name} given twice")
        parameters[name] = value
    return parameters


class Mos:
    def __init__(self, name, drain, gate, source, bulk, model, parameters, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.model = model
        self.where = where
        for needed in ("w", "l"):
            if needed not in parameters:
                raise NetlistError(f"{where}: {name} has no {needed}")
        self.sums = {key: value_of(parameters.get(key, "1" if key == "ng" else "0"), where)
                     for key in SUMMED}
        # Everything else must agree for two fingers to merge
        self.fixed = {key: value for key, value in parameters.items() if key not in SUMMED}

    def key(self):
        """Devices with equal keys are parallel; source and drain may be exchanged."""
        fixed = tuple(sorted((k, value_of(v, self.where) if NUMBER.match(v) else v.lower())
                             for k, v in self.fixed.items()))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), fixed)

    def absorb(self, other):
        """Add a parallel finger; one drawn the other way round brings its areas swapped."""
        swapped = other.drain != self.drain
        for key in SUMMED:
            source_key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            self.sums[key] += other.sums[source_key]

    def line(self):
        values = {"w": f"{self.sums['w'] * 1e6:.6g}u", "ng": f"{round(self.sums['ng'])}",
                  "as": f"{self.sums['as'] * 1e12:.6g}p", "ad": f"{self.sums['ad'] * 1e12:.6g}p",
                  "ps": f"{self.sums['ps'] * 1e6:.6g}u", "pd": f"{self.sums['pd'] * 1e6:.6g}u"}
        fixed = " ".join(f"{k}={v}" for k, v in self.fixed.items())
        sizes = " ".join(f"{k}={values[k]}" for k in ("w", "ng", "ad", "pd", "as", "ps"))
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {sizes} {fixed}".strip()


def merge(text):
    """The netlist with parallel fingers merged, and the MOS count before and after."""
    lines = logical_lines(text)
    if not lines:
        raise NetlistError("the netlist is empty")
    output = []
    groups = {}
    subckt = None
    ended = False
    mos_before = 0
    for number, line in lines:
        where = f"line {number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if subckt is not None or ended:
                raise NetlistError(f"{where}: a second subcircuit; the extraction is flat")
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt without ports")
            subckt = fields[1]
            output.append(line)
        elif head == ".ends":
            if subckt is None or ended:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
            output.append(line)
        elif subckt is None or ended:
            raise NetlistError(f"{where}: {fields[0]!r} outside the subcircuit")
        elif head.startswith("x"):
            parameters_at = next((k for k, f in enumerate(fields) if "=" in f), len(fields))
            if parameters_at < 3:
                raise NetlistError(f"{where}: {line!r} has no model")
            model = fields[parameters_at - 1]
            nodes = fields[1:parameters_at - 1]
            parameters = parse_parameters(fields[parameters_at:], where)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{where}: {model} with {len(nodes)} terminals")
                device = Mos(fields[0], *nodes, model, parameters, where)
                mos_before += 1
                key = device.key()
                if key in groups:
                    groups[key].absorb(device)
                else:
                    groups[key] = device
                    output.append(device)
            elif model in PASSIVE_MODELS:
                if len(nodes) != PASSIVE_MODELS[model]:
                    raise NetlistError(f"{where}: {model} with {len(nodes)} terminals")
                for value in parameters.values():
                    value_of(value, where)
                output.append(line)
            else:
                raise NetlistError(f"{where}: unknown model {model!r}")
        elif head[0] in "cr":
            if len(fields) != 4:
                raise NetlistError(f"{where}: {line!r} is not 'name a b value'")
            if not value_of(fields[3], where) >= 0:
                raise NetlistError(f"{where}: negative value {fields[3]}")
            output.append(line)
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if subckt is None or not ended:
        raise NetlistError("no complete .subckt in the netlist")

    # MERGED DEVICES BEFORE THE PARASITICS
    devices = [entry for entry in output if isinstance(entry, Mos)]
    others = [entry for entry in output if isinstance(entry, str) and entry.split()[0].lower() not in (".subckt", ".ends")]
    passives = [line for line in others if line[0].lower() == "x"]
    wiring = [line for line in others if line[0].lower() in "cr"]
    text_out = [output[0], *(d.line() for d in devices), *passives, *wiring, output[-1]]
    return "\n".join(text_out) + "\n", mos_before, len(devices)


def capacitance(text):
    """Sum of the parasitic capacitors (C lines) in F."""
    total = 0.0
    for number, line in logical_lines(text):
        fields = line.split()
        if fields[0][0].lower() == "c" and len(fields) == 4:
            total += value_of(fields[3], f"line {number}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of Magic's flat extraction.")
    parser.add_argument("source", type=Path, help="Magic's flat netlist")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* {args.source.name} with parallel fingers merged\n" + merged)
    print(f"{args.target}: {before} MOS merged into {after}, "
          f"{capacitance(merged) * 1e15:.1f} fF of {capacitance(text) * 1e15:.1f} fF of wiring kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
