import re
from pathlib import Path

import numpy as np

from .loopdeck import T_REF
from .ngspice import run, stdcell_include

ROOT = Path(__file__).resolve().parents[2]
SWEEP_STEP = 0.005

# COMPLIANCE POINTS
# Distance from the rail (mV) at which each current is read below and above the window; the last
# is the window's end. Every side of every current is read, the rail included.
RAIL_MV = (0, 50, 100, 150, 200, 300)
RAIL_LEAK = 0.02            # reverse current at a rail, as a share of the vdd/2 current
MAX_STEP = 20e-12
FIRST_EDGE = 5e-9
SOURCE_EDGE = 100e-12
MEASURED_CYCLE = 3          # reference edge whose cycle is integrated
LOCKERR_READ = 4.5e-9       # after the reference edge, once the lock error flop has sampled
LEAD_CHECK = -3e-9          # lags at or below this read the lead window

# Divider lag at the source (s). The lock lags hold the zero-charge point (bleed over pump of the
# period, about 0.95 ns) with 0.4 ns either side; the others give the wide curve and the lock error.
LOCK_LAGS = tuple(np.round(np.arange(0.55, 1.351, 0.1), 3) * 1e-9)
WIDE_LAGS = (-4e-9, -3e-9, -2e-9, -1e-9, 0.0, 0.3e-9, 2e-9, 4e-9)


class MeasurementError(RuntimeError):
    pass


# DECKS

def _front(vdd):
    """Bias, detector and pump as in the pll cell, into the loop filter through the ammeter."""
    return f"""* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE AND DIVIDER
* Sources with {SOURCE_EDGE * 1e12:.0f} ps edges behind 50 ohm, squared by kit buffers: the reference as in
* the loop deck, the divider as a retimer output would drive the detector.
vrefsrc refsrc 0 pulse(0 {vdd} {{first - 50p}} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {{period/2 - 100p}} {{period}})
vdivsrc divsrc 0 pulse(0 {vdd} {{first + lag - 50p}} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {{period/2 - 100p}} {{period}})
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf ref refin vddd 0 sg13g2_buf_4
xdivbuf div divin vddd 0 sg13g2_buf_1

* STATIC CONTROLS
xben en vddd vddd 0 sg13g2_buf_1
xbpreset preset 0 vddd 0 sg13g2_buf_1

* BIAS, DETECTOR, PUMP AND FILTER
* The VCO and divider bias inputs are diodes like their mirrors.
xfront ref div en preset pump ib_vco ib_div ib_win lockerr vdda 0 pllfront
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xloaddiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
vpump pump cp 0
xlf cp vtune c1 preset vdda 0 loopfilter
* varactor gates on vtune, and the lock detector's input
xvtload vtune 0 cparasitic c=0.2p
xlockload lockbuf lockerr vddd 0 sg13g2_buf_1
"""


def transfer_deck(header, netlist, vdd, lags):
    """One run a divider lag, each integrating the pump's output current over one whole reference
    period centred on the third reference edge."""
    half = vdd / 2
    lags_ns = " ".join(f"{lag * 1e9:.4f}" for lag in lags)
    stop = FIRST_EDGE + (MEASURED_CYCLE - 0.5) * T_REF + 0.1e-9
    return f"""piafrac pump and detector transfer curve
.include {header}
.include {netlist}
.include {ROOT}/circuits/pllfront.sp
{stdcell_include()}
.param period={T_REF:.6e} first={FIRST_EDGE:.4e} lag=0

{_front(vdd)}
.ic v(cp)={half} v(vtune)={half} v(c1)={half}
* A 10 Gohm shunt on every node, as in the loop deck: at ss, -40 C and 1.14 V the initial
* operating point under the forced filter voltages fails without it. 0.1 nA a volt against 88 uA.
.options method=trap rshunt=1e10

.control
let k = 0
foreach source {lags_ns}
  alterparam lag = {{$source*1e-9}}
  reset
  tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
  meas tran tref when v(ref)={half} rise={MEASURED_CYCLE}
  meas tran tdiv when v(div)={half} rise={MEASURED_CYCLE}
  let wstart = tref - {T_REF / 2:.6e}
  let wstop = tref + {T_REF / 2:.6e}
  let tread = tref + {LOCKERR_READ:.4e}
  meas tran charge integ i(vpump) from=$&wstart to=$&wstop
  meas tran lockerr find v(lockerr) at=$&tread
  meas tran upwidth trig v(xfront.up) val={half} rise=1 td=$&wstart targ v(xfront.up) val={half} fall=1 td=$&wstart
  meas tran dnwidth trig v(xfront.dn) val={half} rise=1 td=$&wstart targ v(xfront.dn) val={half} fall=1 td=$&wstart
  meas tran tsample when v(xfront.xpfd.sample)={half} rise=1 td=$&wstart
  let lag = tdiv - tref
  let sample = tsample - tref
  echo "transfer $&k $&lag $&charge $&lockerr $&upwidth $&dnwidth $&sample"
  if $source le {LEAD_CHECK * 1e9:.4f}
    meas tran tdn when v(xfront.dn)={half} rise=1 td=$&wstart
    meas tran trcl when v(xfront.xpfd.rcl)={half} fall=1 td=$&wstart
    let lead = trcl - tdn
    echo "lead $&k $&lead"
  end
  destroy all
  let k = k + 1
end
.endc
.end
"""


