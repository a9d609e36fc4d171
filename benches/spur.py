#!/usr/bin/env python3
import argparse
import os
import sys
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
# The band nearest 6 GHz at vmid is found at the coarse step among a window of codes around the one that
# the settled frequency points at. Every code is swept when the window does not bracket 6 GHz with a
# frequency that falls code by code. The found band is then swept at the fine step only at the grid
# points that the slope fit takes around the lock, placed first from a guessed gain and completed once
# the lock vctrl is known.
CODES = range(16)
WINDOW = 4
CODE_STEP_GUESS = 50e6
DENSE = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
NEAREST = 5
KVCO_GUESS = 400e6
COARSE_LOW = 1.3e-3     # trap at the coarse step reads the tank this much low

# GAIN NEAR LOCK
# At tt the spur bench takes the gain from 3.5 ns runs with no settled state, the slow nodes starting at
# the tuning bench's first guesses. The tank moves about 1 MHz for 100 mV of vb and the lock runs do not
# depend on vb, but Kvco follows the swing: vb at 0.73 V in place of 0.68 V gave 4 % more swing and
# 2.5 % less Kvco at tt, while 0.68 V gives the settled swing there. At ss and ff the same start leaves
# the swing far from its settled value (the spur read 0.8 dB high at ss and 2.1 dB low at ff), so those
# corners keep the settled state. The band search starts at the settle code and grows a window of
# neighbours until it brackets 6 GHz. The fine points are coarse-step runs scaled by COARSE_LOW, which
# holds the slope within 0.1 % and the lock vctrl within 1 mV of the fine step.
NEAR_CORNERS = ("tt",)
NEAR_WINDOW = 2
NEAR_KICK = 12e-3

# LOCK
# The first reference edge comes 2 ns after the detector leaves reset. The port and C2 settle within
# a few cycles, so the charge is read over the last two cycles and the ripple over the last four.
# The search starts at zero phase error. The second run goes where a line of the guessed gain puts
# zero charge, which reaches a mismatch sample tens of picoseconds off in one step, but at least SPREAD
# away, so that the pair also gives the detector's gain. The step is left to ngspice below MAX_STEP,
# with the clock edges as breakpoints, and the tolerances hold the charge a cycle within 0.02 fC and
# the ripple within 0.02 dB of 2 ps fixed-step runs. The charge is integrated here from the written
# points, because meas integ did not match their trapezoid on an uneven time grid.
START = 2e-9
CYCLES = 7
CHARGE_CYCLES = 2
RIPPLE_CYCLES = 4
STEP = 2e-12
MAX_STEP = 50e-12
TOLERANCES = "trtol=1 reltol=1e-4"
SEARCH_RUNS = 5
FIRST_ERROR = 0.0
GAIN_GUESS = 550e-6     # net charge a cycle against phase, near lock
SPREAD = 10e-12
NEAR_SPREAD = 5e-12     # the spur bench's own, so that a lock 5 ps or more from zero takes two runs
CHARGE_TOLERANCE = 0.2e-15     # about 0.5 ps of phase at 410 uA
VARACTORS = 4


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.CORNERS))
    return parser.parse_args()


# OSCILLATOR GAIN

def oscillator_gain(corner, folder, extra=()):
    """Found band, lock vctrl and local Kvco there, from a settled state and a fine sweep of that band.

    extra adds vctrl points to the fine sweep. The rows (code, vctrl, f_hz, steps_per_cycle) hold the
    found band at the coarse step at vmid and every fine point.
    """
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    defined = tuning.cells(netlist)
    vmid = spice.corner_values(corner)["vdd"] / 2
    vdd = spice.corner_values(corner)["vdd"]

    state = oscillator.settle(header, netlist, tuning.body(tuning.SETTLE_CODE, vmid, defined), folder,
                              ("xvco.vb", *tuning.VB_GUESSES), tuning.SETTLE_NODES)

    # Band at vmid, first in a window of codes around the expected one
    step = 1.0 / (state["frequency"] * tuning.STEPS_BAND)
    deck = tuning.body(0, vmid, defined) + oscillator.kick("tankp", "tankn", state["kick"])

    def band(codes, name):
        return oscillator.code_frequencies(header, netlist, deck, folder, name, state["ic"], codes, vdd,
                                           tuning.LENGTH, step, tuning.T_MEASURE)

    window = spur.code_window(state["frequency"], tuning.SETTLE_CODE, TARGET, CODE_STEP_GUESS, WINDOW, CODES)
    at_mid = band(window, "codes")
    found = spur.band_choice(at_mid, TARGET, CODES)
    if found is None:
        at_mid.update(band([code for code in CODES if code not in at_mid], "codes_rest"))
        found = min(CODES, key=lambda code: abs(at_mid[code] - TARGET))

    rows, lock, kvco = fine_points(header, netlist, defined, folder, found, at_mid[found], state, vmid, extra,
                                   tuning.STEPS_DENSE, 1.0)
    table = [(found, round(vmid, 6), at_mid[found], tuning.STEPS_BAND)] + [row[:4] for row in rows]
    return {"band": found, "vctrl": lock, "kvco": kvco, "state": state, "rows": table}


