#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dividers  # noqa: E402
import pfd  # noqa: E402
from krivo import measure as metrics, noise, spice  # noqa: E402

F_REF = 200e6
NOMINAL_CODE = 4
VCS = 0.30                  # tail drain, where the dynamic-bias servo holds vcs
SWEEP = "dec 10 1e4 1e8"
WIDE_SWEEP = "dec 10 1e4 1e11"   # divider stages, folded at the reference rate
PIN_HENRY = 1e6
WINDOW = (8.0e-9, 11.0e-9)  # holds the second feedback edge after the chain's reset
STAGES = [
    ("div2_cml", "xdiv2", "v(divp,divn)"),
    ("cml2cmos", "xc2c", "v(clk)"),
    ("div15_tspc", "xdiv15", "v(fb)"),
    ("pfd_flop", "xpfd", "v(fbq)"),
]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    return parser.parse_args()


def tail_copy(netlist):
    """The oscillator's tail diode, filter and tail device as a subcircuit of their own."""
    match = re.search(r"^\.subckt\s+vco_core\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise spice.SimulationError("no vco_core in the netlist")
    # A drawn resistor comes as segments NAME, NAME_2 and so on, joined by nets of its own.
    # The filter capacitor is drawn as units xcf1, xcf2 and so on, and the precharge switch stays off.
    lines = [line for line in match.group(0).splitlines()
             if re.match(r"\s*(xmd|xrf|xcf\d*|xmt|xpt)(_\d+)?\s", line, re.I)]
    found = {re.match(r"\s*(x[a-z]+)", line, re.I).group(1).lower() for line in lines}
    if found != {"xmd", "xrf", "xcf", "xmt", "xpt"}:
        raise spice.SimulationError(f"found {len(found)} of the 5 tail device kinds in vco_core")
    lines = [re.sub(r"\bhold\b", "vss", line) for line in lines]
    return ".subckt tail_copy itail vcs vss\n" + "\n".join(lines) + "\n.ends tail_copy\n"


# PUMP AND BIAS

def bias_deck(corner, netlist):
    text = "pump and bias noise\n" + spice.header(corner) + netlist + tail_copy(netlist)
    text += "vvdd vdd 0 {vdd}\nvbias vddb 0 {vdd}\nven ens 0 {vdd}\nren ens en 1k\n"
    text += "xbias en ib_cml ib_amp iref_cp iref_tail vref vmid vddb 0 bias\n"

    # CML tails and the amplifier's diode, as drawn in their blocks
    text += "vcmltail cmltail 0 0.4\nxcmlunit cmltail ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
    text += "xcmlload 0 ib_cml 0 0 sg13_lv_nmos w=170u l=0.5u ng=20 as=34.85p ad=32.3p ps=195.2u pd=177.6u\n"
    text += "xampdiode ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
    text += "xvrefload vref 0 cap_cmim w=3.7u l=3.7u\n"

    # Tail current through a copy of the oscillator's tail, drain held at the settled vcs
    text += f"xtail iref_tail tail_drain 0 tail_copy\nvtailhold tailhold 0 {VCS}\nvtailout tailhold tail_drain 0\n"

    # Pump with up and dn both on, as during the lock pulse, output held at vmid
    text += "".join(f"vicp{bit} icp{bit} 0 {{vdd*{(NOMINAL_CODE >> bit) & 1}}}\n" for bit in range(3))
    for net, level in (("up", "vdd"), ("upb", "0"), ("dn", "vdd"), ("dnb", "0")):
        text += f"v{net}s {net}s 0 {{{level}}}\nr{net} {net}s {net} 1k\n"
    text += "vpumphold pumphold 0 {vdd/2}\nvpumpout pumphold pumpout 0\n"
    text += "xcp up upb dn dnb pumpout icp0 icp1 icp2 iref_cp en vdd 0 charge_pump\n"

    text += "hpump pump_current 0 vpumpout 1\nhtail tail_current 0 vtailout 1\nvnin nin 0 dc 0 ac 1\n"
    control = ["set filetype=ascii", "op", "print i(vpumpout) i(vtailout) v(vmid)"]
    for name, output in (("pump", "v(pump_current)"), ("tail", "v(tail_current)"), ("vmid", "v(vmid)")):
        control += [f"noise {output} vnin {SWEEP} 1", "setplot noise1", f"write {name}.raw", "destroy all"]
    return text + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def lock_pulse(corner, folder):
    """Width of the detector's up pulse at zero phase error, from its own bench deck."""
    spice.run(pfd.deck(corner, ["zero"]), folder, "pfd")
    waves = spice.read_table(folder / "waves.txt")
    level = spice.corner_values(corner)["vdd"] / 2
    last = pfd.START + (pfd.CYCLES - 1) * pfd.PERIOD - 1.5e-9
    widths = [metrics.pulse_width(waves["time"], waves[f"v({name}_zero)"], level, last) for name in ("up", "dn")]
    if min(widths) <= 0:
        raise ValueError("the detector gave no lock pulse at zero phase error")
    return float(np.mean(widths))


def split(densities, pattern):
    """Sum of the device densities whose names match pattern, and of the rest."""
    chosen = [value for device, value in densities.items() if re.search(pattern, device)]
    others = [value for device, value in densities.items() if not re.search(pattern, device)]
    if not chosen:
        raise ValueError(f"no device matches {pattern}")
    zero = np.zeros_like(next(iter(densities.values())))
    return sum(chosen, zero), sum(others, zero)


# DIVIDERS

def chain_deck(corner):
    """The divider bench's chain, saving every node over the window of one feedback edge."""
    text = dividers.chain_deck(corner)
    cut = text.find(".options method=trap")
    if cut < 0:
        raise spice.SimulationError("the divider chain deck has no analysis section")
    step = 1.0 / dividers.F_VCO / dividers.STEPS_TIMING
    return (text[:cut] + ".options method=trap\n.control\nset filetype=ascii\n"
            f"tran {step:.4e} {WINDOW[1]:.4e} {WINDOW[0]:.4e} {step:.4e}\nwrite window.raw\n.endc\n.end\n")


def stage_edges(table, supply):
    """Threshold crossing of each stage on the path of one feedback edge, with its slew rate."""
    t = np.real(table["time"])
    level = supply / 2
    traces = {"v(divp,divn)": np.real(table["v(divp)"] - table["v(divn)"]), "v(clk)": np.real(table["v(clk)"]),
              "v(fb)": np.real(table["v(fb)"]), "v(fbq)": np.real(table["v(fbq)"])}

    def both(name, threshold):
        return np.sort(np.concatenate((metrics.edges(t, traces[name], threshold),
                                       metrics.edges(t, traces[name], threshold, rising=False))))

    fb = metrics.edges(t, traces["v(fb)"], level)
    if fb.size == 0:
        raise ValueError("no feedback edge in the window")
    moments = {"v(fb)": float(fb[0])}
    moments["v(clk)"] = metrics.last_edge_before(metrics.edges(t, traces["v(clk)"], level), moments["v(fb)"])
    moments["v(divp,divn)"] = metrics.last_edge_before(both("v(divp,divn)", 0.0), moments["v(clk)"])
    after = both("v(fbq)", level)
    after = after[after > moments["v(fb)"]]
    if after.size == 0:
        raise ValueError("the flip-flop on fb does not switch in the window")
    moments["v(fbq)"] = float(after[0])

    slews = {}
    for name, moment in moments.items():
        index = int(np.searchsorted(t, moment))
        slews[name] = abs((traces[name][index + 1] - traces[name][index - 1]) / (t[index + 1] - t[index - 1]))
    return moments, slews


def frozen_chain(corner, table, moments):
    """The chain at each stage's edge: every node pinned at DC where the window left it."""
    text = dividers.chain_deck(corner)
    text = text[:text.find(".options method=trap")]
    text = re.sub(r"^\.ic\b.*$", "", text, flags=re.M)
    driven = {"srcp", "srcn", "reset", "vdddiv", "vddc2c", "vdd15", "vdd4", "vddaux"}
    nodes = [name[2:-1] for name in table if name.startswith("v(") and "#" not in name and "," not in name
             and name[2:-1] not in driven]
    t = np.real(table["time"])
    for index, node in enumerate(nodes):
        text += f"vpin{index} pin{index} 0 dc 0\nlpin{index} pin{index} {node} {PIN_HENRY:g}\n"
    text += "vnin nin 0 dc 0 ac 1\n"
    control = ["set filetype=ascii", "option rshunt=1e12", "alter vreset dc = 0"]
    for name, _, output in STAGES:
        moment = moments[output]
        control += [f"alter vtankp dc = {np.interp(moment, t, np.real(table['v(srcp)'])):.6f}",
                    f"alter vtankn dc = {np.interp(moment, t, np.real(table['v(srcn)'])):.6f}"]
        control += [f"alter vpin{index} dc = {np.interp(moment, t, np.real(table[f'v({node})'])):.6f}"
                    for index, node in enumerate(nodes)]
        control += ["op", f"noise {output} vnin {WIDE_SWEEP} 1", "setplot noise1", f"write {name}.raw", "destroy all"]
    return text + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


# MEASUREMENT

ASSUMPTIONS = """\
pump: output current noise with up and dn both on, icp code 4, output held at vdd/2, reference from the
bias block; its white floor counts with the on-time share of a reference cycle (lock pulse x 200 MHz)
and its excess (flicker) with the share squared, because the sources run all the time and only the
switches steer their current to vctrl; the lock pulse is the detector's up and dn width at zero
phase error from the detector bench deck at this corner.
bias_pump: the same, from the bias block's devices only.
bias_tail: noise of the oscillator's tail current from the bias block's devices, through a copy of the
tail diode, filter and tail device with its drain held at 0.30 V (the tail's own devices are in
tail_own; the oscillator bench counts them again in its own tail group).
bias_vmid: voltage noise of vmid from the bias block's devices.
divider: phase noise in rad^2/Hz of the 200 MHz feedback edge at the detector, the sum over the divide-by-2,
the converter, the divide-by-15 and the kit flip-flop that fb clocks (for the detector's input); each
stage's own device noise at its output, taken by .noise with every node of the divider bench's chain
pinned where the chain transient left it at that stage's threshold crossing, over the slew rate there,
sampled once a reference cycle (folded up to 100 GHz); stages are independent, and the divider bench's
sine drive through 400 ohm stands in for the tank.
"""


def measure(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supply = spice.corner_values(corner)["vdd"]
    netlist = spice.netlist(["vco_core", "bias", "charge_pump"])

    # LOCK PULSE
    pulse = lock_pulse(corner, folder / "pfd")
    share = pulse * F_REF

    # PUMP, BIAS AND TAIL
    spice.run(bias_deck(corner, netlist), folder / "bias", "bias")
    results = {}
    for name in ("pump", "tail", "vmid"):
        plot = noise.read_raw(folder / "bias" / f"{name}.raw")[0]
        results[name] = (np.real(plot["frequency"]), noise.device_densities(plot))
    frequencies = results["pump"][0]
    pump_own, pump_bias = split(results["pump"][1], r"\bxcp\.")
    tail_bias, tail_own = split(results["tail"][1], r"\bxbias\.")
    vmid_bias, _ = split(results["vmid"][1], r"\bxbias\.")

    # DIVIDER STAGES
    chain = folder / "chain"
    spice.run(chain_deck(corner), chain, "window")
    table = noise.read_raw(chain / "window.raw")[0]
    moments, slews = stage_edges(table, supply)
    spice.run(frozen_chain(corner, table, moments), chain, "frozen")
    divider = np.zeros(frequencies.size)
    stage_jitter = {}
    for name, prefix, output in STAGES:
        plot = noise.read_raw(chain / f"{name}.raw")[0]
        wide = np.real(plot["frequency"])
        own, _ = split(noise.device_densities(plot), rf"^n\.{prefix}\.")
        own = np.maximum(own, 1e-40)
        timing = noise.aliased(wide, own, frequencies, F_REF) / slews[output] ** 2
        divider += (2 * np.pi * F_REF) ** 2 * timing
        stage_jitter[name] = np.sqrt(noise.integrate(wide, own, wide[0], wide[-1])) / slews[output]

    figures = {
        "lock_pulse_ps": pulse * 1e12,
        "pump_on_share_pct": 100 * share,
        "pump_a_per_rthz_1mhz": float(np.sqrt(noise.interpolate(frequencies, noise.switched(pump_own, share), 1e6))),
        "bias_pump_a_per_rthz_1mhz": float(np.sqrt(noise.interpolate(frequencies, noise.switched(pump_bias, share), 1e6))),
        "bias_tail_a_per_rthz_1mhz": float(np.sqrt(noise.interpolate(frequencies, tail_bias, 1e6))),
        "bias_vmid_v_per_rthz_1mhz": float(np.sqrt(noise.interpolate(frequencies, vmid_bias, 1e6))),
        "divider_dbc_1mhz": float(10 * np.log10(noise.interpolate(frequencies, divider, 1e6) / 2)),
    }
    figures.update({f"jitter_{name}_fs": value * 1e15 for name, value in stage_jitter.items()})
    figures["cpu_s"] = spice.cpu_seconds()
    return {
        "pump_a2_per_hz": (list(frequencies), list(noise.switched(pump_own, share))),
        "bias_pump_a2_per_hz": (list(frequencies), list(noise.switched(pump_bias, share))),
        "bias_tail_a2_per_hz": (list(frequencies), list(tail_bias)),
        "tail_own_a2_per_hz": (list(frequencies), list(tail_own)),
        "bias_vmid_v2_per_hz": (list(frequencies), list(vmid_bias)),
        "divider_rad2_per_hz": (list(frequencies), list(divider)),
        "lock_pulse_s": pulse,
        "figures": figures,
        "assumptions": ASSUMPTIONS,
    }


def main():
    args = arguments()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else \
        ROOT / "build" / "loop_noise" / args.corner
    result = measure(args.corner, folder)
    spice.print_figures(result["figures"])


if __name__ == "__main__":
    spice.bench_main(main, "loop_noise")
