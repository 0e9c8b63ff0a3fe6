import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SIMULATOR = ROOT / "build" / "model" / "Vtb_piafrac"
CHANNEL = 20
RUN_US = 70.0
STATES = ["off", "bias", "vco", "preset", "search", "close", "wait", "locked", "fault"]


def read_trace(path):
    with open(path) as trace:
        names = trace.readline().split()
    if names[:2] != ["t_s", "f_hz"]:
        raise ValueError(f"{path}: unexpected header {names}")
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def main(work, output):
    work.mkdir(parents=True, exist_ok=True)
    trace_path = work / "coldstart_trace.txt"
    result = subprocess.run([str(SIMULATOR), "+scenario=coldstart", f"+channel={CHANNEL}",
                             f"+run_us={RUN_US}", f"+trace={trace_path}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    trace = read_trace(trace_path)
    time_us = trace["t_s"] * 1e6
    channel_hz = (2402 + 2 * CHANNEL) * 1e6
    running = trace["f_hz"] > 0

    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1]})
    axes[0].plot(time_us[running], (trace["f_hz"][running] - channel_hz) * 1e-6, lw=0.6)
    axes[0].set_ylim(-60, 60)
    axes[0].set_ylabel("f - channel (MHz)")
    axes[0].grid(True, alpha=0.3)
    axes[1].step(time_us, trace["band"], where="post")
    axes[1].set_ylabel("band")
    axes[2].step(time_us, trace["state"], where="post")
    axes[2].set_yticks(range(len(STATES)))
    axes[2].set_yticklabels(STATES, fontsize=6)
    axes[2].set_ylabel("state")
    axes[2].set_xlabel("time (us)")
    locked = np.flatnonzero(trace["locked"] > 0)
    if locked.size:
        for axis in axes:
            axis.axvline(time_us[locked[0]], color="k", ls=":", lw=0.8)
    axes[0].set_title(f"Cold start on channel {CHANNEL}: control RTL around the model "
                      "at plan values", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"plot = {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2])))
