#!/usr/bin/env python3
"""Plots of a lane run: the sampler-input eye, or the strike run's places."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lane import UI, read_run  # noqa: E402
from plot_eye import fold  # noqa: E402
from mazlib.eye import eye_opening  # noqa: E402


def eye(data, times, sub, title, out):
    t = data["time"]
    v = data[f"v(xlane.xsr{sub}.smp)"] - data[f"v(xlane.xsr{sub}.smn)"]
    start = times["t_data"] + 1.5e-9
    height, width = eye_opening(t, v, UI, start, t[-1])

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    fold(axis, t, v, start, t[-1], UI)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("differential (mV)")
    axis.set_title(f"{title}\nheight {height * 1e3:.0f} mVppd, width {width:.2f} UI", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def strikes(data, plan, title, out):
    t = data["time"]
    figure, axes = plt.subplots(len(plan), 1, figsize=(6, 2.2 * len(plan)), dpi=100, sharex=False, squeeze=False)
    axes = axes[:, 0]
    for axis, item in zip(axes, plan):
        span = (t > item["onset"] - 0.3e-9) & (t < item["onset"] + 1.2e-9)
        struck = data[f"v({item['node']})"]
        if item["other"]:
            struck = struck - data[f"v({item['other']})"]
        decision = data["v(xlane.eb_p)"] - data["v(xlane.eb_n)"]
        voted = data["v(xlane.ve_p)"] - data["v(xlane.ve_n)"]
        axis.plot((t[span] - item["onset"]) * 1e12, struck[span] * 1e3, label="struck node", linewidth=0.9)
        axis.plot((t[span] - item["onset"]) * 1e12, decision[span] * 1e3, label="B even sampler", linewidth=0.9)
        axis.plot((t[span] - item["onset"]) * 1e12, voted[span] * 1e3, label="even voter", linewidth=0.9)
        polarity = "injected" if item.get("injected") else "drawn"
        axis.set_title(f"{item['place']}, bit {item['bit']} ({item['value']}), charge {polarity}", fontsize=9)
        axis.set_ylabel("mV")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time after strike onset (ps)")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir", help="run folder of benches/lane.py")
    parser.add_argument("--sub", default="a", choices=list("abc"))
    parser.add_argument("--strike", action="store_true")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    folder = Path(args.rundir)
    info = json.loads((folder / "lane_run.json").read_text())
    data = read_run(folder / "lane.dat")
    title = f"transistor lane, {info['corner']}, schematic"
    if args.strike:
        strikes(data, info["strikes"], f"strike run in sub-receiver B, {title}", args.out)
    else:
        eye(data, info["times"], args.sub, f"sub-receiver {args.sub.upper()} sampler input, {title}", args.out)
    print(f"plot_lane: written {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
