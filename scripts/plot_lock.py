#!/usr/bin/env python3
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Lock transient from a loop bench run folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="Krivo lock transient")
    args = parser.parse_args()

    phase = np.genfromtxt(args.folder / "phase_error.csv", delimiter=",", names=True)
    vctrl = np.genfromtxt(args.folder / "vctrl.csv", delimiter=",", names=True)
    final = phase["error_s"][-5:].mean()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=False)
    top.plot(phase["cycle"], phase["error_s"] * 1e12, "o-", markersize=3, label="transistors")
    model_file = args.folder / "model_phase_error.csv"
    if model_file.exists():
        # The model is drawn about the transistors' final error, since each record settles at its own offset.
        model = np.genfromtxt(model_file, delimiter=",", names=True)
        shifted = model["error_s"] - model["error_s"][-5:].mean() + final
        top.plot(model["cycle"], shifted * 1e12, "--", color="tab:orange", label="model, same final error")
    top.axhspan((final - 25e-12) * 1e12, (final + 25e-12) * 1e12, color="tab:green", alpha=0.15,
                label="final error ± 25 ps")
    top.set_xlabel("reference cycle")
    top.set_ylabel("phase error at PFD (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(vctrl["time_s"] * 1e9, vctrl["vctrl_v"])
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