def fine_points(header, netlist, defined, folder, found, f_mid, state, vmid, extra, steps, scale):
    """Rows of the DENSE points nearest the lock on the found band, with the lock vctrl and the local Kvco.

    The points are placed first from a guessed gain and completed once the lock vctrl is known. scale
    multiplies each frequency before the fit, to undo the coarse step's low reading.
    """
    points = spur.nearest(DENSE, vmid + (TARGET - f_mid * (1 + COARSE_LOW)) / KVCO_GUESS, NEAREST)
    points = sorted(set(points) | {round(float(v), 6) for v in extra})
    rows = tuning.sweep(header, netlist, defined, folder, found, points, steps, f_mid, state)

    def curve():
        return sorted((v, f * scale) for code, v, f, s, amplitude in rows)

    for attempt in range(2):
        vctrl, frequency = np.array(curve()).T
        covered = frequency.min() <= TARGET <= frequency.max() and np.all(np.diff(frequency) > 0)
        wanted = spur.nearest(DENSE, float(np.interp(TARGET, frequency, vctrl)), NEAREST) if covered else DENSE
        missing = sorted(set(wanted) - set(vctrl))
        if not missing:
            break
        rows += tuning.sweep(header, netlist, defined, folder, found, missing, steps, f_mid, state,
                             f"_more{attempt}")
    vctrl, frequency = np.array(curve()).T
    if not (frequency.min() <= TARGET <= frequency.max()):
        raise spice.SimulationError(f"band {found} covers {frequency.min() / 1e9:.4f} to "
                                    f"{frequency.max() / 1e9:.4f} GHz over 0.3 to 0.9 V, not {TARGET / 1e9} GHz")
    if np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError(f"band {found} does not rise monotonically with vctrl")
    lock = float(np.interp(TARGET, frequency, vctrl))
    return rows, lock, measure.local_slope(curve(), lock)


def gain_near_lock(corner, folder):
    """Found band, lock vctrl and local Kvco there, from coarse-step runs of 3.5 ns with no settled state.

    The returned state holds the start values and kick of those runs. The rows (code, vctrl, f_hz,
    steps_per_cycle) hold every band run at vmid and every fine point, all at the coarse step.
    """
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    defined = tuning.cells(netlist)
    vdd = spice.corner_values(corner)["vdd"]
    vmid = vdd / 2
    ic = {node: guess for node, (guess, source) in tuning.SETTLE_NODES.items()}
    ic["xvco.vb"] = tuning.VB_GUESSES[0]
    state = {"ic": ic, "kick": NEAR_KICK}

    # Band at vmid
    deck = tuning.body(0, vmid, defined) + oscillator.kick("tankp", "tankn", NEAR_KICK)
    at_mid = {}

    def band(codes, name):
        if codes:
            at_mid.update(oscillator.code_frequencies(header, netlist, deck, folder, name, ic, codes, vdd,
                                                      tuning.LENGTH, 1.0 / (TARGET * tuning.STEPS_BAND),
                                                      tuning.T_MEASURE))

    band([tuning.SETTLE_CODE], "near_code")
    window = spur.code_window(at_mid[tuning.SETTLE_CODE], tuning.SETTLE_CODE, TARGET, CODE_STEP_GUESS,
                              NEAR_WINDOW, CODES)
    band([code for code in window if code not in at_mid], "near_codes")
    if sorted(at_mid) != list(range(min(at_mid), max(at_mid) + 1)):
        del at_mid[tuning.SETTLE_CODE]
    for attempt in CODES:
        try:
            code = spur.band_step(at_mid, TARGET, CODES)
        except ValueError:
            band([code for code in CODES if code not in at_mid], "near_codes_rest")
            break
        if code is None:
            break
        band([code], f"near_codes{attempt}")
    found = spur.band_choice(at_mid, TARGET, CODES)
    if found is None:
        found = min(CODES, key=lambda code: abs(at_mid[code] - TARGET))

    rows, lock, kvco = fine_points(header, netlist, defined, folder, found, at_mid[found], state, vmid, (),
                                   tuning.STEPS_BAND, 1 + COARSE_LOW)
    table = [(code, round(vmid, 6), at_mid[code], tuning.STEPS_BAND) for code in sorted(at_mid)]
    return {"band": found, "vctrl": lock, "kvco": kvco, "state": state,
            "rows": table + [row[:4] for row in rows]}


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
xcore tankp tankn vctrl vb vcs iref_tail vmid 0 vdd 0 vco_core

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

.options method=trap {TOLERANCES}
.control
save {" ".join(f"v({node})" for node in nodes)} i(vm)
tran {STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(f"v({node})" for node in nodes)} i(vm)
.endc
.end
"""
    return text


def lock_run(corner, folder, error, vctrl, vb, index):
    name = f"lock{index}"
    spice.run(lock_deck(corner, error, vctrl, vb, name), folder, name)
    table = spur.distinct_times(spice.read_table(folder / f"{name}.txt"))
    if "i(vm)" not in table:
        raise spice.SimulationError(f"{folder / name}.txt: no pump current")
    charge_from = START + (CYCLES - CHARGE_CYCLES) * PERIOD - 1e-9
    charge = spur.charge(table["time"], table["i(vm)"], charge_from, charge_from + CHARGE_CYCLES * PERIOD)
    return {"error": error, "charge": charge / CHARGE_CYCLES, "table": table}


def find_lock(corner, folder, vctrl, vb, spread=SPREAD):
    """Runs at phase errors that home in on zero net charge a cycle, until one is within tolerance.

    The second run is at least spread from the first.
    """
    def run(error, index):
        return lock_run(corner, folder, error, vctrl, vb, index)

    first = run(FIRST_ERROR, 0)
    runs = [first, run(spur.second_phase(first["error"], first["charge"], GAIN_GUESS, spread), 1)]
    try:
        return spur.refine(runs, run, CHARGE_TOLERANCE, SEARCH_RUNS)
    except ValueError as error:
        raise spice.SimulationError(f"{folder}: {error}") from None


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

    if args.corner in NEAR_CORNERS:
        gain, spread = gain_near_lock(args.corner, folder), NEAR_SPREAD
    else:
        gain, spread = oscillator_gain(args.corner, folder), SPREAD
    runs = find_lock(args.corner, folder, gain["vctrl"], gain["state"]["ic"]["xvco.vb"], spread)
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
