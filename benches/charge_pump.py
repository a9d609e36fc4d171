#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krivo import measure, skew, spice, spur  # noqa: E402

IREF = 20e-6
NOMINAL_CODE = 4
VCTRL = [0.3, 0.6, 0.9]
PERIOD = 5e-9
CYCLES = 8
EDGE = 30e-12

# Against 1.9 ps, a 3.9 ps step moves the free charge by under 0.02 fC a cycle and the switch skews by
# 0.02 ps, at half the CPU time. A step that divides the clock period lands on the clock breakpoints and
# can stop a run with a too-small step.
STEP = 3.9e-12

# A run that ends on a clock edge can stop with a too-small time step, so each ends this long after its
# charge window
TAIL = 0.25e-9

# Up and down pulses of the detector's reset width at typical, as in lock
LOCK_PULSE = 410e-12

# Static states of up, upb, dn, dnb and en for the DC deck
STATES = {"up": (1, 0, 0, 1, 1), "dn": (0, 1, 1, 0, 1), "idle": (0, 1, 0, 1, 1), "off": (1, 0, 0, 1, 0)}

# With en low the detector runs on, with up held 1 ns each cycle as after a large phase error. The
# bound is 0.2 mV on C1 over the whole run.
DISABLED_CYCLES = 100
DISABLED_UP = 1e-9
DISABLED_BOUND = 6.4e-15

# Phase errors of the feedback against the reference for the dead-zone decks. The lead of 40 ps keeps the
# zero-charge phase bracketed if it moves far from zero. Each pump has its own deck, because pumps
# switching at different phases in one deck cut each other's time steps and cost more than separate runs.
DEADZONE = [-40e-12, -20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12]
DEADZONE_CYCLES = 4

# Gains are taken at +-10 ps, held and free, at vctrl 0.3 V, vdd/2 and 0.9 V.
GAIN_ERRORS = (-10e-12, 10e-12)
LEVELS = {"0p3": "0.3", "vmid": "{vdd/2}", "0p9": "0.9"}

# Held gain at 0.3 and 0.9 V, one deck each; at vdd/2 it comes from the dead-zone decks
HELD = [(tag, error) for tag in ("0p3", "0p9") for error in GAIN_ERRORS]

# Phase errors of the free-output decks, one deck each, with the pump driving the loop filter and the
# oscillator's vctrl port. At vdd/2 the lead of 60 ps brackets the zero-charge phase, and the switch
# edges are read in the last cycle at zero error. The charge is taken over the last two cycles.
FREE = {"0p3": list(GAIN_ERRORS), "vmid": [-60e-12, -10e-12, 0.0, 10e-12], "0p9": list(GAIN_ERRORS)}
FREE_CYCLES = 6
FREE_CHARGE_CYCLES = 2

# Steering switch gates: (node, edge that closes the switch); the up pair are PMOS, the down pair NMOS
GATES = {"gupmain": False, "gupdump": False, "gdnmain": True, "gdndump": True}


# SOURCES

def driver(net, source):
    """About the output resistance of the detector's final inverter."""
    return f"r{net} {source} {net} 1k\n"


def code_sources(code):
    return "".join(f"vicp{bit} icp{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(3))


def pump(name, vctrl_node):
    text = f"iiref_{name} vdd iref_{name} {IREF}\n"
    text += (f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} {vctrl_node} icp0 icp1 icp2 "
             f"iref_{name} en_{name} vdd_{name} 0 charge_pump\n")
    text += f"vdd_{name} vdd_{name} 0 {{vdd}}\n"
    return text


def pulse(name, high, delay, width=LOCK_PULSE):
    low, top = ("0", "{vdd}") if high else ("{vdd}", "0")
    return f"v{name} {name}s 0 pulse({low} {top} {delay} {EDGE} {EDGE} {width - EDGE} {PERIOD})\n"


def clock(name, delay):
    """Reference or feedback clock with real edges, driven by two kit inverters."""
    return (f"v{name} {name}s 0 pulse(0 {{vdd}} {delay:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})\n"
            f"x{name}1 {name}i {name}s vdd 0 sg13g2_inv_1\n"
            f"x{name}2 {name} {name}i vdd 0 sg13g2_inv_1\n")


# DECKS

