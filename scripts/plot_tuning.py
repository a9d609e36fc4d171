#!/usr/bin/env python3
import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", type=Path)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--label", default="extracted core and bank", help="what was simulated")
    args = parser.parse_args()
    source = args.csv or ROOT / "build" / "tuning" / args.corner / "tuning.csv"
    target = args.out or ROOT / "doc" / "plots" / f"tuning_{args.corner}.png"

    # Lines join the coarse runs, which every code has; the finer runs are marked on their own
    # because trap at the coarse step reads about 0.13 % low.
    curves = defaultdict(dict)
    with open(source) as handle:
        for row in csv.DictReader(handle):
            code, vctrl, steps = int(row["code"]), float(row["vctrl"]), int(row["steps_per_cycle"])
            curves[(code, steps)][vctrl] = float(row["f_hz"]) / 1e9
    coarse = min(steps for _, steps in curves)

    figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
    colours = plt.cm.viridis
    for code, steps in sorted(curves):
        points = sorted(curves[(code, steps)].items())
        x, y = [v for v, _ in points], [f for _, f in points]
        if steps == coarse:
            axes.plot(x, y, marker=".", markersize=3, linewidth=1, color=colours(code / 15), label=str(code))
        else:
            axes.plot(x, y, linestyle="none", marker="x", markersize=3, color="black")
    axes.axhline(6.0, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, {args.label}, {args.corner}")
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main()
