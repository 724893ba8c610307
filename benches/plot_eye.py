#!/usr/bin/env python3
"""Eye diagram of a differential waveform written by ngspice wrdata."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mazlib.eye import eye_opening   # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402


def fold(axis, t, v, start, stop, ui):
    """Plot v from start to stop folded two UI a trace; return the trace count."""
    grid = np.arange(start, stop, ui / 64)
    samples = np.interp(grid, t, v)
    per_trace = 128
    phase = np.arange(per_trace) / 64
    traces = len(samples) // per_trace
    for index in range(traces):
        axis.plot(phase, samples[index * per_trace:(index + 1) * per_trace] * 1e3,
                  color="tab:blue", linewidth=0.4, alpha=0.4)
    return traces


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file")
    parser.add_argument("--vector", default="vdiff")
    parser.add_argument("--ui", type=float, default=62.5e-12)
    parser.add_argument("--start", type=float, required=True, help="first time of the eye, s")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    data = read_wrdata(args.data, [args.vector])
    t, v = data["time"], data[args.vector]
    height, width = eye_opening(t, v, args.ui, args.start)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    traces = fold(axis, t, v, args.start, t[-1], args.ui)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("differential (mV)")
    axis.set_title(f"{args.title}\nheight {height * 1e3:.0f} mVppd, width {width:.2f} UI", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_eye: {traces} traces written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
