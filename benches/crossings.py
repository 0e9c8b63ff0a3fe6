#!/usr/bin/env python3
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench.ngspice import SimulationError, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MAX_JOBS = 2


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    passives: str    # the res corner, and the cap corner unless cap names its own
    vdd: float
    temp: float
    cap: str = ""

    @property
    def cap_corner(self):
        return self.cap or self.passives


# CONDITIONS
# The slow-cold and fast-hot crossings keep the passives of their CI corner. The passive
# crossings keep the supply and temperature of their transistors' CI corner.
CROSSINGS = {
    "ss_cold": Condition("ss", "wcs", 1.14, -40),
    "ff_hot": Condition("ff", "bcs", 1.14, 105),
    "ss_bcs": Condition("ss", "bcs", 1.14, 105),
    "ff_wcs": Condition("ff", "wcs", 1.26, -40),
    # The frequency extremes: the res and cap corners apart, each on the side that moves the bank
    # the same way as the transistors, supply and temperature (benches/crossings.toml).
    "ff_wcs_hot": Condition("ff", "bcs", 1.26, 105, cap="wcs"),
    "ss_bcs_cold": Condition("ss", "wcs", 1.14, -40, cap="bcs"),
}
CI_CORNERS = {
    "tt": Condition("tt", "typ", 1.2, 27),
    "ss": Condition("ss", "wcs", 1.14, 105),
    "ff": Condition("ff", "bcs", 1.26, -40),
}
CONDITIONS = {**CROSSINGS, **CI_CORNERS}


@dataclass(frozen=True)
class Check:
    figure: str
    low: object = None    # number, or a function of vdd
    high: object = None
    reason: str = ""

    def bounds(self, vdd):
        def value(bound):
            return bound(vdd) if callable(bound) else bound
        return value(self.low), value(self.high)

    def holds(self, value, vdd):
        low, high = self.bounds(vdd)
        return (low is None or value >= low) and (high is None or value <= high)


@dataclass(frozen=True)
class Deck:
    path: str
    figures: tuple
    checks: tuple
    sections: str = ""    # regular expression of a line that opens a section; group 1 names it
    derived: tuple = ()   # (name, function of the figures)


# DECKS AND CRITERIA
MMD_SWEEP = ("periods", "missing", "errors_next", "errors_late", "div_delay_ps",
             "div_delay_spread_ps", "power_mw")
DECKS = {
    "bias": Deck(
        "benches/bias.sp",
        ("ib_cp_ua", "ib_vco_ua", "ib_div_ua", "ib_buf_ua", "ib_win_ua", "r1_kohm", "icp_r1_v",
         "supply_ua", "own_power_uw", "start_us", "ib_off_na", "restart_ns"),
        (Check("icp_r1_v", 0.2 / 1.3 ** 0.5, 0.2 * 1.3 ** 0.5, "Icp R1 spread of 1.3 about 0.2 V"),
         Check("start_us", None, 2.0, "bias and VCO start in 2 us"),
         Check("restart_ns", None, 1000, "the sequencer's 1 us bias step"),
         Check("ib_off_na", None, 100, "off below 1% of 10 uA"))),
    "loopfilter": Deck(
        "benches/loopfilter.sp",
        ("thevenin_ohm", "preset_mv", "leak_low_na", "leak_high_na", "cp_switch_ff", "settle_ns",
         "c1_error_mv", "cp_error_mv", "vtune_error_mv", "release_step_mv", "preset_supply_ma"),
        (Check("thevenin_ohm", None, 400, "preset source 400 ohm or less"),
         Check("settle_ns", None, 200, "105 pF within 1 mV in 0.2 us"),
         Check("c1_error_mv", None, 1.0, "within 1 mV at 0.2 us"),
         Check("cp_error_mv", None, 1.0, "within 1 mV at 0.2 us"),
         Check("vtune_error_mv", None, 1.0, "within 1 mV at 0.2 us"),
         Check("release_step_mv", -0.5, 0.5, "preset to a fraction of a millivolt"),
         Check("leak_low_na", -70, 70, "below 1% of the 7 uA bleed"),
         Check("leak_high_na", -70, 70, "below 1% of the 7 uA bleed"))),
    "buffer": Deck(
        "benches/buffer.sp",
        ("power_mw", "off_supply_na", "lop_swing_v", "lon_swing_v", "rise_ps", "fall_ps",
         "duty_pct", "skew_ps", "tank_cap_ff", "tank_rpar_kohm"),
        (Check("lop_swing_v", lambda vdd: 0.8 * vdd, None, "rail to rail into the mixer"),
         Check("lon_swing_v", lambda vdd: 0.8 * vdd, None, "rail to rail into the mixer"),
         Check("rise_ps", None, 100, "a quarter of the 410 ps period"),
         Check("fall_ps", None, 100, "a quarter of the 410 ps period"),
         Check("duty_pct", 45, 55, "LO duty cycle"),
         Check("skew_ps", -20, 20, "lop against lon"))),
    "pfdcp": Deck(
        "benches/pfdcp.sp",
        ("up_low_ua", "up_mid_ua", "up_high_ua", "dn_low_ua", "dn_mid_ua", "dn_high_ua", "bleed_ua",
         "mismatch_mid_pct", "slope_zero_ua", "slope_lock_ua", "slope_wide_ua", "static_offset_ns",
         "up_min_ps", "dn_min_ps", "skew_max_ps", "sample_delay_ns", "lead_delay_ns",
         "lockerr_ref_1ns", "lockerr_ref_4ns", "lockerr_div_1ns", "lockerr_div_4ns",
         "idd_pfd_ua", "idd_cp_ua", "power_uw"),
        (Check("skew_max_ps", None, 10, "complementary outputs within 10 ps"),
         Check("sample_delay_ns", 2.4, 3.6, "3 ns within 20%"),
         Check("lead_delay_ns", 2.0, 3.0, "about 2.5 ns within 20%"),
         Check("lockerr_ref_1ns", None, 0, "clear at the lock lead"),
         Check("lockerr_ref_4ns", 1, None, "flags a 4 ns lag"),
         Check("lockerr_div_1ns", None, 0, "clear at a 1 ns divider lead"),
         Check("lockerr_div_4ns", 1, None, "flags a 4 ns divider lead"),
         Check("mismatch_mid_pct", -10, 10, "up against down at mid-rail"),
         Check("up_window_pct", 90, None, "compliance 0.3 V to vdd - 0.3 V"),
         Check("dn_window_pct", 90, None, "compliance 0.3 V to vdd - 0.3 V")),
        derived=(("up_window_pct",
                  lambda f: 100 * min(f["up_low_ua"], f["up_high_ua"]) / f["up_mid_ua"]),
                 ("dn_window_pct",
                  lambda f: 100 * min(f["dn_low_ua"], f["dn_high_ua"]) / f["dn_mid_ua"]))),
    "mmd": Deck(
        "benches/mmd.sp",
        tuple(f"{fin}.{name}" for fin in ("2.05e9", "2.9e9") for name in MMD_SWEEP)
        + ("16.count", "31.count", "cin_p_ff", "cin_n_ff"),
        tuple(Check(f"{fin}.{name}", low, high, reason) for fin in ("2.05e9", "2.9e9")
              for name, low, high, reason in (("periods", 7, 7, "seven periods counted"),
                                              ("missing", None, 0, "every div edge present"),
                                              ("errors_next", None, 0, "each word sets the next period")))
        + (Check("16.count", 15.9, 16.1, "ratio 16"), Check("31.count", 30.9, 31.1, "ratio 31")),
        r"^(?:fin = (\S+)|ratio (\d+))$"),
}


