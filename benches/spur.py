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
from krivo import measure, oscillator, spice, spur  # noqa: E402
import tuning  # noqa: E402

FREF = 200e6
PERIOD = 1 / FREF
TARGET = 6.0e9
EDGE = 30e-12
NOMINAL_CODE = 4

# OSCILLATOR GAIN
# Every code at vmid at the coarse step finds the band, then the found band is swept at the fine step.
CODES = range(16)
DENSE = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)

# LOCK
# The first reference edge comes 2 ns after the detector leaves reset. The port and C2 settle within
# a few cycles, so the charge is read over the last two cycles and the ripple over the last four.
START = 2e-9
CYCLES = 7
CHARGE_CYCLES = 2
RIPPLE_CYCLES = 4
STEP = 2e-12
SEARCH_RUNS = 5
FIRST_ERRORS = (0.0, -10e-12)
CHARGE_TOLERANCE = 0.2e-15     # about 0.5 ps of phase at 410 uA
VARACTORS = 4


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    return parser.parse_args()


# OSCILLATOR GAIN

def oscillator_gain(corner, folder, jobs=1):
    """Found band, lock vctrl and local Kvco there, from a settled state and a fine sweep of that band."""
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    defined = tuning.cells(netlist)
    vmid = spice.corner_values(corner)["vdd"] / 2
    vdd = spice.corner_values(corner)["vdd"]

    state = oscillator.settle(header, netlist, tuning.body(tuning.SETTLE_CODE, vmid, defined), folder,
                              ("xvco.vb", *tuning.VB_GUESSES), tuning.SETTLE_NODES)

    # Band: every code at vmid in one deck
    step = 1.0 / (state["frequency"] * tuning.STEPS_BAND)
    alters = [[f"alter vb{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)] for code in CODES]
    deck = tuning.body(0, vmid, defined) + oscillator.kick("tankp", "tankn", state["kick"])
    tables = oscillator.transient(header, netlist, deck, folder, "codes", state["ic"], ["tankp", "tankn"],
                                  tuning.LENGTH, step, alters)
    at_mid = [oscillator.tone(table, "tankp", "tankn", tuning.T_MEASURE)[0] for table in tables]
    found = min(CODES, key=lambda code: abs(at_mid[code] - TARGET))

    rows = tuning.sweep(header, netlist, defined, folder, found, list(DENSE), tuning.STEPS_DENSE, at_mid[found], state)
    curve = sorted((v, f) for code, v, f, steps, amplitude in rows)
    vctrl, frequency = np.array(curve).T
    if not (frequency.min() <= TARGET <= frequency.max()):
        raise spice.SimulationError(f"band {found} covers {frequency.min() / 1e9:.4f} to "
                                    f"{frequency.max() / 1e9:.4f} GHz over 0.3 to 0.9 V, not {TARGET / 1e9} GHz")
    if np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError(f"band {found} does not rise monotonically with vctrl")
    lock = float(np.interp(TARGET, frequency, vctrl))
    kvco = measure.local_slope(curve, lock)
    return {"band": found, "vctrl": lock, "kvco": kvco, "state": state}


# LOCK

def clock(name, delay):
    """Reference or feedback clock with real edges, driven by two kit inverters."""
    return (f"v{name} {name}s 0 pulse(0 {{vdd}} {delay:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})\n"
            f"x{name}1 {name}i {name}s vdd 0 sg13g2_inv_1\n"
            f"x{name}2 {name} {name}i vdd 0 sg13g2_inv_1\n")


def lock_deck(corner, error, vctrl, vb, name):
    """Detector, pump, filter and bias in lock, loaded by the oscillator core with its tank held at vdd."""
    nodes = ["vctrl", "xlf.zero", "vmid"] + [f"xcore.{side}{unit}" for unit in range(1, VARACTORS + 1)
                                              for side in ("vs", "vg")]
    stop = START + CYCLES * PERIOD
    charge_from = START + (CYCLES - CHARGE_CYCLES) * PERIOD - 1e-9
    text = f"""{name}
{spice.header(corner)}{spice.netlist()}
vvdd vdd 0 {{vdd}}

* BIAS
vben ben 0 {{vdd}}
xbias ben ib_cml ib_amp iref_cp iref_tail vref vmid vdd 0 bias
xampload ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OSCILLATOR CORE, TANK HELD
* Only the vctrl port's admittance and its path to the varactors matter here, so the tank nodes sit at
* the coil's centre tap and the pair's gates at their settled bias.
vtankp tankp 0 {{vdd}}
vtankn tankn 0 {{vdd}}
vvb vb 0 {vb:.6f}
xcore tankp tankn vctrl vb vcs iref_tail vmid vdd 0 vco_core

* DETECTOR
{clock("ref", START)}{clock("fb", START + error)}vrst rst 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
vclr clr 0 0
xpfd ref fb rst clr up upb dn dnb wide vdd 0 pfd

* PUMP AND FILTER
{"".join(f"vicp{bit} icp{bit} 0 {{vdd*{(NOMINAL_CODE >> bit) & 1}}}" + chr(10) for bit in range(3))}vcpen cpen 0 {{vdd}}
xcp up upb dn dnb pumpout icp0 icp1 icp2 iref_cp cpen vdd 0 charge_pump
vm pumpout vctrl 0
vhold hold 0 0
xlf vctrl hold vmid 0 loop_filter
.ic v(vctrl)={vctrl:.6f} v(xlf.zero)={vctrl:.6f}

.options method=trap
.control
save {" ".join(f"v({node})" for node in nodes)} i(vm)
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
meas tran charge integ i(vm) from={charge_from:.6g} to={charge_from + CHARGE_CYCLES * PERIOD:.6g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""
    return text


def lock_run(corner, folder, error, vctrl, vb, index):
    name = f"lock{index}"
    values = spice.measures(spice.run(lock_deck(corner, error, vctrl, vb, name), folder, name))
    if "charge" not in values:
        raise spice.SimulationError(f"{folder / name}: no charge measure")
    return {"error": error, "charge": values["charge"] / CHARGE_CYCLES,
            "table": spur.distinct_times(spice.read_table(folder / f"{name}.txt"))}


def find_lock(corner, folder, vctrl, vb, jobs=1):
    """Runs at phase errors that home in on zero net charge a cycle, until one is within tolerance."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda item: lock_run(corner, folder, item[1], vctrl, vb, item[0]),
                             enumerate(FIRST_ERRORS)))
    while min(abs(run["charge"]) for run in runs) > CHARGE_TOLERANCE:
        if len(runs) >= SEARCH_RUNS:
            raise spice.SimulationError(f"{folder}: {runs[-1]['charge'] * 1e15:.3f} fC a cycle left after "
                                        f"{len(runs)} runs (bound {CHARGE_TOLERANCE * 1e15:.3f} fC)")
        error = spur.next_phase([run["error"] for run in runs], [run["charge"] for run in runs])
        runs.append(lock_run(corner, folder, error, vctrl, vb, len(runs)))
    return runs


