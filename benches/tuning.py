#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from krivo import measure as measure_module, oscillator, spice  # noqa: E402

CODES = range(16)
TARGET = 6.0e9
ENDS = (0.3, 0.9)
DENSE = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
STEPS_BAND = 50       # steps a cycle for the code ends
STEPS_DENSE = 200     # steps a cycle where the loop model takes its slope
LENGTH = 3.5e-9       # each tuning run, from the settled state
T_MEASURE = 1.5e-9    # start of the frequency window
SETTLE_CODE = 7
VB_GUESSES = (0.68, 0.78)

# The varactor gate bias drifts by a few mV under the swing with a 30 ns time constant, which moves the
# frequency by about 2 MHz, so it is settled like the slow nodes.
SETTLE_NODES = {
    "xvco.vcs": (0.30, "xvco.vcs"),
    "xvco.xcore.vtg": (0.48, "itail"),  # the filter node settles to the diode's gate
    "xvco.xcore.vgv": (1.12, "xvco.xcore.vgv"),
    "xvco.xcore.vgf": (1.12, "xvco.xcore.vgv"),  # the filtered gate bias settles to the divider
}
SUPPLIES = ("vsup", "vsit", "vsib")
JOBS = 3              # sweeps at once

# DEVICE STRESS
DEVICE_MAX_V = 1.65   # sg13_lv VGS at 125 C, SG13G2 Process Specification Rev. 1.2, sections 2.1 and 2.2
PAIR = {"xm1": ("tankp", "xvco.xcore.gp"), "xm2": ("tankn", "xvco.xcore.gn")}  # drain, gate
TAIL = "xvco.vcs"
TAIL_DEVICE = "xmt"   # drain at TAIL, source at ground
STRESS_CODES = (0, 15)  # lowest and highest bands, at both vctrl ends
VARACTORS = [(f"xvco.xcore.vg{k}", f"xvco.xcore.vs{k}") for k in range(1, 5)]  # gate, channel
CONDUCTION_FRACTION = 0.05  # of the peak drain current


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at once")
    return parser.parse_args()


def cells(netlist):
    return {name for name in re.findall(r"^\s*\.subckt\s+(\w+)", netlist, re.M | re.I)}


def body(code, vctrl, defined):
    bits = "".join(f"vb{k} bs{k} 0 {{{(code >> k) & 1}*vdd}}\nxrb{k} bs{k} b{k} 0 rppd w=0.5u l=2u\n"
                   for k in range(4))
    lines = f"""
* SUPPLIES, the oscillator's own and its references'
vsup vdd 0 {{vdd}}
vsbias vdd_bias 0 {{vdd}}
vsib vdd_amp 0 {{vdd}}
vsref vddr 0 {{vdd}}
vsload vddl 0 {{vdd}}

* TAIL REFERENCE FROM THE BIAS BLOCK
* Its current is counted in the oscillator's supply through vsit, the bias block's own supply is not.
xbias vdd_bias bias_cml bias_amp bias_cp tailref bias_vref bias_vmid vdd_bias 0 bias
vsit itail tailref 0

* REFERENCES FROM KIT RESISTORS
xra vdd_amp ibamp 0 rppd w=0.5u l=61u
xrv1 vddr vref 0 rppd w=1u l=58u
xrv2 vref 0 0 rppd w=1u l=19u
xrm1 vddr vmid 0 rppd w=2u l=8u
xrm2 vmid 0 0 rppd w=2u l=8u

* TUNING VOLTAGE AND BAND BITS
vtune tune 0 {vctrl}
xrc tune vctrl 0 rppd w=1u l=4u
xcc vctrl 0 cap_cmim w=18u l=18u
{bits}
xvco tankp tankn vctrl b0 b1 b2 b3 0 vmid vref itail ibamp vdd 0 vco
"""
    if {"div2_cml"} <= defined or {"buffer_cml"} <= defined:
        lines += "xrcml vddl ibcml 0 rppd w=0.5u l=13.6u\nxmcml ibcml ibcml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 " \
                 "as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
    if "div2_cml" in defined:
        lines += ("xdiv tankp tankn dp dn ibcml vddl 0 div2_cml\n"
                  "xcdp dp 0 cap_cmim w=2.5u l=2.5u\nxcdn dn 0 cap_cmim w=2.5u l=2.5u\n")
    else:
        lines += "xldp tankp 0 cap_cmim w=3.6u l=3.6u\nxldn tankn 0 cap_cmim w=3.6u l=3.6u\n"
    if "buffer_cml" in defined:
        lines += ("xbuf tankp tankn op on ibcml vddl 0 buffer_cml\n"
                  "xcop op 0 cap_cmim w=11.5u l=11.5u\nxcon on 0 cap_cmim w=11.5u l=11.5u\n")
    else:
        lines += "xlbp tankp 0 cap_cmim w=3.6u l=3.6u\nxlbn tankn 0 cap_cmim w=3.6u l=3.6u\n"
    return lines