def dc_deck(corner):
    text = "charge pump dc bench\n" + spice.header(corner) + spice.netlist(["charge_pump"])
    text += "vvdd vdd 0 {vdd}\nvc vc 0 0.6\n" + code_sources(NOMINAL_CODE)
    for name, levels in STATES.items():
        for net, level in zip(["up", "upb", "dn", "dnb", "en"], levels):
            text += f"v{net}s_{name} {net}s_{name} 0 {{vdd*{level}}}\n" + driver(f"{net}_{name}", f"{net}s_{name}")
        text += f"vm_{name} vc vctrl_{name} 0\n" + pump(name, f"vctrl_{name}")

    control = ""
    for vctrl in VCTRL:
        tag = f"{int(round(vctrl * 10))}"
        control += f"alter vc dc={vctrl}\nop\n"
        control += f"let icp_up_{tag} = -i(vm_up)\nlet icp_dn_{tag} = i(vm_dn)\n"
        control += f"let idle_{tag} = -i(vm_idle)\nlet off_{tag} = -i(vm_off)\nlet supply_{tag} = -i(vdd_idle)\n"
        control += f"print icp_up_{tag} icp_dn_{tag} idle_{tag} off_{tag} supply_{tag}\n"
    control += "alter vc dc=0.6\n"
    for code in range(8):
        for bit in range(3):
            control += f"alter vicp{bit} dc={spice.corner_values(corner)['vdd'] * ((code >> bit) & 1)}\n"
        control += f"op\nlet code_up_{code} = -i(vm_up)\nlet code_dn_{code} = i(vm_dn)\n"
        control += f"print code_up_{code} code_dn_{code}\n"
    text += f".control\n{control}.endc\n.end\n"
    return text


def lock_deck(corner):
    text = "charge pump lock bench\n" + spice.header(corner) + spice.netlist(["charge_pump"])
    text += "vvdd vdd 0 {vdd}\nven en 0 {vdd}\n" + code_sources(NOMINAL_CODE)
    inputs = [("up", True), ("upb", False), ("dn", True), ("dnb", False)]
    text += "".join(pulse(net, high, 1e-9) for net, high in inputs)
    measures = ""
    for vctrl in VCTRL:
        name = f"{int(round(vctrl * 10))}"
        text += "".join(driver(f"{net}_{name}", f"{net}s") for net, _ in inputs)
        text += f"iiref_{name} vdd iref_{name} {IREF}\n"
        text += (f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} vctrl_{name} icp0 icp1 icp2 "
                 f"iref_{name} en vdd 0 charge_pump\n")
        text += f"vm_{name} vctrl_{name} 0 {vctrl}\n"
        start = 1e-9 + (CYCLES - 1) * PERIOD - 0.5e-9
        measures += f"meas tran charge_{name} integ i(vm_{name}) from={start:.4g} to={start + PERIOD:.4g}\n"
    stop = start + PERIOD + TAIL
    text += f"""
.options method=trap
.control
save {' '.join(f'i(vm_{int(round(v * 10))})' for v in VCTRL)}
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
{measures}.endc
.end
"""
    return text


def disabled_deck(corner):
    """The pump with en low under detector pulses, vctrl held at vdd/2 through an ammeter."""
    text = "charge pump disabled bench\n" + spice.header(corner) + spice.netlist(["charge_pump"])
    text += "vvdd vdd 0 {vdd}\nven en 0 0\n" + code_sources(NOMINAL_CODE)
    text += pulse("up", True, 1e-9, DISABLED_UP) + pulse("upb", False, 1e-9, DISABLED_UP)
    text += pulse("dn", True, 1e-9 + DISABLED_UP - LOCK_PULSE) + pulse("dnb", False, 1e-9 + DISABLED_UP - LOCK_PULSE)
    text += "".join(driver(net, f"{net}s") for net in ("up", "upb", "dn", "dnb"))
    text += f"iiref vdd iref {IREF}\nxcp up upb dn dnb vctrl icp0 icp1 icp2 iref en vdd 0 charge_pump\n"
    text += "vm vctrl 0 {vdd/2}\n"
    stop = 1e-9 + DISABLED_CYCLES * PERIOD
    text += f"""
.options method=trap
.control
save i(vm)
tran 5p {stop:.4g} 0 5p
meas tran disabled_charge integ i(vm) from=0.5n to={stop:.4g}
.endc
.end
"""
    return text


