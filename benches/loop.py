#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from krivo import measure, oscillator, spice  # noqa: E402

F_VCO = 6.0e9
F_REF = 200e6
DIVIDE = 30
STEP = 100e-12           # reference starts this much early
TOLERANCE = 25e-12       # settled band around the final phase error
CYCLES = 64              # reference cycles in the closed-loop run
STEPS_PER_CYCLE = 50     # trap steps a VCO cycle
PRESET_MHZ = 1.0         # open-loop preset accuracy
SECANT_RUNS = 6
OPEN_NS = 30             # open-loop run length
OPEN_START_NS = 8        # open-loop periods counted from here
CLOSED_CORNERS = ("tt",)  # corners at which the whole loop has been closed on transistors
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


def bench(values, ref_delay, cp_enable, stop, state, code, kick_current):
    """The PLL with its reference, static controls and loads; logic inputs held at their run values."""
    bits = "".join(f"v{name} {name}_src 0 {{{'vdd' if code >> index & 1 else 0}}}\nr{name} {name}_src {name} 1k\n"
                    for index, name in enumerate(["b0", "b1", "b2", "b3"]))
    # Tip the ÷2 latch and the converter's keepers: noiseless, a balanced latch never starts.
    start = {"xpll.xdiv2.mp": values["vdd"], "xpll.xdiv2.mn": values["vdd"] - 0.3,
             "xpll.xlevel.bn": values["vdd"], "xpll.xlevel.bp": 0.0}
    ic = " ".join(f"v({node})={value:.6g}" for node, value in {**start, **state}.items())
    step = 1 / (F_VCO * STEPS_PER_CYCLE)
    kick = oscillator.kick("xpll.tankp", "xpll.tankn", kick_current)
    # With the pump off the detector stays in reset: its steering switches would otherwise share the idle
    # source and sink nodes' charge with vctrl every cycle.
    reset = "pulse({vdd} 0 0.3n 30p 30p 1 2)" if cp_enable else "{vdd}"
    half = 0.5 / F_REF - 30e-12
    return f"""
vdd vdd 0 {{vdd}}
vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 30p 30p {half:.6e} {1 / F_REF:.6e})
rref ref_src ref 100
vrst rst_src 0 {reset}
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
{kick}.ic {ic}
.options method=trap
.save v(ref) v(xpll.fb) v(vctrl) i(vdd)
.control
tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}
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
        self.kick = 12e-3

    def simulate(self, name, ref_delay, cp_enable, stop, state, code):
        deck = f"* krivo loop {name}\n" + self.circuit + bench(self.values, ref_delay, cp_enable, stop, state, code, self.kick)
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
        edges = run["fb"][run["fb"] > OPEN_START_NS * 1e-9]
        if len(edges) < 3:
            raise spice.SimulationError(f"open loop at vctrl {vctrl:.4f} V gave {len(edges)} feedback edges")
        intervals = np.diff(edges)
        if np.ptp(intervals) > 0.01 * np.mean(intervals):
            raise spice.SimulationError(f"open loop at vctrl {vctrl:.4f} V: feedback periods "
                                        f"{np.round(intervals * 1e9, 3)} ns are not steady")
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


def loop_gain_product(corner, folder, circuit_text):
    """Icp at the nominal code from the bias block, times R1 from the filter's admittance.

    At 50 MHz C1 is a short beside R1 (the real part is 1/R1 within 0.02 %), while the rppd's own
    capacitance, which lowers the real part at 1 GHz by a fifth, is not yet felt.
    """
    deck = f"""* krivo icp times r1
{circuit_text}
vdd vdd 0 {{vdd}}
xbias vdd ib_cml ib_amp iref_cp iref_tail vref vmid vdd 0 bias
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail_load iref_tail iref_tail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {{vdd}}
vpump pump 0 {{vdd/2}}
xpump up upb dn dnb pump icp0 icp1 icp2 iref_cp vdd vdd 0 charge_pump
vprobe probe 0 dc {{vdd/2}} ac 1
vhold hold 0 0
xfilter probe hold vmid 0 loop_filter
.control
op
let icp = i(vpump)
print icp
ac lin 1 50meg 50meg
let conductance = -real(i(vprobe))
print conductance
.endc
.end
"""
    values = spice.measures(spice.run(deck, Path(folder) / "icp_r1", "deck"))
    if "icp" not in values or "conductance" not in values or values["conductance"] <= 0:
        raise spice.SimulationError(f"icp or R1 not measured: {values}")
    return values["icp"], 1 / values["conductance"]


# OSCILLATOR STATE AND BAND

VB_GUESSES = (0.68, 0.78)
FOLLOW = {"xvco.vcs": (0.30, "xvco.vcs"), "xvco.xcore.vtg": (0.48, "iref_tail"),
          "xvco.xcore.vgv": (1.12, "xvco.xcore.vgv")}
CODE_RUN = 3.5e-9        # each band's run from the settled state
CODE_WINDOW = 1.5e-9     # frequency counted from here


def oscillator_body(code):
    """Bias, oscillator and the tank's loads as in the PLL, vctrl held at vmid."""
    bits = "".join(f"vb{k} b{k}_src 0 {{{'vdd' if code >> k & 1 else 0}}}\nrb{k} b{k}_src b{k} 1k\n"
                   for k in range(4))
    return f"""
vdd vdd 0 {{vdd}}
xbias vdd ib_cml ib_amp iref_cp iref_tail vref vmid vdd 0 bias
vtune tune 0 {{vdd/2}}
rtune tune vctrl 1k
{bits}xvco tankp tankn vctrl b0 b1 b2 b3 vmid vref iref_tail ib_amp vdd 0 vco
xdiv2 tankp tankn half_p half_n ib_cml vdd 0 div2_cml
xlevel half_p half_n half vdd 0 cml2cmos
xbuffer tankp tankn clk_outp clk_outn ib_cml vdd 0 buffer_cml
xsampler_p clk_outp 0 cap_cmim w=11.4u l=11.4u
xsampler_n clk_outn 0 cap_cmim w=11.4u l=11.4u
.ic v(xdiv2.mp)={{vdd}} v(xdiv2.mn)={{vdd-0.3}} v(xlevel.bn)={{vdd}} v(xlevel.bp)=0
"""


