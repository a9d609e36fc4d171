#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from krivo import measure, spice  # noqa: E402

F_VCO = 6.0e9
F_REF = 200e6
DIVIDE = 30
STEP = 100e-12           # reference starts this much early
TOLERANCE = 25e-12       # settled band around the final phase error
CYCLES = 64              # reference cycles in the closed-loop run
STEPS_PER_CYCLE = 50     # trap steps a VCO cycle
PRESET_MHZ = 1.0         # open-loop preset accuracy
SECANT_RUNS = 6
OPEN_NS = 40             # open-loop run length
FIRST_EDGE_NS = 1.0      # feedback edges before this belong to the divider's reset
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"
VCO_LEAVES = ["vco_core", "cap_bank", "dynbias_amp"]
SWAPPABLE = ["vco", "bias", "pfd", "charge_pump", "loop_filter", "div2_cml", "cml2cmos", "div15_tspc",
             "div4_tspc", "buffer_cml"]


# NETLIST

def strip_subcircuit(text, name):
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    if not pattern.search(text):
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return pattern.sub("", text)


def circuit(corner, behavioural):
    """Header, leaf cells and the two parents, with the named blocks replaced by their stand-ins."""
    replaced = {part for name in behavioural for part in (VCO_LEAVES if name == "vco" else [name])}
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = spice.netlist()
        for name in replaced:
            cells = strip_subcircuit(cells, name)
    else:
        cells = spice.netlist([name for name in spice.CELLS if name not in replaced])
    stand_ins = [(BEHAVIOURAL / f"{name}.sp").read_text() for name in behavioural]
    parents = spice.parents("pll") if "vco" in behavioural else spice.parents("vco", "pll")
    return spice.header(corner) + cells + "\n".join(stand_ins) + parents


def bench(values, ref_delay, cp_enable, stop, state, code):
    """The PLL with its reference, static controls and loads; logic inputs held at their run values."""
    bits = " ".join(f"v{name} {name}_src 0 {{{'vdd' if code >> index & 1 else 0}}}\nr{name} {name}_src {name} 1k\n"
                    for index, name in enumerate(["b0", "b1", "b2", "b3"]))
    ic = " ".join(f"v({node})={value:.6g}" for node, value in state.items())
    step = 1 / (F_VCO * STEPS_PER_CYCLE)
    half = 0.5 / F_REF - 30e-12
    return f"""
vdd vdd 0 {{vdd}}
vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 30p 30p {half:.6e} {1 / F_REF:.6e})
rref ref_src ref 100
vrst rst_src 0 pulse({{vdd}} 0 0.3n 30p 30p 1 2)
rrst rst_src rst 1k
vrstb rstb_src 0 pulse(0 {{vdd}} 0.2n 30p 30p 1 2)
rrstb rstb_src rstb 1k
ven en_src 0 {{vdd}}
ren en_src en 1k
vcp_en cp_en_src 0 {{{'vdd' if cp_enable else 0}}}
rcp_en cp_en_src cp_en 1k
vhold hold 0 0
vclr clr 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {{vdd}}
{bits}
xpll ref clk_outp clk_outn clk_logic clk_fb4 wide clr rst rstb en cp_en hold b0 b1 b2 b3 icp0 icp1 icp2 vctrl vdd 0 pll
* sampler clock input and the logic's clock pins
xsampler_p clk_outp 0 cap_cmim w=11.4u l=11.4u
xsampler_n clk_outn 0 cap_cmim w=11.4u l=11.4u
xlogic_clk clk_logic 0 cap_cmim w=3.6u l=3.6u
xlogic_fb clk_fb4 0 cap_cmim w=3.6u l=3.6u
.ic {ic}
.options method=trap
.save v(ref) v(xpll.fb) v(vctrl) i(vdd)
.control
tran {step / 2:.4e} {stop:.6e} 0 {step:.4e} uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(ref) v(xpll.fb) v(vctrl) i(vdd)
.endc
.end
"""


# RUNS

