#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from krivo import oscillator, spice  # noqa: E402
import tuning  # noqa: E402

CELLS = {"vco_core", "cap_bank", "dynbias_amp", "div2_cml", "buffer_cml"}
CODE = 0
VCTRL = 0.9
F_GUESS = 6.5e9
# Code 0 at 0.9 V swings widest, so the gate bias settles below the tuning bench's guesses (0.66 V at tt)
VB_GUESSES = (0.58, 0.68)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    return parser.parse_args()


def defined_cells(header, netlist):
    """Subcircuits of the netlist and of the files that the header includes."""
    text = header + netlist
    for path in re.findall(r"^\s*\.include\s+(\S+)", header, re.M | re.I):
        text += Path(path.strip("'\"")).read_text()
    return tuning.cells(text)


def measure(corner, folder):
    """Top of the range: bank code 0 at vctrl 0.9 V, settled there, then read at 200 steps a cycle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    defined = defined_cells(header, netlist)
    missing = CELLS - defined
    if missing:
        raise spice.SimulationError(f"no subcircuit for {', '.join(sorted(missing))}")

    state = oscillator.settle(header, netlist, tuning.body(CODE, VCTRL, defined), folder,
                              ("xvco.vb", *VB_GUESSES), tuning.SETTLE_NODES, frequency=F_GUESS)
    (row,) = tuning.sweep(header, netlist, defined, folder, CODE, [VCTRL], tuning.STEPS_DENSE,
                          state["frequency"], state)
    return {
        "f_high_ghz": row[2] / 1e9,
        "amplitude_v": row[4],
        "settle_residual_mhz": state["residual_hz"] / 1e6,
        "settle_runs": state["runs"],
    }


def main():
    args = arguments()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "core" / args.corner
    figures = measure(args.corner, folder)
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "core")