def sweep(header, netlist, defined, folder, code, points, steps, f_guess, state, tag=""):
    """(code, vctrl, f_hz, steps_per_cycle, amplitude_v) for each vctrl point, all in one deck."""
    step = 1.0 / (f_guess * steps)
    alters = [[f"alter vtune dc = {v}"] for v in points]
    deck = body(code, points[0], defined) + oscillator.kick("tankp", "tankn", state["kick"])
    ic = state["ic"]
    tables = oscillator.transient(header, netlist, deck, folder,
                                  f"code{code:02d}_{steps}{tag}", ic, ["tankp", "tankn"], LENGTH, step, alters)
    rows = []
    for v, table in zip(points, tables):
        f, amplitude = oscillator.tone(table, "tankp", "tankn", T_MEASURE)
        rows.append((code, v, f, steps, amplitude))
    return rows


def open_bits(code):
    return [k for k in range(4) if not (code >> k) & 1]


def operating_point(device, quantity):
    # The kit wraps each PSP device in a subcircuit, and its operating-point quantities can be saved in a
    # transient.
    return f"@n.xvco.xcore.{device}.nsg13_lv_nmos[{quantity}]"


def drain_current(device):
    return operating_point(device, "ids")


def saturation_voltage(device):
    return operating_point(device, "vdss")  # PSP's own drain-source saturation voltage


def column(table, name):
    if name not in table:
        raise spice.SimulationError(f"the stress run wrote no {name}")
    return table[name]


def stress_runs(vmid):
    """(code, vctrl) of each stress run: the settle code at vmid and both ends, then each of STRESS_CODES at both
    ends."""
    return [(SETTLE_CODE, vmid)] + [(code, v) for code in (SETTLE_CODE, *STRESS_CODES) for v in ENDS]