def held_pump(name, up, dn):
    """One pump with its own bias cell, its switches held up or down by kit cells, driving
    out{name}; the bias cell's other outputs carry their diode loads."""
    return f"""xbias{name} en ib_vco{name} ib_cp{name} ib_div{name} ib_buf{name} ib_win{name} vdda 0 bias
xloadvco{name} ib_vco{name} ib_vco{name} 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xloaddiv{name} ib_div{name} ib_div{name} 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xup{name} up{name} {'vddd' if up else '0'} vddd 0 sg13g2_buf_1
xupb{name} upb{name} {'0' if up else 'vddd'} vddd 0 sg13g2_buf_1
xdn{name} dn{name} {'vddd' if dn else '0'} vddd 0 sg13g2_buf_1
xdnb{name} dnb{name} {'0' if dn else 'vddd'} vddd 0 sg13g2_buf_1
xcp{name} up{name} upb{name} dn{name} dnb{name} out{name} ib_cp{name} vdda 0 chargepump"""


def current_deck(header, netlist, vdd):
    """Three pumps with their switches held by kit cells (idle, up on, down on), each with its own
    bias cell, swept together over the output voltage from rail to rail."""
    states = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
    pumps = []
    for name, (up, dn) in states.items():
        pumps.append(held_pump(name, up, dn) + f"\nv{name} out out{name} 0")
    measures = []
    for name in states:
        for label, v in sweep_points(vdd).items():
            measures.append(f".meas dc {name}_{label} find i(v{name}) at={v:.4f}")
    pump_lines = "\n\n".join(pumps)
    measure_lines = "\n".join(measures)
    return f"""piafrac pump currents from rail to rail
.include {header}
.include {netlist}
{stdcell_include()}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xben en vddd vddd 0 sg13g2_buf_1

* PUMPS
* Each output ammeter reads the current from the forced output into the pump.
vout out 0 {vdd / 2}
{pump_lines}

* The sweep's grid holds every measured point, and runs one step past vdd so that the point at vdd
* lies inside it.
.dc vout 0 {vdd + SWEEP_STEP:.4f} {SWEEP_STEP:.4f}
{measure_lines}
.end
"""


# READING THE LOGS

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    return value


def sweep_points(vdd):
    """Output voltage of each measured point by its label: mid, and low{mV} or high{mV} from vss
    or vdd."""
    points = {"mid": vdd / 2}
    for mv in RAIL_MV:
        points[f"low{mv}"] = mv / 1000
        points[f"high{mv}"] = vdd - mv / 1000
    return points


def read_currents(log, vdd):
    """Pump output currents (A) from the sweep's measures: {state_label: current into the pump}."""
    values = {}
    for state in ("idle", "up", "dn"):
        for label in sweep_points(vdd):
            name = f"{state}_{label}"
            match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
            if match is None:
                raise MeasurementError(f"measure {name} missing from the ngspice log")
            values[name] = _number(match.group(1), f"measure {name}")
    return values