def deadzone_deck(corner, errors, first=0, pfd="pfd", levels=None, prefix="e"):
    """Detector and pump in lock at small phase errors, vctrl held through an ammeter each.

    levels gives each pump's vctrl as a netlist value, vdd/2 when left out.
    """
    levels = levels or ["{vdd/2}"] * len(errors)
    if len(levels) != len(errors):
        raise ValueError(f"{len(levels)} vctrl levels for {len(errors)} phase errors")
    text = "detector and pump dead-zone bench\n" + spice.header(corner) + spice.netlist(["pfd", "charge_pump"])
    text += "vvdd vdd 0 {vdd}\nven en 0 {vdd}\nvclr clr 0 0\n" + code_sources(NOMINAL_CODE)
    text += "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)\n"
    measures = ""
    start = 2e-9 + (DEADZONE_CYCLES - 1) * PERIOD - 1e-9
    names = [f"{prefix}{index}" for index in range(first, first + len(errors))]
    for name, error, level in zip(names, errors, levels):
        text += clock(f"ref_{name}", 2e-9) + clock(f"fb_{name}", 2e-9 + error)
        text += (f"xpfd_{name} ref_{name} fb_{name} rst clr up_{name} upb_{name} dn_{name} dnb_{name} wide_{name} "
                 f"vdd 0 {pfd}\n")
        text += f"iiref_{name} vdd iref_{name} {IREF}\n"
        text += (f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} vctrl_{name} icp0 icp1 icp2 "
                 f"iref_{name} en vdd 0 charge_pump\n")
        text += f"vm_{name} vctrl_{name} 0 {level}\n"
        measures += f"meas tran charge_{name} integ i(vm_{name}) from={start:.4g} to={start + PERIOD:.4g}\n"
    stop = start + PERIOD + TAIL
    text += f"""
.options method=trap
.control
save {' '.join(f'i(vm_{name})' for name in names)}
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
{measures}.endc
.end
"""
    return text


def free_deck(corner, error, level, name, waves=False):
    """Detector and pump at one phase error, the pump output free on the loop filter and the oscillator's
    vctrl port, both preset to vctrl = level."""
    vctrl = spice.corner_values(corner)["vdd"] / 2 if level == "vmid" else float(LEVELS[level])
    text = f"{name}\n" + spice.header(corner) + spice.netlist(["vco_core", "pfd", "charge_pump", "loop_filter"])
    text += "vvdd vdd 0 {vdd}\nven en 0 {vdd}\nvclr clr 0 0\n" + code_sources(NOMINAL_CODE)
    text += "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)\n"
    text += clock("ref", 2e-9) + clock("fb", 2e-9 + error)
    text += "xpfd ref fb rst clr up upb dn dnb wide vdd 0 pfd\n"
    text += f"iiref vdd iref {IREF}\nxcp up upb dn dnb out icp0 icp1 icp2 iref en vdd 0 charge_pump\n"
    text += "vm out vctrl 0\nvhold hold 0 0\nvvmid vmid 0 {vdd/2}\nxlf vctrl hold vmid 0 loop_filter\n"
    text += ("vtankp tankp 0 {vdd}\nvtankn tankn 0 {vdd}\nvvb vb 0 0.7\nvvcs vcs 0 0.3\niitail vdd itail 100u\n"
             "xcore tankp tankn vctrl vb vcs itail vmid vdd 0 vco_core\n")
    text += f".ic v(vctrl)={vctrl:.6g} v(xlf.zero)={vctrl:.6g}\n"
    nodes = ["up", "upb", "dn", "dnb", "vctrl"] + [f"xcp.{gate}" for gate in GATES]
    start = 2e-9 + (FREE_CYCLES - FREE_CHARGE_CYCLES) * PERIOD - 1e-9
    stop = start + FREE_CHARGE_CYCLES * PERIOD + TAIL
    waveforms = f"wrdata {name}.txt {' '.join(f'v({node})' for node in nodes)}\n" if waves else ""
    text += f"""
.options method=trap
.control
save {' '.join(f'v({node})' for node in nodes)} i(vm)
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
meas tran charge integ i(vm) from={start:.4g} to={start + FREE_CHARGE_CYCLES * PERIOD:.4g}
set wr_singlescale
set wr_vecnames
{waveforms}.endc
.end
"""
    return text


# FIGURES

