#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from krivo import measure, spice, spur  # noqa: E402
from charge_pump import EDGE, IREF, NOMINAL_CODE  # noqa: E402  the pump as the charge-pump bench drives it

UNIT = 88e-6
EN_RISE = 20e-9
STEP = 1e-9
SETTLED = 0.01
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot_low"]

# The sequencer enables the pump at the start of the loop close phase (64 logic cycles), so the pump
# current must be within 1 % of its operating point before that phase ends. The run goes on for a second
# phase, so that a current that leaves the band again is seen.
CLOSE_PHASE = 1.28e-6
STOP = EN_RISE + 2 * CLOSE_PHASE


def deck(corner):
    """The pump with up closed into vmid through an ammeter, its reference running from the start.

    The DC value holds en high for the operating point that the run must reach; the transient starts from
    the operating point with en low and raises en after EN_RISE.
    """
    text = "pump start-up bench\n" + spice.header(corner) + spice.netlist(["charge_pump"])
    text += f"vvdd vdd 0 {{vdd}}\niiref vdd iref {IREF}\n"
    text += "".join(f"vicp{bit} icp{bit} 0 {{vdd*{(NOMINAL_CODE >> bit) & 1}}}\n" for bit in range(3))
    text += "vup up 0 {vdd}\nvupb upb 0 0\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
    text += f"ven ens 0 dc {{vdd}} pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + EDGE:.6g} {{vdd}})\nren ens en 1k\n"
    text += "xcp up upb dn dnb out icp0 icp1 icp2 iref en vdd 0 charge_pump\nvm out 0 {vdd/2}\n"
    # Gear, because trap rings on the step of a turn-on and can hold an ammeter outside a 1 % band
    text += f"""
.options method=gear
.control
op
let operating = i(vm)
print operating
save i(vm)
tran {STEP:.4g} {STOP:.6g} 0 {STEP:.4g}
set wr_singlescale
set wr_vecnames
wrdata {corner}.txt i(vm)
.endc
.end
"""
    return text


def settle(time, current, operating, nominal):
    """Time from en rising to the pump current's last entry into 1 % of its operating point, None if the
    record ends outside it.

    An operating point that had also found the zero-current state would pass any run, so one under half
    the nominal current is refused.
    """
    operating = float(operating)
    if not (np.isfinite(operating) and np.isfinite(nominal) and nominal > 0):
        raise ValueError("the operating point or the nominal current is not finite and positive")
    if operating < nominal / 2:
        raise ValueError(f"operating point {operating * 1e6:.3g} uA is under half of {nominal * 1e6:.3g} uA")
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size and time[0] > EN_RISE:
        raise ValueError(f"the record starts at {time[0]:.3g} s, after en rises")
    settled = measure.settle_time(time, current, operating, SETTLED * operating)
    if settled is None:
        return None
    # Within the band before en rose is no start-up at all
    if settled < EN_RISE:
        raise ValueError(f"the current is within 1 % of its operating point from {settled:.3g} s, before en rises")
    return settled - EN_RISE


def verdict(settles, bound):
    """The slowest corner's settle time and whether every corner settled within bound; a corner that never
    settled counts as infinitely slow."""
    if not settles:
        raise ValueError("no corners")
    times = [np.inf if value is None else float(value) for value in settles.values()]
    if any(np.isnan(value) or value < 0 for value in times):
        raise ValueError("a settle time is negative or not a number")
    slowest = max(times)
    return slowest, slowest <= bound


def main():
    parser = argparse.ArgumentParser()
    # Under signoff the bench runs at signoff's corner alone; by hand at every corner of CORNERS
    default = [os.environ["SIGNOFF_CORNER"]] if os.environ.get("SIGNOFF_CORNER") else CORNERS
    parser.add_argument("--corners", nargs="+", default=default, choices=sorted(spice.KNOWN))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pump_startup"))
    args = parser.parse_args()
    corners = list(dict.fromkeys(args.corners))
    folder = args.folder
    folder.mkdir(parents=True, exist_ok=True)
    # One start-up file before the runs, so that no run reads it while another rewrites it
    os.environ.update(spice.spiceinit(folder))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: pool.submit(spice.run, deck(corner), folder, corner) for corner in corners}
        logs = {corner: job.result() for corner, job in jobs.items()}

    nominal = (4 + NOMINAL_CODE) * UNIT
    figures = {}
    settles = {}
    for corner in corners:
        values = spice.measures(logs[corner])
        if "operating" not in values:
            raise spice.SimulationError(f"{folder / corner}.log: no operating point")
        table = spur.distinct_times(spice.read_table(folder / f"{corner}.txt"))
        if "i(vm)" not in table:
            raise spice.SimulationError(f"{folder / corner}.txt: no pump current")
        settles[corner] = settle(table["time"], table["i(vm)"], values["operating"], nominal)
        figures[f"icp_ua_{corner}"] = values["operating"] * 1e6
        if settles[corner] is not None:
            figures[f"settle_ns_{corner}"] = settles[corner] * 1e9
    slowest, passed = verdict(settles, CLOSE_PHASE)
    if np.isfinite(slowest):
        figures["settle_ns_slowest"] = slowest * 1e9
    figures["settle_bound_ns"] = CLOSE_PHASE * 1e9
    figures["startup_ok"] = int(passed)
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)
    if not passed:
        late = [corner for corner, value in settles.items() if value is None or value > CLOSE_PHASE]
        raise ValueError(f"the pump current is not within 1 % of its operating point by {CLOSE_PHASE * 1e9:.0f} ns "
                         f"after en at {', '.join(late)}")


if __name__ == "__main__":
    spice.bench_main(main, "pump_startup")