def read_transfer(log, count):
    """Per-run records of the transfer deck, in run order: lag, charge, lockerr, up and dn widths,
    sample delay, and the lead window where the run gives it."""
    records = [None] * count
    leads = {}
    for line in log.splitlines():
        parts = line.split()
        if not parts or parts[0] not in ("transfer", "lead"):
            continue
        what = parts[0]
        expected = 8 if what == "transfer" else 3
        if len(parts) != expected:
            raise MeasurementError(f"garbled {what} line {line.strip()!r}")
        index = int(_number(parts[1], f"{what} run index"))
        if not 0 <= index < count:
            raise MeasurementError(f"{what} line for run {index}, the deck has {count} runs")
        values = [_number(text, f"{what} run {index}") for text in parts[2:]]
        if what == "lead":
            leads[index] = values[0]
            continue
        if records[index] is not None:
            raise MeasurementError(f"run {index} reported twice")
        lag, charge, lockerr, up, dn, sample = values
        records[index] = {"lag": lag, "charge": charge, "lockerr": lockerr, "up_width": up,
                          "dn_width": dn, "sample": sample}
    missing = [k for k, record in enumerate(records) if record is None]
    if missing:
        raise MeasurementError(f"no transfer line for runs {missing}")
    for index, lead in leads.items():
        records[index]["lead"] = lead
    return records


# DERIVED FIGURES

def compliance_name(kind, side, mv):
    """Model parameter of one current at one compliance point, e.g. cp_up_high_50mv_a for the up
    current 50 mV below vdd."""
    return f"cp_{kind}_{side}_{mv}mv_a"


def pump_currents(values):
    """Up, down and bleed magnitudes (A) at vdd/2, at the window ends and at every compliance point.

    The ammeters read the current into each pump output, so the idle pump gives the bleed, the
    up pump the bleed less the up source, and the down pump the bleed plus the down sink.
    """
    def magnitudes(label):
        bleed = values[f"idle_{label}"]
        return {"bleed": bleed, "up": bleed - values[f"up_{label}"],
                "dn": values[f"dn_{label}"] - bleed}

    result = {}
    for kind, value in magnitudes("mid").items():
        result[f"cp_{kind}_a"] = value
    for side in ("low", "high"):
        for mv in RAIL_MV:
            for kind, value in magnitudes(f"{side}{mv}").items():
                result[compliance_name(kind, side, mv)] = value
                if mv == RAIL_MV[-1]:
                    result[f"{kind}_{side}_a"] = value

    # SIGNS
    # Every point conducts the right way; at the rail itself a device may carry nothing, or a
    # small reverse current.
    for name, value in result.items():
        if name.endswith("_0mv_a"):
            mid = result[f"cp_{name.split('_')[1]}_a"]
            if value < -RAIL_LEAK * mid:
                raise MeasurementError(f"{name} is {value * 1e6:.2f} uA, a reverse current past "
                                       f"{RAIL_LEAK:.0%} of the vdd/2 current at the rail")
        elif not value > 0:
            raise MeasurementError(f"{name} is {value * 1e6:.2f} uA, the pump does not conduct "
                                   "in that direction")
    return result


def lock_line(records):
    """Slope (A), static offset (s), largest charge off the line (C) and reset delay (s) from the
    runs whose lag lies near the lock pulse widths."""
    lags = np.array([r["lag"] for r in records])
    charges = np.array([r["charge"] for r in records])
    lock = (lags > 0.45e-9) & (lags < 1.45e-9)
    if np.count_nonzero(lock) < 3:
        raise MeasurementError(f"{np.count_nonzero(lock)} runs near the lock lag, need 3")

    # SLOPE AND STATIC OFFSET
    slope, intercept = np.polyfit(lags[lock], charges[lock], 1)
    if not slope > 0:
        raise MeasurementError(f"transfer slope {slope * 1e6:.2f} uA near lock, the pump charge "
                               "does not rise with the divider lag")
    static = -intercept / slope
    if not lags[lock].min() <= static <= lags[lock].max():
        raise MeasurementError(f"the pump balances at a {static * 1e9:.3f} ns lag, outside the "
                               f"lock runs ({lags[lock].min() * 1e9:.2f} to {lags[lock].max() * 1e9:.2f} ns)")
    residual = float(np.max(np.abs(charges[lock] - (slope * lags[lock] + intercept))))
    reset = float(np.mean([r["dn_width"] for r, near in zip(records, lock) if near]))
    return float(slope), float(static), residual, reset