def switch_figures(table, vdd):
    """Gate edges of the four steering switches against the detector's, and the pump output's dip.

    Every edge is read at vdd/2 in the last cycle. A positive skew means the up switch is late.
    """
    t = table["time"]
    level = vdd / 2
    start = 2e-9 + (FREE_CYCLES - 1) * PERIOD
    gate = {name: table[f"v(xcp.{name})"] for name in GATES}
    figures = {
        "detector_skew_on_ps": skew.edge_skew(t, table["v(up)"], True, table["v(dn)"], True, level, start),
        "detector_skew_off_ps": skew.edge_skew(t, table["v(up)"], False, table["v(dn)"], False, level, start),
    }
    # A main switch closes on its detector output's rising edge, and its dump switch opens on it
    for name, closes in GATES.items():
        source = table[f"v({name[1:3]})"]
        main = name.endswith("main")
        figures[f"{name}_{'on' if main else 'off'}_delay_ps"] = skew.edge_skew(
            t, gate[name], closes == main, source, True, level, start)
        figures[f"{name}_{'off' if main else 'on'}_delay_ps"] = skew.edge_skew(
            t, gate[name], closes != main, source, False, level, start)
    figures["switch_skew_on_ps"] = skew.edge_skew(t, gate["gupmain"], False, gate["gdnmain"], True, level, start)
    figures["switch_skew_off_ps"] = skew.edge_skew(t, gate["gupmain"], True, gate["gdnmain"], False, level, start)
    figures = {name: value * 1e12 for name, value in figures.items()}

    vctrl = table["v(vctrl)"]
    # The record ends before the next reference edge
    stop = start + PERIOD - 1e-9
    window = (t >= start) & (t <= stop)
    figures["free_dip_mv"] = skew.dip(t, vctrl, start, stop) * 1e3
    figures["free_step_mv"] = float(vctrl[window].max() - vctrl[window].min()) * 1e3
    return figures


def deadzone_figures(errors, charges, icp):
    """Charge a cycle at each phase error, the detector's gain near zero and the zero-charge phase."""
    figures = {}
    for error, charge in zip(errors, charges):
        sign = "lag" if error > 0 else "lead" if error < 0 else "zero"
        label = f"{sign}_{abs(error) * 1e12:.0f}ps" if error else sign
        figures[f"deadzone_charge_fc_{label}"] = charge * 1e15
    order = np.argsort(errors)
    errors, charges = np.asarray(errors)[order], np.asarray(charges)[order]
    for span in (5e-12, 10e-12):
        high, low = np.interp(span, errors, charges), np.interp(-span, errors, charges)
        figures[f"deadzone_gain_{span * 1e12:.0f}ps"] = (high - low) / (2 * span * icp)
    # Positive charge raises vctrl, and the loop answers a lagging feedback that way
    figures["zero_charge_phase_ps"] = spur.zero_crossing(errors, charges) * 1e12
    return figures