# DECK REWRITE
def rewrite(text, condition, root=ROOT):
    """The deck at one condition: kit corners, vdd and temperature, with absolute includes."""
    swaps = [
        (r"(cornerMOSlv\.lib\s+)mos_tt\b", rf"\g<1>mos_{condition.process}"),
        (r"(cornerRES\.lib\s+)res_typ\b", rf"\g<1>res_{condition.passives}"),
        (r"(cornerCAP\.lib\s+)cap_typ\b", rf"\g<1>cap_{condition.cap_corner}"),
        (r"^\.param vdd=1\.2$", f".param vdd={condition.vdd:g}"),
    ]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise CrossingError(f"'{pattern}' matched {count} lines, not one")
    text, count = re.subn(r"^\.temp\s+\S+$", f".temp {condition.temp:g}", text, flags=re.MULTILINE)
    if count == 0:
        text = re.sub(r"^(\.param vdd=.*)$", rf"\1\n.temp {condition.temp:g}", text, count=1,
                      flags=re.MULTILINE)
    elif count > 1:
        raise CrossingError(f"{count} .temp lines")
    return text.replace("../circuits/", f"{root}/circuits/")


# LOG READING
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def check_temperature(log, temp):
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not temps:
        raise CrossingError("the log names no analysis temperature")
    wrong = [value for value in temps if abs(value - temp) > 1e-6]
    if wrong:
        raise CrossingError(f"analysis at {wrong[0]:g} C, not {temp:g} C")


def read_figures(log, deck):
    """Figures printed as 'name = number', prefixed by their section where the deck has them."""
    wanted = set(deck.figures)
    found = {}
    section = None
    for line in log.splitlines():
        line = line.strip()
        if deck.sections:
            opening = re.match(deck.sections, line)
            if opening:
                section = next(group for group in opening.groups() if group is not None)
                continue
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line)
        if not match:
            continue
        name = match.group(1)
        if section and f"{section}.{name}" in wanted:
            name = f"{section}.{name}"
        elif name not in wanted:
            continue
        if name in found:
            raise CrossingError(f"{name} printed twice")
        text = match.group(2)
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise CrossingError(f"{name} reads '{text}', not a number")
        found[name] = float(text)
    missing = [name for name in deck.figures if name not in found]
    if missing:
        raise CrossingError(f"missing figures: {', '.join(missing)}")
    for name, function in deck.derived:
        found[name] = function(found)
    return found


def shown(deck):
    return deck.figures + tuple(name for name, _ in deck.derived)