class Loop:
    def __init__(self, corner, folder, behavioural):
        self.corner = corner
        self.folder = Path(folder)
        self.values = spice.corner_values(corner)
        self.circuit = circuit(corner, behavioural)
        self.behavioural = behavioural
        self.runs = 0

    def simulate(self, name, ref_delay, cp_enable, stop, state, code):
        deck = f"* krivo loop {name}\n" + self.circuit + bench(self.values, ref_delay, cp_enable, stop, state, code)
        run_folder = self.folder / name
        spice.run(deck, run_folder, "deck")
        self.runs += 1
        wave = spice.read_table(run_folder / "wave.dat")
        half = self.values["vdd"] / 2
        return {"time": wave["time"], "ref": measure.edges(wave["time"], wave["v(ref)"], half),
                "fb": measure.edges(wave["time"], wave["v(xpll.fb)"], half),
                "vctrl": wave["v(vctrl)"], "supply": wave["i(vdd)"]}

    def open_loop(self, vctrl, state, code):
        """VCO frequency from the ÷30 period with the pump off and vctrl held by the filter."""
        preset = dict(state)
        preset.update({"vctrl": vctrl, "xpll.xfilter.zero": vctrl})
        run = self.simulate(f"open_{self.runs}", 0.0, False, OPEN_NS * 1e-9, preset, code)
        edges = run["fb"][run["fb"] > 10e-9]
        if len(edges) < 3:
            raise spice.SimulationError(f"open loop at vctrl {vctrl:.4f} V gave {len(edges)} feedback edges")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        return DIVIDE / period, run

    def preset(self, state, code, slope=250e6):
        """Secant search on vctrl, open loop on the whole deck, to within PRESET_MHZ of 6 GHz."""
        low, high = 0.3, 0.9
        points = []
        vctrl = self.values["vdd"] / 2
        for _ in range(SECANT_RUNS):
            frequency, run = self.open_loop(vctrl, state, code)
            points.append((vctrl, frequency, run))
            if abs(frequency - F_VCO) < PRESET_MHZ * 1e6:
                return vctrl, frequency, run
            if len(points) >= 2:
                (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
                if f1 != f0:
                    slope = (f1 - f0) / (v1 - v0)
            vctrl = float(np.clip(vctrl + (F_VCO - frequency) / slope, low, high))
        best = min(points, key=lambda point: abs(point[1] - F_VCO))
        raise spice.SimulationError(f"preset search ended {abs(best[1] - F_VCO) / 1e6:.2f} MHz from 6 GHz "
                                    f"after {SECANT_RUNS} runs (vctrl {best[0]:.4f} V)")

    def closed_loop(self, vctrl, state, code, open_run):
        """Reference edges placed STEP ahead of the feedback edges of the open-loop run."""
        fb = open_run["fb"][open_run["fb"] > FIRST_EDGE_NS * 1e-9]
        source_delay = open_run["ref"][0] - (0.0 + 15e-12)
        ref_delay = fb[0] - STEP - source_delay - 15e-12
        preset = dict(state)
        preset.update({"vctrl": vctrl, "xpll.xfilter.zero": vctrl})
        stop = fb[0] + CYCLES / F_REF
        run = self.simulate("closed", ref_delay, True, stop, preset, code)
        return run


def phase_record(run):
    pairs = measure.phase_errors(run["ref"], run["fb"], 1 / F_REF)
    return [t for t, _ in pairs], [error for _, error in pairs]


def main():
    parser = argparse.ArgumentParser(description="Krivo closed loop on transistors")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder")
    parser.add_argument("--code", type=int)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to replace by stand-ins")
    args = parser.parse_args()

    behavioural = [name for name in args.behavioural.split(",") if name]
    for name in behavioural:
        if name not in SWAPPABLE:
            parser.error(f"no stand-in for {name}")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or f"build/loop/{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)

    loop = Loop(args.corner, folder, behavioural)
    state = {}
    code = 8 if args.code is None else args.code

    vctrl, frequency, open_run = loop.preset(state, code)
    run = loop.closed_loop(vctrl, state, code, open_run)
    times, errors = phase_record(run)
    settled = measure.settling(errors, TOLERANCE, tail=5)
    window = (run["time"][-1] - 10 / F_REF, run["time"][-1])
    power = measure.power(run["time"], run["supply"], loop.values["vdd"], *window)

    with open(folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_s", "error_s"])
        for index, (t, error) in enumerate(zip(times, errors)):
            writer.writerow([index, f"{t:.6e}", f"{error:.6e}"])
    np.savetxt(folder / "vctrl.csv", np.column_stack([run["time"], run["vctrl"]])[::20], delimiter=",",
               header="time_s,vctrl_v", comments="")

    print(f"band_code = {code}")
    print(f"vctrl_preset_v = {vctrl:.5f}")
    print(f"preset_error_mhz = {abs(frequency - F_VCO) / 1e6:.4f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {settled['final'] * 1e12:.2f}")
    print(f"settle_cycles = {settled['settle_cycles']}")
    print(f"hold_cycles = {settled['hold_cycles']}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"runs = {loop.runs}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