def oscillator_state(corner, folder, circuit_text, code):
    state = oscillator.settle(circuit_text, "", oscillator_body(code), Path(folder) / f"settle_{code:02d}",
                              ("xvco.vb", *VB_GUESSES), FOLLOW)
    return state


def band_search(corner, folder, circuit_text, state, vdd):
    """Every code at vmid from the settled state; the code nearest 6 GHz, as the sequencer's search ends."""
    step = 1 / (F_VCO * STEPS_PER_CYCLE)
    alters = [[f"alter vb{k} dc = {vdd if code >> k & 1 else 0}" for k in range(4)] for code in range(16)]
    body = oscillator_body(0) + oscillator.kick("tankp", "tankn", state["kick"])
    tables = oscillator.transient(circuit_text, "", body, Path(folder) / "bands", "bands", state["ic"],
                                  ["tankp", "tankn"], CODE_RUN, step, alters)
    frequencies = [oscillator.tone(table, "tankp", "tankn", CODE_WINDOW)[0] for table in tables]
    return min(range(16), key=lambda code: abs(frequencies[code] - F_VCO)), frequencies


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

    if args.corner not in CLOSED_CORNERS:
        print(f"loop: the transistor loop is closed at {', '.join(CLOSED_CORNERS)} only; {args.corner} is not run",
              file=sys.stderr)
        sys.exit(2)
    behavioural = [name for name in args.behavioural.split(",") if name]
    for name in behavioural:
        if name not in SWAPPABLE:
            parser.error(f"no stand-in for {name}")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or f"build/loop/{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)

    loop = Loop(args.corner, folder, behavioural)
    state = {}
    code = 8 if args.code is None else args.code
    if "vco" not in behavioural:
        settled = oscillator_state(args.corner, folder, loop.circuit, code)
        if args.code is None:
            code, frequencies = band_search(args.corner, folder, loop.circuit, settled, loop.values["vdd"])
            print(f"band_frequencies_ghz = {' '.join(f'{f / 1e9:.4f}' for f in frequencies)}", file=sys.stderr)
            if code != 8:
                settled = oscillator_state(args.corner, folder, loop.circuit, code)
        state = {f"xpll.{node}": value for node, value in settled["ic"].items()}
        loop.kick = settled["kick"]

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

    icp, r1 = loop_gain_product(args.corner, folder, spice.header(args.corner) + spice.netlist(
        ["bias", "charge_pump", "loop_filter"]) if not os.environ.get("SIGNOFF_NETLIST") else loop.circuit)

    print(f"band_code = {code}")
    print(f"vctrl_preset_v = {vctrl:.5f}")
    print(f"preset_error_mhz = {abs(frequency - F_VCO) / 1e6:.4f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {settled['final'] * 1e12:.2f}")
    print(f"settle_cycles = {settled['settle_cycles']}")
    print(f"hold_cycles = {settled['hold_cycles']}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"icp_r1_v = {icp * r1:.4f}")
    print(f"runs = {loop.runs}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