def judge(figures, deck, condition):
    """Criteria missed at one condition, as (figure, value, reason)."""
    misses = []
    for check in deck.checks:
        value = figures[check.figure]
        if not check.holds(value, condition.vdd):
            misses.append((check.figure, value, check.reason))
    return misses


def spread(figures_by_condition, figure):
    """Largest over smallest of one figure across the conditions run."""
    values = [figures[figure] for figures in figures_by_condition.values()]
    if not values or min(values) <= 0:
        raise CrossingError(f"no positive {figure} to take a spread of")
    return max(values) / min(values)


# RUNS
def run_one(deck_name, condition_name, out):
    deck = DECKS[deck_name]
    condition = CONDITIONS[condition_name]
    text = rewrite((ROOT / deck.path).read_text(), condition)
    log = run(text, Path(out) / condition_name / deck_name, deck_name)
    check_temperature(log, condition.temp)
    return read_figures(log, deck)


def run_all(deck_names, condition_names, out, jobs):
    jobs = min(jobs, MAX_JOBS)
    # longest decks first
    order = sorted(((d, c) for d in deck_names for c in condition_names),
                   key=lambda pair: (pair[0] not in ("pfdcp", "mmd"), pair))
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(run_one, *pair, out) for pair in order}
        for pair, future in futures.items():
            try:
                results[pair] = future.result()
            except (SimulationError, CrossingError, OSError) as error:
                results[pair] = error
    return results


# TABLES
def cell(value):
    return f"{value:.4g}"


def bound_text(check):
    """The criterion as printed; a bound that follows the supply is shown per volt of vdd."""
    def text(bound):
        return f"{cell(bound(1.0))} vdd" if callable(bound) else cell(bound)
    low, high = check.low, check.high
    if low is not None and high is not None:
        return f"{text(low)} to {text(high)}" if low != high else f"= {text(low)}"
    return f">= {text(low)}" if low is not None else f"<= {text(high)}"


def tables(results, deck_names, condition_names):
    """One table a deck, figures by condition, and the list of failures."""
    lines = []
    failures = []
    for deck_name in deck_names:
        deck = DECKS[deck_name]
        checks = {check.figure: check for check in deck.checks}
        misses = {}
        for condition_name in condition_names:
            result = results[(deck_name, condition_name)]
            if isinstance(result, Exception):
                continue
            for figure, value, reason in judge(result, deck, CONDITIONS[condition_name]):
                misses[(figure, condition_name)] = value
                failures.append(f"{deck_name} {condition_name}: {figure} = {cell(value)} "
                                f"({bound_text(checks[figure])}, {reason})")
        header = ["figure", *condition_names, "criterion"]
        rows = []
        for figure in shown(deck):
            row = [figure]
            for condition_name in condition_names:
                result = results[(deck_name, condition_name)]
                if isinstance(result, Exception):
                    row.append("ERROR")
                    continue
                text = cell(result[figure])
                row.append(text + " FAIL" if (figure, condition_name) in misses else text)
            row.append(bound_text(checks[figure]) if figure in checks else "")
            rows.append(row)
        for condition_name in condition_names:
            result = results[(deck_name, condition_name)]
            if isinstance(result, Exception):
                failures.append(f"{deck_name} {condition_name}: {result}")
        lines.append(f"### {deck_name} ({deck.path})")
        lines.append("")
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        if deck_name == "bias":
            good = {c: results[("bias", c)] for c in condition_names
                    if not isinstance(results[("bias", c)], Exception)}
            if good:
                ratio = spread(good, "icp_r1_v")
                lines.append("")
                lines.append(f"Icp R1 spread over these conditions: {ratio:.3f} (1.3 max)")
                if ratio > 1.3:
                    failures.append(f"bias: Icp R1 spread {ratio:.3f} over 1.3")
        lines.append("")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="block decks at the crossing corners")
    parser.add_argument("--corners", default="crossings",
                        help="'crossings', 'all', or names with commas: " + ", ".join(CONDITIONS))
    parser.add_argument("--decks", default=",".join(DECKS), help="deck names with commas")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()

    if args.corners == "crossings":
        condition_names = list(CROSSINGS)
    elif args.corners == "all":
        condition_names = list(CI_CORNERS) + list(CROSSINGS)
    else:
        condition_names = args.corners.split(",")
    deck_names = args.decks.split(",")
    unknown = [name for name in condition_names if name not in CONDITIONS]
    unknown += [name for name in deck_names if name not in DECKS]
    if unknown:
        parser.error(f"unknown names: {', '.join(unknown)}")

    for name in condition_names:
        condition = CONDITIONS[name]
        print(f"{name}: mos_{condition.process}, res {condition.passives}, cap {condition.cap_corner}, "
              f"vdd {condition.vdd:g} V, {condition.temp:g} C")
    print()
    results = run_all(deck_names, condition_names, args.out, args.jobs)
    lines, failures = tables(results, deck_names, condition_names)
    text = "\n".join(lines)
    print(text)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "tables.md").write_text(text + "\n")
    if failures:
        print("FAILURES")
        print("\n".join(failures))
        return 1
    print("every deck ran and met its criteria at every condition")
    return 0


if __name__ == "__main__":
    sys.exit(main())
