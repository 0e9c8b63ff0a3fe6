#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import ngspice, raw, tunewin  # noqa: E402


def main():
    header, netlist, work, corner, vdd, _temp = ngspice.bench_env()
    print(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED', 'not set')}")
    result = tunewin.measure(header, netlist, vdd, work)

    # SWITCHING POINTS
    points, hysteresis = result["points"], result["hysteresis"]
    print(f"window ends {tunewin.WINDOW_END:.3f} and {vdd - tunewin.WINDOW_END:.3f} V, "
          f"worst point {result['worst']}")
    for name in ("lo_up", "lo_down", "hi_up", "hi_down"):
        print(f"{name}_v = {points[name]:.5f}")
    print(f"lo_hysteresis_mv = {hysteresis['lo'] * 1e3:.2f}")
    print(f"hi_hysteresis_mv = {hysteresis['hi'] * 1e3:.2f}")

    # DELAY, KICK AND POWER
    for name, delay in result["delays"].items():
        print(f"{name}_delay_ns = {delay * 1e9:.1f}")
    kick = max(abs(charge) for charge in result["kicks"].values())
    print(f"kick_fc = {kick * 1e15:.3f}")
    print(f"kick_mv = {kick / tunewin.C1 * 1e3:.5f}")
    print(f"c1_current_pa = {result['c1_current'] * 1e12:.2f}")
    for name, power in result["powers"].items():
        print(f"power_{name}_uw = {power * 1e6:.2f}")
    print(f"power_uw = {max(result['powers'].values()) * 1e6:.2f}")
    print(f"off_current_na = {result['off_current'] * 1e9:.2f}")
    print(f"reference_ua = {result['reference_current'] * 1e6:.3f}")
    print(f"runs_repeated = {result['retries']}")

    # CPU AND STEPS
    for line in ngspice.profile_lines("tunewin_ngspice"):
        print(line)
    print(f"bench_cpu_min = {ngspice.cpu_minutes():.3f}")
    print(f"threshold_error_mv = {result['threshold_error'] * 1e3:.2f}")


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    try:
        main()
    except (tunewin.MeasurementError, ngspice.SimulationError, raw.RawFileError) as error:
        raise SystemExit(f"tunewin bench failed: {error}") from None
