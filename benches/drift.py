#!/usr/bin/env python3
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from krivo import oscillator, spice  # noqa: E402

CODES = {"tt": 8, "ss": 4, "ff": 12}  # band nearest 6 GHz at vmid in the tuning bench
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
VDD_LEVELS = (1.14, 1.26)
NOMINAL = (27, 1.2)
ENDS = (0.3, 0.9)
STEPS = 200
SETTLE_RUNS = 8       # most runs of the secant search; cold ff needs more than three
SEARCH_ERROR_MHZ = 56  # band search leaves the band this far from 6 GHz at vmid
MARGIN_MHZ = 10


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1, help="simulations at once")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "drift")
    return parser.parse_args()


def point(netlist, defined, folder, process, temp, vdd):
    """Settle at the band code with vctrl at vdd/2, then the frequency at vmid (and at the ends at 27 C, 1.2 V)."""
    header = spice.header(process, vdd=vdd, temp=temp)
    vmid = vdd / 2
    folder = folder / process / f"temp{temp}_vdd{vdd * 1000:.0f}mV"
    code = CODES[process]
    state = oscillator.settle(header, netlist, tuning.body(code, vmid, defined), folder,
                              ("xvco.vb", *tuning.VB_GUESSES), tuning.SETTLE_NODES, runs=SETTLE_RUNS,
                              currents=tuning.SUPPLIES)
    levels = [vmid] + (list(ENDS) if (temp, vdd) == NOMINAL else [])
    rows = tuning.sweep(header, netlist, defined, folder, code, levels, STEPS, state["frequency"], state)
    last = state["history"][-1]
    return [{"process": process, "code": code, "temp_c": temp, "vdd_v": vdd, "vctrl_v": vctrl, "f_hz": f,
             "steps_per_cycle": steps, "vb_v": state["ic"]["xvco.vb"], "last_settle_vb_v": last["value"],
             "last_settle_vb_drift_v_per_us": last["drift"] * 1e-6, "settle_runs": state["runs"],
             "settle_residual_mhz": state["residual_hz"] / 1e6, "amplitude_v": amplitude}
            for code, vctrl, f, steps, amplitude in rows]


def main():
    args = arguments()
    args.folder.mkdir(parents=True, exist_ok=True)
    netlist = tuning.netlist_text()
    defined = tuning.cells(netlist)
    conditions = [(temp, vdd) for temp in TEMPERATURES for vdd in VDD_LEVELS] + [NOMINAL]

    # SETTLED STATE AND FREQUENCY AT EVERY POINT
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(point, netlist, defined, args.folder, process, temp, vdd)
                for process in PROCESSES for temp, vdd in conditions]
        rows = [row for job in jobs for row in job.result()]

    with open(args.folder / "drift.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # FIGURES
    # The supply is static after calibration, so only the temperature part adds to the search residue.
    figures = {}
    for process in PROCESSES:
        own = [row for row in rows if row["process"] == process]
        at_mid = {(row["temp_c"], row["vdd_v"]): row["f_hz"] for row in own if row["vctrl_v"] == row["vdd_v"] / 2}
        nominal = {row["vctrl_v"]: row["f_hz"] for row in own if (row["temp_c"], row["vdd_v"]) == NOMINAL}
        centre = nominal[NOMINAL[1] / 2]
        temperature = max(abs(at_mid[(TEMPERATURES[1], vdd)] - at_mid[(TEMPERATURES[0], vdd)]) for vdd in VDD_LEVELS)
        supply = max(abs(at_mid[(temp, VDD_LEVELS[1])] - at_mid[(temp, VDD_LEVELS[0])]) for temp in TEMPERATURES)
        figures[f"drift_{process}_mhz"] = (max(at_mid.values()) - min(at_mid.values())) / 1e6
        figures[f"drift_temp_{process}_mhz"] = temperature / 1e6
        figures[f"drift_supply_{process}_mhz"] = supply / 1e6
        figures[f"required_reach_{process}_mhz"] = SEARCH_ERROR_MHZ + temperature / 1e6 + MARGIN_MHZ
        figures[f"f_{process}_nominal_ghz"] = centre / 1e9
        figures[f"reach_{process}_low_mhz"] = (centre - nominal[ENDS[0]]) / 1e6
        figures[f"reach_{process}_high_mhz"] = (nominal[ENDS[1]] - centre) / 1e6
    figures["drift_max_mhz"] = max(figures[f"drift_{process}_mhz"] for process in PROCESSES)
    figures["drift_temp_max_mhz"] = max(figures[f"drift_temp_{process}_mhz"] for process in PROCESSES)
    figures["required_reach_mhz"] = SEARCH_ERROR_MHZ + figures["drift_temp_max_mhz"] + MARGIN_MHZ
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "drift")