def gain(errors, charges, icp):
    """Charge a cycle per second of phase error, over icp: the least-squares slope through the points."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise ValueError(f"gain: {errors.shape} phase errors against {charges.shape} charges, at least 2 needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.isfinite(icp) and icp > 0):
        raise ValueError("gain: a phase error, charge or current is not finite, or the current is not positive")
    if np.unique(errors).size != errors.size:
        raise ValueError("gain: two charges at one phase error")
    return float(np.polyfit(errors, charges, 1)[0] / icp)


def gain_figures(free, held, icp):
    """Free and held gains at each vctrl level and their ratio, the smallest ratio as free_over_held_min.

    free and held map a level's tag to its (phase errors, charges a cycle); both need the same tags.
    """
    if not free or set(free) != set(held):
        raise ValueError(f"gain levels differ: free {sorted(free)}, held {sorted(held)}")
    figures = {}
    for tag in free:
        free_gain, held_gain = gain(*free[tag], icp), gain(*held[tag], icp)
        if held_gain <= 0:
            raise ValueError(f"held gain {held_gain:.3g} at {tag} is not positive")
        figures[f"free_gain_{tag}"] = free_gain
        figures[f"held_gain_{tag}"] = held_gain
        figures[f"free_over_held_{tag}"] = free_gain / held_gain
    figures["free_over_held_min"] = min(figures[f"free_over_held_{tag}"] for tag in free)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.KNOWN))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args()
    corner = args.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "charge_pump" / corner)
    # Longest decks first
    free_runs = [(tag, error, f"free_{tag}_{index}") for tag, errors in FREE.items()
                 for index, error in enumerate(errors)]
    waves = f"free_vmid_{FREE['vmid'].index(0.0)}"
    decks = {"disabled": disabled_deck(corner), "lock": lock_deck(corner)}
    decks.update({name: free_deck(corner, error, tag, name, name == waves) for tag, error, name in free_runs})
    decks.update({f"deadzone{index}": deadzone_deck(corner, [error], index) for index, error in enumerate(DEADZONE)})
    decks.update({f"held{index}": deadzone_deck(corner, [error], index, levels=[LEVELS[tag]], prefix="h")
                  for index, (tag, error) in enumerate(HELD)})
    decks["dc"] = dc_deck(corner)
    # One start-up file before the runs, because a run that reads it while the next one rewrites it loads no
    # device models
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(spice.spiceinit(folder))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {name: pool.submit(spice.run, text, folder, name) for name, text in decks.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    values = {}
    for name, log in logs.items():
        if not name.startswith("free"):
            values.update(spice.measures(log))
    names = ([f"{kind}_{int(round(v * 10))}" for v in VCTRL for kind in ("icp_up", "icp_dn", "idle", "off", "charge")]
             + [f"code_{side}_{code}" for code in range(8) for side in ("up", "dn")]
             + ["supply_6", "disabled_charge"]
             + [f"charge_e{index}" for index in range(len(DEADZONE))]
             + [f"charge_h{index}" for index in range(len(HELD))])
    free = {name: spice.measures(logs[name]).get("charge") for _, _, name in free_runs}
    if None in free.values():
        failed = [name for name, charge in free.items() if charge is None]
        raise spice.SimulationError(f"{folder}: no charge in {failed}")
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"{folder}: no result for {missing}")

    figures = {}
    worst = 0.0
    for vctrl in VCTRL:
        tag = f"{int(round(vctrl * 10))}"
        up, dn = values[f"icp_up_{tag}"], values[f"icp_dn_{tag}"]
        mismatch = measure.mismatch(up, dn)
        worst = max(worst, abs(mismatch))
        suffix = f"{vctrl:.1f}".replace(".", "p")
        figures[f"icp_up_ua_{suffix}"] = up * 1e6
        figures[f"icp_dn_ua_{suffix}"] = dn * 1e6
        figures[f"mismatch_pct_{suffix}"] = mismatch
        figures[f"idle_na_{suffix}"] = values[f"idle_{tag}"] * 1e9
        figures[f"off_na_{suffix}"] = values[f"off_{tag}"] * 1e9
        # Charge into vctrl over one lock cycle, positive when it charges the filter
        figures[f"lock_charge_fc_{suffix}"] = values[f"charge_{tag}"] * 1e15
    figures["mismatch_pct_worst"] = worst
    nominal = (values["icp_up_6"] + values["icp_dn_6"]) / 2
    figures["lock_charge_ratio_pct"] = 100 * values["charge_6"] / (nominal * LOCK_PULSE)
    # Headroom: the loss of current at the ends of the vctrl range against vctrl = 0.6 V
    figures["headroom_loss_pct"] = max(100 * (1 - min(values[f"icp_{side}_{tag}"] for side in ("up", "dn")) / nominal)
                                       for tag in ("3", "9"))
    for code in range(8):
        figures[f"icp_code{code}_ua"] = (values[f"code_up_{code}"] + values[f"code_dn_{code}"]) * 0.5e6
    figures["supply_ua"] = values["supply_6"] * 1e6

    figures["en_low_charge_fc"] = values["disabled_charge"] * 1e15
    figures["en_low_bound_fc"] = DISABLED_BOUND * 1e15
    figures["en_low_ok"] = int(abs(values["disabled_charge"]) <= DISABLED_BOUND)

    errors = list(DEADZONE)
    charges = [values[f"charge_e{index}"] for index in range(len(errors))]
    figures.update(deadzone_figures(errors, charges, nominal))

    free_charges = {tag: [] for tag in FREE}
    for tag, error, name in free_runs:
        charge = free[name] / FREE_CHARGE_CYCLES
        free_charges[tag].append(charge)
        sign = "lag" if error > 0 else "lead" if error < 0 else "zero"
        label = f"{sign}_{abs(error) * 1e12:.0f}ps" if error else sign
        figures[f"free_charge_fc_{label}_{tag}"] = charge * 1e15
    gains_free = {tag: ([error for error in FREE[tag] if error in GAIN_ERRORS],
                        [charge for error, charge in zip(FREE[tag], free_charges[tag]) if error in GAIN_ERRORS])
                  for tag in FREE}
    gains_held = {tag: ([error for level, error in HELD if level == tag],
                        [values[f"charge_h{index}"] for index, (level, _) in enumerate(HELD) if level == tag])
                  for tag in ("0p3", "0p9")}
    gains_held["vmid"] = (list(GAIN_ERRORS), [charges[errors.index(error)] for error in GAIN_ERRORS])
    figures.update(gain_figures(gains_free, gains_held, nominal))
    figures["free_zero_charge_phase_ps"] = spur.zero_crossing(FREE["vmid"], free_charges["vmid"]) * 1e12
    table = spur.distinct_times(spice.read_table(folder / f"{waves}.txt"))
    figures.update(switch_figures(table, spice.corner_values(corner)["vdd"]))
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "charge_pump")