def model_charge(currents, static, reset, period=T_REF):
    """The model's charge offset (C): what, added once a cycle, makes the model pump's charge zero
    at the measured static offset."""
    up, down, bleed = currents["cp_up_a"], currents["cp_dn_a"], currents["cp_bleed_a"]
    return float(bleed * period - up * (static + reset) + down * reset)


def derive(currents, records, vdd, period=T_REF):
    """Transfer-curve figures and the model's charge offset from the runs and the static currents.

    The model pump delivers i = Iup*up - Idn*dn - Ibleed, so at a divider lag x > 0 it puts
    Iup*(x + t_reset) - Idn*t_reset - Ibleed*T on the filter a cycle. cp_q_offset_c is the charge
    that, added once a cycle, makes that zero at the measured static offset.
    """
    lags = np.array([r["lag"] for r in records])
    charges = np.array([r["charge"] for r in records])
    slope, static, residual, reset = lock_line(records)

    # DETECTOR TIMING
    sample = float(np.mean([r["sample"] for r in records]))
    leads = [r["lead"] for r in records if "lead" in r]
    if not leads:
        raise MeasurementError("no run read the lead window")
    lead = float(np.mean(leads))

    return {
        **currents,
        "slope_lock_a": float(slope),
        "linearity_c": residual,
        "static_offset_s": float(static),
        "cp_q_offset_c": model_charge(currents, static, reset, period),
        "pfd_reset_s": reset,
        "lockerr_sample_s": sample,
        "lockerr_lead_s": lead,
        "transfer_lag_s": lags.tolist(),
        "transfer_charge_c": charges.tolist(),
        "transfer_lockerr": [int(r["lockerr"] > vdd / 2) for r in records],
    }


def measure(header, netlist, vdd, work):
    """Pump and detector figures at the corner of header, from two ngspice runs in work: pump
    currents from rail to rail, the transfer curve around the lock pulse widths, the
    static offset, the model's charge offset, the reset delay and the lock error's sample and lead
    times."""
    work = Path(work)
    currents = pump_currents(read_currents(run(current_deck(header, netlist, vdd), work, "currents"), vdd))
    lags = sorted(set(WIDE_LAGS) | set(LOCK_LAGS))
    log = run(transfer_deck(header, netlist, vdd, lags), work, "transfer")
    return derive(currents, read_transfer(log, len(lags)), vdd)


def measure_lock(header, netlist, vdd, work):
    """The pump currents, and the transfer's slope, static offset, reset delay and the model's
    charge offset from the runs near lock alone (LOCK_LAGS), in work. Each lag is a run of its own,
    so these are the figures that measure() gives; the lock error's timing needs its wide lags."""
    work = Path(work)
    currents = pump_currents(read_currents(run(current_deck(header, netlist, vdd), work, "currents"), vdd))
    log = run(transfer_deck(header, netlist, vdd, LOCK_LAGS), work, "transfer")
    records = read_transfer(log, len(LOCK_LAGS))
    slope, static, residual, reset = lock_line(records)
    return {**currents, "slope_lock_a": slope, "linearity_c": residual, "static_offset_s": static,
            "cp_q_offset_c": model_charge(currents, static, reset), "pfd_reset_s": reset,
            "transfer_lag_s": [r["lag"] for r in records],
            "transfer_charge_c": [r["charge"] for r in records]}


def transfer_plot(path, result, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lags = np.array(result["transfer_lag_s"]) * 1e9
    charges = np.array(result["transfer_charge_c"]) * 1e15
    figure, axes = plt.subplots(figsize=(5, 3.6))
    axes.plot(lags, charges, ".-", lw=0.8)
    axes.axhline(0, color="0.6", lw=0.5)
    axes.axvline(result["static_offset_s"] * 1e9, color="0.6", lw=0.5, ls="--")
    axes.set_xlabel("divider lag at the detector (ns)")
    axes.set_ylabel("charge a cycle into the filter (fC)")
    axes.set_title(f"Detector and pump at {corner} (schematic), slope "
                   f"{result['slope_lock_a'] * 1e6:.1f} uA near lock", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
