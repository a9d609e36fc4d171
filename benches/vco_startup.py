#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from krivo import measure, oscillator, spice  # noqa: E402

LENGTH = 5.12e-6
STEPS = 30
CODE = tuning.SETTLE_CODE
WINDOW = 20e-9        # envelope and frequency windows
SLOW = ["xvco.vb", "xvco.vcs", "xvco.xcore.vtg", "xvco.xcore.vgv", "xvco.xcore.vgf"]
STARTED_V = 0.1        # single-ended amplitude that counts as started
SETTLED = 0.05         # share of the settled amplitude for the settle time


def cold_body(vmid, defined):
    """The tuning bench's sources and loads, with the supplies ramped up from zero."""
    text = tuning.body(CODE, vmid, defined)
    for name in ("vsup vdd", "vsbias vdd_bias", "vsib vdd_amp", "vsref vddr", "vsload vddl"):
        if f"{name} 0 {{vdd}}" not in text:
            raise spice.SimulationError(f"the tuning body has no supply {name}")
        text = text.replace(f"{name} 0 {{vdd}}", f"{name} 0 pwl(0 0 10n {{vdd}})")

    # The sequencer holds hold high through the bias and dynamic-bias settle phases, which this run
    # spans, so the tail and varactor bias filters stay precharged.
    tied = " b3 0 vmid "
    if tied not in text:
        raise spice.SimulationError("the tuning body no longer ties the oscillator's hold pin")
    text = text.replace(tied, " b3 hold vmid ") + "vhold hold 0 pwl(0 0 10n {vdd})\n"
    # ngspice transients carry no device noise, so a 50 uA, 30 ps pulse every 200 ns stands in for it
    # and breaks the symmetry of the tank.
    return text + "inoise tankn tankp pulse(0 50u 20n 10p 10p 20p 200n)\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--length", type=float, default=LENGTH)
    parser.add_argument("--reuse", action="store_true", help="take the cold start from an earlier run")
    args = parser.parse_args()
    length = args.length
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "vco" / "startup" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(args.corner)
    netlist = spice.netlist(["vco_core", "cap_bank", "dynbias_amp", "bias"]) + spice.parents("vco")
    defined = tuning.cells(netlist)
    vdd = spice.corner_values(args.corner)["vdd"]
    f_guess = 6e9

    # COLD START
    step = 1.0 / (f_guess * STEPS)
    deck = (f"startup\n{header}{netlist}{cold_body(vdd / 2, defined)}"
            f".save v(tankp) v(tankn) {' '.join(f'v({node})' for node in SLOW)}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption method=trap\n"
            f"tran {step:.6e} {length:.6e} 0 {step:.6e} uic\n"
            f"wrdata cold.txt v(tankp) v(tankn) {' '.join(f'v({node})' for node in SLOW)}\n.endc\n.end\n")
    if not (args.reuse and (folder / "cold.txt").exists()):
        spice.run(deck, folder, "cold")
    table = spice.read_table(folder / "cold.txt")
    t = table["time"]
    shape = measure.envelope(t, table["v(tankp)"], table["v(tankn)"], WINDOW)
    np.savetxt(folder / "envelope.txt", shape, header="t_s amplitude_v")
    tail = shape[shape[:, 0] > length - min(1e-6, length / 2)]
    started = bool(np.any(shape[:, 1] > STARTED_V))
    start_time = float(shape[np.argmax(shape[:, 1] > STARTED_V), 0]) if started else float("nan")
    swing = table["v(tankp)"] - table["v(tankn)"]
    f_end = measure.frequency(t, swing, 0.0, t_start=length - 50e-9)
    end = {node: float(np.mean(table[f"v({node})"][t > length - 50e-9])) if f"v({node})" in table else float("nan")
           for node in SLOW}

    # SECANT STATE AT THE SAME STEP
    state = oscillator.settle(header, netlist, tuning.body(CODE, vdd / 2, defined), folder,
                              ("xvco.vb", *tuning.VB_GUESSES), tuning.SETTLE_NODES, steps=STEPS)

    settled_time = measure.settle_time(shape[:, 0], shape[:, 1], state["amplitude"], SETTLED * state["amplitude"])

    figures = {
        "started": int(started),
        "start_us": start_time * 1e6,
        "settled_us": settled_time * 1e6 if settled_time is not None else -1.0,
        "amplitude_end_v": float(np.mean(tail[:, 1])),
        "amplitude_ripple_last_us_v": float(np.ptp(tail[:, 1])),
        "f_end_mhz": f_end / 1e6,
        "f_settled_mhz": state["frequency"] / 1e6,
        "f_difference_mhz": (f_end - state["frequency"]) / 1e6,
        "amplitude_settled_v": state["amplitude"],
        "vb_end_v": end["xvco.vb"],
        "vb_settled_v": state["ic"]["xvco.vb"],
        "vcs_end_v": end["xvco.vcs"],
        "vtg_end_v": end["xvco.xcore.vtg"],
        "vgv_end_v": end["xvco.xcore.vgv"],
        "vgv_settled_v": state["ic"]["xvco.xcore.vgv"],
        "vgf_end_v": end["xvco.xcore.vgf"],
        "cpu_s": spice.cpu_seconds(),
    }
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "vco_startup")
