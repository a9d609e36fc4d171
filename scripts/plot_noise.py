#!/usr/bin/env python3
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from a model bench run folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="Krivo output phase noise by source, estimate")
    args = parser.parse_args()

    table = np.genfromtxt(args.folder / "noise.csv", delimiter=",", names=True)
    names = [name for name in table.dtype.names if name not in ("f_hz", "total_dbc")]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for name in names:
        axes.semilogx(table["f_hz"], table[name], linewidth=1, label=name.removesuffix("_dbc"))
    axes.semilogx(table["f_hz"], table["total_dbc"], "k", linewidth=2, label="total")
    axes.set_xlabel("offset from 6 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.set_ylim(max(np.min(table["total_dbc"]) - 40, -200), np.max(table["total_dbc"]) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