def stress_tables(header, netlist, defined, folder, state, runs, vdd):
    """Transients from the settled state, one a (code, vctrl) run in one deck, with the pair currents, the tail's
    saturation voltage and every node that a stressed device touches."""
    nodes = ["tankp", "tankn", TAIL] + [gate for drain, gate in PAIR.values()]
    nodes += [node for pair in VARACTORS for node in pair]
    for k in sorted({k for code, v in runs for k in open_bits(code)}):
        nodes += [f"b{k}", f"xvco.xbank.sp{k}", f"xvco.xbank.sn{k}"]
    vectors = " ".join([f"v({node})" for node in nodes] + [drain_current(device) for device in PAIR]
                       + [saturation_voltage(TAIL_DEVICE)])

    step = 1.0 / (state["frequency"] * STEPS_DENSE)
    deck = body(*runs[0], defined) + oscillator.kick("tankp", "tankn", state["kick"])
    control = ["set wr_singlescale", "set wr_vecnames", "option method=trap", f"save {vectors}"]
    for index, (code, vctrl) in enumerate(runs):
        control += [f"alter vb{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(4)]
        control += [f"alter vtune dc = {vctrl}", f"tran {step:.6e} {LENGTH:.6e} 0 {step:.6e}",
                    f"wrdata stress_{index}.txt {vectors}", "destroy all"]
    text = (f"stress\n{header}{netlist}{deck}{oscillator.initial_conditions(state['ic'])}"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    spice.run(text, folder, "stress")
    return [spice.read_table(Path(folder) / f"stress_{index}.txt") for index in range(len(runs))]


def peaks(table, code=SETTLE_CODE):
    """Peak voltage across each stressed device type after T_MEASURE, in V; the bank's only while a switch is
    open."""
    def across(nodes):
        pairs = [(column(table, f"v({first})"), column(table, f"v({second})")) for first, second in nodes]
        return measure_module.largest_peak_difference(column(table, "time"), pairs, T_MEASURE)

    found = {
        "peak_pair_dg_v": across([(drain, gate) for drain, gate in PAIR.values()]),
        "peak_pair_ds_v": across([(drain, TAIL) for drain, gate in PAIR.values()]),
        "peak_pair_gs_v": across([(gate, TAIL) for drain, gate in PAIR.values()]),
        "peak_varactor_v": across(VARACTORS),
    }
    switches = [(f"xvco.xbank.sp{k}", f"xvco.xbank.sn{k}", f"b{k}") for k in open_bits(code)]
    if switches:
        found["peak_bank_dg_v"] = across([(node, gate) for plus, minus, gate in switches for node in (plus, minus)])
        found["peak_bank_ds_v"] = across([(plus, minus) for plus, minus, gate in switches])
    return found


def class_c_figures(table):
    """Conduction angle, single-ended amplitude, tank current efficiency and tank resistance of the pair after
    T_MEASURE."""
    t = column(table, "time")
    f, _ = oscillator.tone(table, "tankp", "tankn", T_MEASURE)
    cycles = int(np.floor((t[-1] - T_MEASURE) * f))
    currents = [column(table, drain_current(device)) for device in PAIR]
    tank = [column(table, f"v({node})") for node in ("tankp", "tankn")]
    # |I1((i1 - i2) / 2)| / (i1 + i2)dc, 2/pi for a switching pair and 1 for ideal class-C pulses
    efficiency = measure_module.current_efficiency(t, *currents, f, T_MEASURE, cycles)
    return {
        # The worse device of the two, since narrow pulses are the aim
        "conduction_deg": max(measure_module.conduction_angle(t, current, f, T_MEASURE, cycles,
                                                              CONDUCTION_FRACTION) for current in currents),
        "amplitude_se_v": 0.5 * float(np.ptp(tank[0][t >= T_MEASURE])),
        "tank_efficiency_pct": 100 * efficiency,
        "eta": efficiency,
        # The differential amplitude is eta times the tail current times this
        "tank_rp_ohm": measure_module.tank_resistance(t, *tank, *currents, f, T_MEASURE, cycles),
    }


def headroom(table):
    """Least margin of the tail device to saturation and least drain-source voltage of the pair after T_MEASURE."""
    t = column(table, "time")
    tail = column(table, f"v({TAIL})")
    return {
        "tail_margin_v": measure_module.least_difference(
            t, [(tail, column(table, saturation_voltage(TAIL_DEVICE)))], T_MEASURE),
        "pair_vds_min_v": measure_module.least_difference(
            t, [(column(table, f"v({drain})"), tail) for drain, gate in PAIR.values()], T_MEASURE),
    }


def stress(header, netlist, defined, folder, state, vmid):
    """Class-C shape, headroom and device peaks in the settled state, with the device peaks again at both vctrl
    ends of the settle code and of STRESS_CODES, and the settle code's rows (code, vctrl, f_hz,
    steps_per_cycle, amplitude_v) at the fine step.

    The runs of STRESS_CODES give no rows, since the table already holds those band ends.
    """
    runs = stress_runs(vmid)
    tables = stress_tables(header, netlist, defined, folder, state, runs, 2 * vmid)  # vmid is half the supply
    rows = []
    for (code, v), table in zip(runs, tables):
        # Every run must oscillate, or its peaks would read low
        f, amplitude = oscillator.tone(table, "tankp", "tankn", T_MEASURE)
        if code == SETTLE_CODE:
            rows.append((code, v, f, STEPS_DENSE, amplitude))

    # DEVICE PEAKS
    found = [peaks(table, code) for (code, v), table in zip(runs, tables)]
    largest = [max(values.values()) for values in found]
    worst = int(np.argmax(largest))
    return rows, {
        **class_c_figures(tables[0]),
        **headroom(tables[0]),
        **found[0],
        "peak_device_settle_v": largest[0],
        "peak_device_v": largest[worst],
        "peak_device_code": runs[worst][0],
        "peak_device_vctrl_v": runs[worst][1],
        "device_margin_v": DEVICE_MAX_V - largest[worst],
        "bank_open_mask": sum(1 << k for k in open_bits(SETTLE_CODE)),
        "peak_device_ends_v": max(value for (code, v), value in zip(runs[1:], largest[1:]) if code == SETTLE_CODE),
    }


def netlist_text():
    """The oscillator's leaf cells alone, whichever bench's netlist holds them, and vco.sp above them.

    A leaf that the netlist lacks may come in through the header's includes (signoff's [spice] include).
    """
    leaves = ["vco_core", "cap_bank", "dynbias_amp", "bias"] + [name for name in ("div2_cml", "buffer_cml")
                                                       if (spice.CIRCUITS / f"{name}.sp").exists()]
    text = spice.netlist(leaves)
    held = {name.lower() for name in cells(text)}
    return spice.subcircuits(text, [name for name in leaves if name in held]) + spice.parents("vco")


def settled_state(corner, folder, header, netlist):
    """Settled state at SETTLE_CODE and vmid, with the supplies' currents; the noise bench starts from it too."""
    vmid = spice.corner_values(corner)["vdd"] / 2
    return oscillator.settle(header, netlist, body(SETTLE_CODE, vmid, cells(netlist)), folder, ("xvco.vb", *VB_GUESSES),
                             SETTLE_NODES, currents=SUPPLIES)


def measure(corner, folder, jobs=JOBS, state=None, on_rows=None):
    """The tuning sweeps of this corner, with tuning.csv written beside them.

    state is the settled state of settled_state, which is settled here without one. on_rows, when given,
    receives the rows (code, vctrl, f_hz, steps_per_cycle, amplitude_v) of each deck as soon as it is done.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner)
    netlist = netlist_text()
    result = sweeps(corner, folder, header, netlist, jobs, state, on_rows)
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_hz", "steps_per_cycle", "amplitude_v"])
        writer.writerows(result["table"])
    return result


def sweeps(corner, folder, header, netlist, jobs, state=None, on_rows=None):
    """Settled state (the given one, or settled here), every code at both ends and at vmid, a dense sweep
    around the band nearest 6 GHz, and the class-C shape, headroom and device peaks of the stress runs."""
    defined = cells(netlist)
    vdd = spice.corner_values(corner)["vdd"]
    vmid = vdd / 2

    # SETTLED STATE
    if state is None:
        state = settled_state(corner, folder, header, netlist)
    table, t_start = state["table"], state["t_start"]
    power = sum(measure_module.power(table["time"], table[f"i({name})"], vdd, t_start, table["time"][-1])
                for name in SUPPLIES)
    f_settle = state["frequency"]

    def guess(code):
        return f_settle + (SETTLE_CODE - code) * 60e6

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def submit(function, *task, rows=lambda result: result):
            def report(done):
                if not done.exception():
                    on_rows(rows(done.result()))

            future = pool.submit(function, *task)
            if on_rows:
                future.add_done_callback(report)
            return future

        def run_all(tasks):
            futures = [submit(sweep, header, netlist, defined, folder, *task) for task in tasks]
            return [row for future in futures for row in future.result()]

        # EVERY CODE AT BOTH ENDS AND AT VMID
        coarse = run_all([(code, [ENDS[0], vmid, ENDS[1]], STEPS_BAND, guess(code), state) for code in CODES])
        at_mid = {code: f for code, v, f, s, a in coarse if v == vmid}
        found = min(CODES, key=lambda code: abs(at_mid[code] - TARGET))

        # STRESS RUN AND DENSE SWEEP ON THE FOUND BAND AND ITS NEIGHBOURS
        # The stress runs give the settle code's own runs at vmid and both ends at the fine step, and the
        # found band's run at vmid comes first in a deck of its own, so that on_rows has it early. The
        # dense sweep leaves those points to them.
        stressed = submit(stress, header, netlist, defined, folder, state, vmid, rows=lambda result: result[0])
        taken = {(SETTLE_CODE, v) for v in (vmid, *ENDS)}
        first = [] if (found, vmid) in taken else [(found, [vmid], STEPS_DENSE, at_mid[found], state, "_vmid")]
        taken.add((found, vmid))
        dense_codes = [code for code in (found - 1, found, found + 1) if code in CODES]
        dense_points = sorted(set(DENSE) | {vmid})
        dense = run_all(first + [(code, [v for v in dense_points if (code, v) not in taken], STEPS_DENSE,
                                  at_mid[code], state) for code in dense_codes])

        # RANGE ENDS AGAIN AT THE FINE STEP
        # Trap at 50 steps a cycle reads the tank about 0.13 % slow; overlap, steps and reach are ratios of
        # neighbouring runs and keep the coarse step, but the range ends are absolute.
        extremes = run_all([(CODES[-1], [ENDS[0]], STEPS_DENSE, at_mid[CODES[-1]], state, "_end"),
                            (CODES[0], [ENDS[1]], STEPS_DENSE, at_mid[CODES[0]], state, "_end")])
        stress_rows, shape = stressed.result()
    dense = sorted(dense + [row for row in stress_rows if row[0] in dense_codes], key=lambda row: row[:2])

    everything = coarse + dense + extremes
    rows = [row[:4] for row in everything]

    # FIGURES
    ends = {(code, v): f for code, v, f, s, a in coarse}
    bands = [(min(ends[(c, ENDS[0])], ends[(c, ENDS[1])]), max(ends[(c, ENDS[0])], ends[(c, ENDS[1])])) for c in CODES]
    found_curve = [(v, f) for code, v, f, s, a in dense if code == found]
    figures = {
        "f_low_ghz": extremes[0][2] / 1e9,
        "f_high_ghz": extremes[1][2] / 1e9,
        "overlap_pct": measure_module.band_overlap(bands),
        "step_max_mhz": measure_module.step_max([at_mid[c] for c in CODES]) / 1e6,
        "reach_low_mhz": min(at_mid[c] - ends[(c, ENDS[0])] for c in CODES) / 1e6,
        "reach_high_mhz": min(ends[(c, ENDS[1])] - at_mid[c] for c in CODES) / 1e6,
        "kvco_mhz_per_v": measure_module.local_slope(found_curve, vmid) / 1e6,
        "found_code": found,
        "amplitude_v": state["amplitude"],
        "amplitude_min_v": min(a for code, v, f, s, a in coarse),
        "settle_residual_mhz": state["residual_hz"] / 1e6,
        "power_mw": power * 1e3,
        **shape,
    }
    return {"rows": rows, "table": everything, "figures": figures, "state": state}


def main():
    args = arguments()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "tuning" / args.corner
    figures = measure(args.corner, folder, args.jobs)["figures"]
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "tuning")
