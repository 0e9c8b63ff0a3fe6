#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import fit  # noqa: E402
from pllbench import vco  # noqa: E402
from pllbench import ngspice  # noqa: E402
from pllbench import tunewin  # noqa: E402
from pllbench.ngspice import bench_env  # noqa: E402


def curves_plot(path, curves, vdd, corner, view):
    try:
        import matplotlib
    except ImportError:
        print(f"{path.name} not written: matplotlib is not installed", file=sys.stderr)
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 4))
    for code, (vtunes, frequencies) in sorted(curves.items()):
        axes.plot(vtunes, frequencies / 1e9, ".-", lw=0.8, ms=3)
    axes.axhspan(2.39, 2.49, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO bands 0 to 15 at {corner}, vdd {vdd:.2f} V ({view} bank)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    header, netlist, work, corner, vdd, temp = bench_env()
    work.mkdir(parents=True, exist_ok=True)

    # LOCK WINDOW
    # A band counts only where the logic can lock on it (DR41): inside the pump window and between
    # the window comparator's release points at this corner.
    points = tunewin.release_points(header, netlist, vdd, work / "tunewin")
    ends = vco.lock_window(vdd, points)
    print(f"lock window {ends[0]:.4f} to {ends[1]:.4f} V: the pump window {vco.window(vdd)[0]:.3f} to "
          f"{vco.window(vdd)[1]:.3f} V inside lo's release at {points['lo_up']:.4f} V and hi's at "
          f"{points['hi_down']:.4f} V")
    print(f"lock_window_low_v = {ends[0]:.4f}")
    print(f"lock_window_high_v = {ends[1]:.4f}")

    # TUNING CURVES
    view = vco.bank_view(netlist)
    print(f"vco_tune netlist: {view}")
    curves = fit.tuning_curves(header, netlist, vdd, temp, work / "curves", ends=ends)
    near = vco.nearest_band(curves, vdd)

    # GAIN, CORE POWER AND THE TAIL NODE'S MEAN
    core = vco.gain_and_core(near, header, netlist, vdd, work / "gain")
    result = vco.figures(curves, vdd, core["kvco_hz_per_v"], ends)

    for code, (vtunes, frequencies) in sorted(curves.items()):
        points = "  ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(vtunes, frequencies))
        print(f"band {code:2d}: {points}")
    print(f"band nearest 2440 MHz: {near}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"power_mw = {core['power_w'] * 1e3:.4f}")

    # TAIL PUSHING AND GATE FILTER
    try:
        tail = vco.tail_figures(near, vdd / 2, header, netlist, vdd, work / "tail",
                                start=core["tail_mean_v"])
    except (vco.MeasurementError, ngspice.SimulationError) as error:
        verdict = f"the tail runs failed: {error}"
    else:
        for line in vco.tail_lines(tail, near, vdd):
            print(line)
        verdict = vco.preset_verdict(tail["preset_shift_hz"])

    # CPU AND STEPS
    for line in ngspice.profile_lines("vco_ngspice"):
        print(line)
    print(f"bench_cpu_min = {ngspice.cpu_minutes():.2f}")

    curves_plot(work / "tuning_curves.png", curves, vdd, corner, view)
    if verdict is not None:
        print(f"FAIL: {verdict}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