def ripple(table):
    """200 MHz amplitude at vctrl and across each varactor, and the pump output's peak, in the last cycles."""
    t = table["time"]
    start = START + (CYCLES - RIPPLE_CYCLES) * PERIOD - 1e-9
    port = spur.tone(t, table["v(vctrl)"], FREF, start, RIPPLE_CYCLES)
    varactors = [spur.tone(t, table[f"v(xcore.vs{unit})"] - table[f"v(xcore.vg{unit})"], FREF, start, RIPPLE_CYCLES)
                 for unit in range(1, VARACTORS + 1)]
    window = t >= start
    return {"port": port, "varactor": float(np.mean(varactors)), "peak": float(table["v(vctrl)"][window].max()),
            "trough": float(table["v(vctrl)"][window].min())}


def main():
    args = arguments()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "spur" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    gain = oscillator_gain(args.corner, folder, args.jobs)
    runs = find_lock(args.corner, folder, gain["vctrl"], gain["state"]["ic"]["xvco.vb"], args.jobs)
    lock = min(runs, key=lambda run: abs(run["charge"]))
    levels = ripple(lock["table"])
    slope = np.polyfit([run["error"] for run in runs], [run["charge"] for run in runs], 1)[0]

    figures = {
        "ref_spur_dbc": spur.spur_dbc(gain["kvco"], levels["varactor"], FREF),
        "ripple_vctrl_uv": levels["port"] * 1e6,
        "ripple_varactor_uv": levels["varactor"] * 1e6,
        "port_filtering_db": 20 * np.log10(levels["varactor"] / levels["port"]),
        "spur_at_vctrl_dbc": spur.spur_dbc(gain["kvco"], levels["port"], FREF),
        "pump_peak_v": levels["peak"],
        "pump_step_mv": (levels["peak"] - levels["trough"]) * 1e3,
        "static_offset_ps": lock["error"] * 1e12,
        "lock_charge_fc": lock["charge"] * 1e15,
        "detector_gain_ua": slope * 1e6,
        "lock_vctrl_v": gain["vctrl"],
        "kvco_mhz_per_v": gain["kvco"] / 1e6,
        "found_code": gain["band"],
        "lock_runs": len(runs),
        "cpu_s": spice.cpu_seconds(),
    }
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "spur")
