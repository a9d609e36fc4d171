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
sys.path.insert(0, str(ROOT / "benches"))
from krivo import measure, oscillator, spice  # noqa: E402

F_VCO = 6.0e9
F_REF = 200e6
DIVIDE = 30
STEP = 100e-12           # phase step, the reference moving early
TOLERANCE = 25e-12       # settled band around the final phase error
CYCLES = 40              # reference cycles in the closed-loop run, MODEL_CYCLES at least
STEPS_PER_CYCLE = 50     # trap steps a VCO cycle
PRESET_MHZ = 1.0         # open-loop preset accuracy
SECANT_RUNS = 6
OPEN_NS = 20             # open-loop run length
OPEN_START_NS = 3        # open-loop periods counted from here
FULL_CORNERS = ("tt",)   # corners at which CI closes the whole loop on transistors
FIRST_EDGE_NS = 1.0      # feedback edges before this belong to the divider's reset
MODEL_CYCLES = 40        # reference cycles compared with the model
CHECK_CYCLES = 10        # reference cycles of the short transistor run at ss and ff
CHECK_STEP = 50e-12      # phase error of each sign in that run
BEHAVIOURAL_STEP = 20e-12  # largest step with the fitted oscillator, which has no 6 GHz node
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


def reference_source(edges):
    """PWL reference with a rising edge at each given time and a 50 % duty cycle, 30 ps edges."""
    half = 0.5 / F_REF
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 30e-12, None), (edge + half, None), (edge + half + 30e-12, 0.0)]
    if points[1][0] <= 0 or np.any(np.diff([t for t, _ in points[1:]]) <= 0):
        raise ValueError("reference edges must be positive and at least half a period apart")
    text = " ".join(f"{t:.6e} {'{vdd}' if level is None else 0}" for t, level in points)
    return f"vref_src ref_src 0 pwl({text})\n"


def bench(values, ref_edges, cp_enable, stop, state, code, kick_current):
    """The PLL with its reference, static controls and loads; logic inputs held at their run values.

    ref_edges gives the reference's rising edges at the source; with the pump off, none are needed
    and the reference runs from t = 0.
    """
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
    if ref_edges is None:
        reference = (f"vref_src ref_src 0 pulse(0 {{vdd}} 0 30p 30p {0.5 / F_REF - 30e-12:.6e} "
                     f"{1 / F_REF:.6e})\n")
    else:
        reference = reference_source(ref_edges)
    return f"""
vdd vdd 0 {{vdd}}
{reference}rref ref_src ref 100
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

def read_wave(path):
    """wrdata columns with repeated time stamps dropped.

    wrdata prints time to seven digits, so steps cut short at an edge late in a run can share a stamp.
    A time that goes back is a garbled file.
    """
    wave = spice.read_table(path)
    steps = np.diff(wave["time"])
    if np.any(steps < 0):
        raise spice.SimulationError(f"{path}: time goes back")
    keep = np.append(True, steps > 0)
    return {name: values[keep] for name, values in wave.items()}


class Loop:
    def __init__(self, corner, folder, behavioural):
        self.corner = corner
        self.folder = Path(folder)
        self.values = spice.corner_values(corner)
        self.circuit = circuit(corner, behavioural)
        self.behavioural = behavioural
        self.runs = 0
        self.kick = 12e-3
        self.channels = {}
        self.points = []

    def state_at(self, state, vctrl):
        """The settled state with vctrl, C1 and the varactor channels moved to the given vctrl."""
        preset = dict(state)
        preset.update({"vctrl": vctrl, "xpll.xfilter.zero": vctrl})
        preset.update({f"xpll.{node}": vctrl + offset for node, offset in self.channels.items()})
        return preset

    def simulate(self, name, ref_edges, cp_enable, stop, state, code):
        deck = f"* krivo loop {name}\n" + self.circuit + bench(self.values, ref_edges, cp_enable, stop, state, code,
                                                              self.kick)
        run_folder = self.folder / name
        spice.run(deck, run_folder, "deck")
        self.runs += 1
        wave = read_wave(run_folder / "wave.dat")
        half = self.values["vdd"] / 2
        return {"time": wave["time"], "ref": measure.edges(wave["time"], wave["v(ref)"], half),
                "fb": measure.edges(wave["time"], wave["v(xpll.fb)"], half),
                "vctrl": wave["v(vctrl)"], "supply": wave["i(vdd)"]}

    def open_loop(self, vctrl, state, code):
        """VCO frequency from the ÷30 period with the pump off and vctrl held by the filter."""
        run = self.simulate(f"open_{self.runs}", None, False, OPEN_NS * 1e-9, self.state_at(state, vctrl), code)
        edges = run["fb"][run["fb"] > OPEN_START_NS * 1e-9]
        if len(edges) < 3:
            raise spice.SimulationError(f"open loop at vctrl {vctrl:.4f} V gave {len(edges)} feedback edges")
        intervals = np.diff(edges)
        if np.ptp(intervals) > 0.01 * np.mean(intervals):
            raise spice.SimulationError(f"open loop at vctrl {vctrl:.4f} V: feedback periods "
                                        f"{np.round(intervals * 1e9, 3)} ns are not steady")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        print(f"loop: open loop at vctrl {vctrl:.5f} V, feedback periods {' '.join(f'{p * 1e9:.5f}' for p in intervals)} ns",
              file=sys.stderr)
        self.points.append((vctrl, DIVIDE / period))
        return DIVIDE / period, run

    def preset(self, state, code, vctrl=None, slope=250e6):
        """Secant search on vctrl, open loop on the whole deck, to within PRESET_MHZ of 6 GHz."""
        low, high = 0.3, 0.9
        points = []
        vctrl = self.values["vdd"] / 2 if vctrl is None else float(np.clip(vctrl, low, high))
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

    def source_delay(self, open_run):
        """Delay from the start of a source edge to the reference's mid-supply crossing.

        The open-loop run's reference starts its first 30 ps rise at t = 0, as a PWL edge starts at its
        listed time, so its first crossing is that delay (half the rise and the input's RC) whole.
        """
        return open_run["ref"][0]

    def closed_loop(self, vctrl, state, code, open_run, offset, sign=1):
        """Reference edges placed so that the feedback starts at its static offset plus sign times STEP."""
        fb = open_run["fb"][open_run["fb"] > FIRST_EDGE_NS * 1e-9]
        first = fb[0] - offset - sign * STEP - self.source_delay(open_run)
        edges = first + np.arange(CYCLES + 1) / F_REF
        stop = fb[0] + CYCLES / F_REF
        return self.simulate("closed", edges, True, stop, self.state_at(state, vctrl), code)

    def check(self, vctrl, state, code, open_run, offset):
        """CHECK_CYCLES reference cycles from lock: the feedback CHECK_STEP behind its offset, then ahead of it."""
        fb = open_run["fb"][open_run["fb"] > FIRST_EDGE_NS * 1e-9]
        shifts = np.where(np.arange(CHECK_CYCLES) < CHECK_CYCLES // 2, -CHECK_STEP, CHECK_STEP)
        edges = fb[0] - offset + np.arange(CHECK_CYCLES) / F_REF + shifts - self.source_delay(open_run)
        stop = edges[-1] + 1 / F_REF
        return self.simulate("check", edges, True, stop, self.state_at(state, vctrl), code)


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
          "xvco.xcore.vgv": (1.12, "xvco.xcore.vgv"), "xvco.xcore.vgf": (1.12, "xvco.xcore.vgv")}
GATES = [f"xvco.xcore.vg{k}" for k in range(1, 5)]
CHANNELS = [f"xvco.xcore.vs{k}" for k in range(1, 5)]
SOAK = 160e-9            # one run from the settled state, long enough for the varactor gate bias
SOAK_WINDOW = 20e-9      # node means taken over the end of that run
JUMP_START = 0.3e-9      # the feed nodes' jump as the swing starts, read over JUMP_CYCLES before they relax
JUMP_CYCLES = 6
CODE_RUN = 3.5e-9        # each band's run from the settled state
CODE_WINDOW = 1.5e-9     # frequency counted from here
FIRST_BANDS = (6,)       # settled before the band search, which starts from the last
BAND_GROUPS = 4          # band search decks side by side


def oscillator_body(code):
    """Bias, oscillator and the tank's loads as in the PLL, vctrl held at vmid."""
    bits = "".join(f"vb{k} b{k}_src 0 {{{'vdd' if code >> k & 1 else 0}}}\nrb{k} b{k}_src b{k} 1k\n"
                   for k in range(4))
    return f"""
vdd vdd 0 {{vdd}}
xbias vdd ib_cml ib_amp iref_cp iref_tail vref vmid vdd 0 bias
vtune tune 0 {{vdd/2}}
rtune tune vctrl 1k
{bits}xvco tankp tankn vctrl b0 b1 b2 b3 0 vmid vref iref_tail ib_amp vdd 0 vco
xdiv2 tankp tankn half_p half_n ib_cml vdd 0 div2_cml
xlevel half_p half_n half vdd 0 cml2cmos
xbuffer tankp tankn clk_outp clk_outn ib_cml vdd 0 buffer_cml
xsampler_p clk_outp 0 cap_cmim w=11.4u l=11.4u
xsampler_n clk_outn 0 cap_cmim w=11.4u l=11.4u
.ic v(xdiv2.mp)={{vdd}} v(xdiv2.mn)={{vdd-0.3}} v(xlevel.bn)={{vdd}} v(xlevel.bp)=0
"""


def oscillator_state(corner, folder, circuit_text, code):
    return oscillator.settle(circuit_text, "", oscillator_body(code), Path(folder) / f"settle_{code:02d}",
                             ("xvco.vb", *VB_GUESSES), FOLLOW)


def soak(folder, circuit_text, settled, code, vdd):
    """Carry the settled state through one long run and return it with the varactor feed nodes.

    The settle's 50 ns runs leave the varactor gate bias several mV short of its value under the swing,
    with a time constant near 40 ns, so runs started from that state read the oscillator 2 to 3 MHz fast
    and the closed loop then corrects with a step of vctrl. The gate and channel feed nodes float behind
    the coupling capacitors, and the swing moves their mean by several mV within a cycle of starting
    (the varactor's C-V is not linear), so each is started that jump away from its settled mean. The jump
    is read over six tank cycles from 0.3 ns in this run, against its value at t = 0. Channel nodes are kept as
    offsets from vctrl, so that a run at another vctrl can place them.
    """
    step = 1 / (F_VCO * STEPS_PER_CYCLE)
    body = oscillator_body(code) + oscillator.kick("tankp", "tankn", settled["kick"])
    probes = ["tankp", "tankn", "vctrl", *FOLLOW, "xvco.vb", *GATES, *CHANNELS]
    table = oscillator.transient(circuit_text, "", body, Path(folder) / f"soak_{code:02d}", "soak", settled["ic"],
                                 sorted(set(probes)), SOAK, step)[0]
    time = table["time"]
    swing = table["v(tankp)"] - table["v(tankn)"]
    crossings = measure.edges(time, swing, 0.0)
    first = crossings[crossings >= JUMP_START]
    last = crossings[crossings >= SOAK - SOAK_WINDOW]
    if first.size <= JUMP_CYCLES or last.size < 2:
        raise spice.SimulationError(f"the soak run at band {code} does not oscillate")

    # Means over whole tank cycles, since the feed nodes carry the swing as well
    def mean(node, start, stop):
        return measure.average(time, table[f"v({node})"], start, stop)

    means = {node: mean(node, last[0], last[-1]) for node in probes[2:]}
    jumps = {node: mean(node, first[0], first[JUMP_CYCLES]) - table[f"v({node})"][0] for node in GATES + CHANNELS}
    early = measure.frequency(time, swing, 0.0, OPEN_START_NS * 1e-9, OPEN_NS * 1e-9)
    late = measure.frequency(time, swing, 0.0, SOAK - SOAK_WINDOW)
    ic = dict(settled["ic"])
    ic.update({node: means[node] for node in [*FOLLOW, "xvco.vb"]})
    ic.update({node: means[node] - jumps[node] for node in GATES})
    channels = {node: means[node] - means["vctrl"] - jumps[node] for node in CHANNELS}
    return {"ic": ic, "channels": channels, "kick": settled["kick"], "drift_hz": late - early, "frequency": late,
            "jumps": jumps}


def band_search(corner, folder, circuit_text, state, vdd):
    """Every code at vmid from the settled state; the code nearest 6 GHz, as the sequencer's search ends.

    The codes run in BAND_GROUPS decks side by side, because the search lies on the whole loop's path.
    """
    step = 1 / (F_VCO * STEPS_PER_CYCLE)
    body = oscillator_body(0) + oscillator.kick("tankp", "tankn", state["kick"])

    def run(group):
        return oscillator.code_frequencies(circuit_text, "", body, Path(folder) / f"bands_{group}", "bands",
                                           state["ic"], range(group, 16, BAND_GROUPS), vdd, CODE_RUN, step,
                                           CODE_WINDOW)

    with ThreadPoolExecutor(max_workers=BAND_GROUPS) as pool:
        found = {code: f for part in pool.map(run, range(BAND_GROUPS)) for code, f in part.items()}
    frequencies = [found[code] for code in range(16)]
    return min(range(16), key=lambda code: abs(frequencies[code] - F_VCO)), frequencies


def transistor_state(loop, folder, code):
    """Settled and soaked oscillator state, at the given band or at the one the band search finds."""
    vdd = loop.values["vdd"]
    if code is None:
        # Band 6 settles before the search, because the search at tt ends on it (the model bench's
        # found_code and this search in the CI runs of commits 61e2411 and b682452); another band found is
        # settled after the search. Settling band 5 beside it cost 270 CPU-s for a state no run used.
        with ThreadPoolExecutor(max_workers=len(FIRST_BANDS)) as pool:
            states = dict(zip(FIRST_BANDS, pool.map(
                lambda band: oscillator_state(loop.corner, folder, loop.circuit, band), FIRST_BANDS)))
        code, frequencies = band_search(loop.corner, folder, loop.circuit, states[FIRST_BANDS[-1]], vdd)
        print(f"band_frequencies_ghz = {' '.join(f'{f / 1e9:.4f}' for f in frequencies)}", file=sys.stderr)
        settled = states.get(code) or oscillator_state(loop.corner, folder, loop.circuit, code)
    else:
        settled = oscillator_state(loop.corner, folder, loop.circuit, code)
    soaked = soak(folder, loop.circuit, settled, code, vdd)
    loop.kick = soaked["kick"]
    loop.channels = soaked["channels"]
    state = {f"xpll.{node}": value for node, value in soaked["ic"].items()}
    return code, state, soaked


def preset_guess(fit, code, soaked, vmid):
    """vctrl at which the fit puts the soaked oscillator at 6 GHz on the loop deck's step.

    The fit is read on its own scale (200 steps a cycle) and shifted by its distance from the soaked
    oscillator at vmid, which also takes out any difference between the tuning bench's settled state
    and this one.
    """
    ratio = fit.ratios.get(STEPS_PER_CYCLE, 1.0)
    shift = fit.frequency(code, vmid) - soaked["frequency"] * ratio
    try:
        return fit.vctrl_for(code, F_VCO * ratio + shift)
    except ValueError:
        return None


# MEASUREMENTS

def phase_record(run):
    pairs = measure.phase_errors(run["ref"], run["fb"], 1 / F_REF)
    return [t for t, _ in pairs], [error for _, error in pairs]


def model_error(transistor, model, cycles=MODEL_CYCLES, tail=5):
    """Largest difference of two phase-error records over their first cycles, in % of the first's excursion.

    Each record has its own final value (the mean of its last tail entries) removed, and the excursion
    is the first record's largest distance from its final value over the same cycles.
    """
    records = []
    for name, record in (("transistor", transistor), ("model", model)):
        record = np.asarray(record, dtype=float)
        if record.ndim != 1 or record.size < max(cycles, tail):
            raise ValueError(f"the {name} record has {record.size} cycles, at least {max(cycles, tail)} are needed")
        if not np.all(np.isfinite(record)):
            raise ValueError(f"the {name} record is not finite")
        records.append(record[:cycles] - np.mean(record[-tail:]))
    excursion = np.max(np.abs(records[0]))
    if excursion == 0:
        raise ValueError("the transistor record does not move")
    return float(100 * np.max(np.abs(records[0] - records[1])) / excursion)


def values_before(time, values, moments, lead=0.2e-9):
    """values sampled lead before each moment, by linear interpolation."""
    moments = np.asarray(moments, dtype=float) - lead
    if moments.size == 0 or moments[0] < time[0] or moments[-1] > time[-1]:
        raise ValueError("a sampling moment is outside the record")
    return np.interp(moments, time, values)


def correction(ref, fb, time, vctrl, offset, cycles=CHECK_CYCLES):
    """Edge count and the sign of the correction over the two halves of the short transistor run.

    The reference leads in the first half and lags in the second, so the feedback must lag its static
    offset and vctrl rise in the first half, and the reverse in the second. vctrl is read just before
    the reference edges, after each cycle's pump pulses have ended.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size != cycles:
        raise ValueError(f"{ref.size} reference edges, {cycles} expected")
    period = 1 / F_REF
    inside = int(np.count_nonzero((fb >= ref[0] - period / 2) & (fb < ref[-1] + period / 2)))
    errors = np.array([error for _, error in measure.phase_errors(ref, fb, period)]) - offset
    if errors.size != cycles:
        raise ValueError(f"{errors.size} phase errors for {cycles} reference edges")
    half = cycles // 2
    levels = values_before(time, vctrl, np.append(ref, ref[-1] + period))
    first_error, second_error = np.mean(errors[:half]), np.mean(errors[half:])
    first_move, second_move = levels[half] - levels[0], levels[-1] - levels[half]
    return {"count_ok": int(inside == cycles), "fb_edges": inside, "ref_edges": cycles,
            "sign_ok": int(first_error > 0 > second_error and first_move > 0 > second_move),
            "error_first_ps": first_error * 1e12, "error_second_ps": second_error * 1e12,
            "vctrl_first_mv": first_move * 1e3, "vctrl_second_mv": second_move * 1e3}


def write_records(folder, times, errors, run):
    with open(folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "t_ref_s", "error_s"])
        for index, (t, error) in enumerate(zip(times, errors)):
            writer.writerow([index, f"{t:.6e}", f"{error:.6e}"])
    np.savetxt(folder / "vctrl.csv", np.column_stack([run["time"], run["vctrl"]])[::20], delimiter=",",
               header="time_s,vctrl_v", comments="")


# BEHAVIOURAL SETTLING RUN

def kit_passives(corner, folder, circuit_text):
    """rppd ohms as a + b*l at w = 0.5 um, and cap_cmim farads as area*a + perimeter*b, at the corner."""
    lengths = (10e-6, 40e-6)
    sides = (10e-6, 30e-6)
    lines = [f"* krivo kit passives\n{circuit_text}"]
    for index, length in enumerate(lengths):
        lines.append(f"vr{index} r{index} 0 1\nxr{index} r{index} 0 0 rppd w=0.5u l={length * 1e6:g}u")
    for index, side in enumerate(sides):
        lines.append(f"vc{index} c{index} 0 dc 0 ac 1\nxc{index} c{index} 0 cap_cmim w={side * 1e6:g}u l={side * 1e6:g}u")
    lines.append(".control\nop\n" + "".join(f"let g{k} = -i(vr{k})\nprint g{k}\n" for k in range(2))
                 + "ac lin 1 10meg 10meg\n"
                 + "".join(f"let c{k} = -imag(i(vc{k}))/(2*pi*10e6)\nprint c{k}\n" for k in range(2))
                 + ".endc\n.end\n")
    values = spice.measures(spice.run("\n".join(lines), Path(folder) / "passives", "deck"))
    if any(f"{kind}{k}" not in values or values[f"{kind}{k}"] <= 0 for kind in "gc" for k in range(2)):
        raise spice.SimulationError(f"kit passives not measured: {values}")
    ohms = [1 / values["g0"], 1 / values["g1"]]
    slope = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
    areas = np.array([[side ** 2, 4 * side] for side in sides])
    per_area, per_length = np.linalg.solve(areas, [values["c0"], values["c1"]])
    return {"r_intercept": ohms[0] - slope * lengths[0], "r_slope": slope, "c_area": per_area,
            "c_perimeter": per_length}


def port_devices(passives, resistance, capacitance):
    """rppd length at 0.5 um width and square cap_cmim side, in metres, for the measured vctrl port."""
    length = (resistance - passives["r_intercept"]) / passives["r_slope"]
    a, b = passives["c_area"], 4 * passives["c_perimeter"]
    side = (-b + np.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    if not (0.5e-6 <= length <= 2e-3 and 1e-6 <= side <= 300e-6):
        raise ValueError(f"the vctrl port ({resistance:.0f} ohm, {capacitance * 1e12:.3f} pF) gives an rppd "
                         f"{length * 1e6:.1f} um long and a cap_cmim {side * 1e6:.1f} um square")
    return length, side


def behavioural_deck(circuit_text, subcircuit, library, values, band, vctrl, port, stop, first_fb, lead):
    """Transistor bias, detector, pump, filter and ÷4 loads around the fitted oscillator and its port.

    The reference leads the fitted oscillator's first feedback edge by lead.
    """
    from krivo import behavioural
    length, side = port
    bits = "".join(f"vb{k} b{k}_src 0 {{{'vdd' if band >> k & 1 else 0}}}\nrb{k} b{k}_src b{k} 1k\n"
                   for k in range(4))
    edges = first_fb - lead - 15e-12 + np.arange(int(stop * F_REF) + 1) / F_REF
    edges = edges[edges < stop]
    phase = behavioural.phase_for(F_VCO, first_fb)
    ic = {"vctrl": vctrl, "xfilter.zero": vctrl, "vport": vctrl, "xosc.phase": phase}
    return f"""* krivo loop with the fitted oscillator
{circuit_text}{subcircuit}
vdd vdd 0 {{vdd}}
{reference_source(edges)}rref ref_src ref 100
vrst rst_src 0 pulse({{vdd}} 0 0.3n 30p 30p 1 2)
rrst rst_src rst 1k
vrstb rstb_src 0 pulse(0 {{vdd}} 0.2n 30p 30p 1 2)
rrstb rstb_src rstb 1k
ven en_src 0 {{vdd}}
ren en_src en 1k
vcp_en cp_en_src 0 {{vdd}}
rcp_en cp_en_src cp_en 1k
vhold hold 0 0
vclr clr 0 0
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {{vdd}}
{bits}
xbias en ib_cml ib_amp iref_cp iref_tail vref vmid vdd 0 bias
* the oscillator's bias inputs: amplifier and tail diodes, varactor bias replica on vmid
xamp_load ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail_load iref_tail iref_tail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xreplica_r vdd vgv 0 rppd w=0.5u l=76u
xreplica vgv vgv vmid 0 sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xosc vport b0 b1 b2 b3 fb fb4 vdd 0 osc_model
xport_r vctrl vport 0 rppd w=0.5u l={length * 1e6:.3f}u
xport_c vport 0 cap_cmim w={side * 1e6:.3f}u l={side * 1e6:.3f}u
xdiv4_fb fb fb4_div rstb vdd 0 div4_tspc
xdiv4_ref ref clk_logic rstb vdd 0 div4_tspc
xpfd ref fb rst clr up upb dn dnb wide vdd 0 pfd
xpump up upb dn dnb vctrl icp0 icp1 icp2 iref_cp cp_en vdd 0 charge_pump
xfilter vctrl hold vmid 0 loop_filter
xlogic_clk clk_logic 0 cap_cmim w=3.6u l=3.6u
xlogic_fb fb4_div 0 cap_cmim w=3.6u l=3.6u
xlogic_fb4 fb4 0 cap_cmim w=3.6u l=3.6u
.ic {" ".join(f"v({node})={value:.9g}" for node, value in ic.items())}
.options method=trap
.control
pre_osdi {library}
tran 1p {stop:.6e} 0 {BEHAVIOURAL_STEP:.3g}
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(ref) v(fb) v(vctrl) v(vport)
.endc
.end
"""


def behavioural_settling(corner, folder, circuit_text, params, sign):
    """The 100 ps step with the oscillator and dividers fitted at the corner and the rest on transistors."""
    from krivo import behavioural
    folder = Path(folder)
    values = spice.corner_values(corner)
    fit, band = params["fit"], params["band"]
    vctrl = fit.vctrl_for(band, F_VCO)
    passives = kit_passives(corner, folder, circuit_text)
    port = port_devices(passives, params["port_r"], params["port_c"])
    library = behavioural.osdi(folder / "osdi")
    first_fb = 2e-9
    stop = first_fb + CYCLES / F_REF
    deck = behavioural_deck(circuit_text, behavioural.oscillator_subckt(fit, bands=[band]), library, values, band,
                            vctrl, port, stop, first_fb, params["offset_s"] + sign * STEP)
    spice.run(deck, folder / "behavioural", "deck")
    wave = read_wave(folder / "behavioural" / "wave.dat")
    half = values["vdd"] / 2
    run = {"time": wave["time"], "ref": measure.edges(wave["time"], wave["v(ref)"], half),
           "fb": measure.edges(wave["time"], wave["v(fb)"], half), "vctrl": wave["v(vctrl)"]}
    return run, vctrl, (fit.frequency(band, vctrl) - F_VCO)


# MAIN

def arguments():
    parser = argparse.ArgumentParser(description="Krivo closed loop on transistors")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder")
    parser.add_argument("--code", type=int)
    parser.add_argument("--sign", type=int, choices=(1, -1), default=1,
                        help="+1 for a reference that steps early, -1 for one that steps late")
    parser.add_argument("--full", action="store_true", help="whole transistor loop at a corner outside FULL_CORNERS")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to replace by stand-ins")
    return parser.parse_args()


def loop_parameters(corner, folder):
    """The model's parameters from its block measurements, on the band nearest 6 GHz alone."""
    import model as model_bench
    return model_bench.loop_parameters(corner, Path(folder) / "model", sweep="lock")


def stage(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def full_loop(args, folder, behavioural):
    """Settled state, band, open-loop preset and the step response of the whole transistor deck."""
    loop = Loop(args.corner, folder, behavioural)
    state = {}
    code = 8 if args.code is None else args.code

    # The model's block measurements run beside the oscillator's settling, because this bench is the
    # longest run of the sign-off and the two share nothing until the preset.
    stage(f"settling the oscillator and measuring the model's blocks at {args.corner}")
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = None if behavioural else pool.submit(loop_parameters, args.corner, folder)
        if "vco" not in behavioural:
            code, state, soaked = transistor_state(loop, folder, args.code)
            stage(f"settled state on band {code}, {soaked['frequency'] / 1e9:.4f} GHz at vmid; the soak moved it "
                  f"{soaked['drift_hz'] / 1e6:+.3f} MHz from the open-loop window to its end")
        params = pending.result() if pending else None
    offset = params["offset_s"] if params else 0.0
    if params:
        stage(f"model blocks: band {params['band']}, free pump gain {params['icp'] * 1e6:.0f} uA, "
              f"static offset {offset * 1e12:+.1f} ps")

    guess = preset_guess(params["fit"], code, soaked, loop.values["vdd"] / 2) if params and state else None
    vctrl, frequency, open_run = loop.preset(state, code, guess)
    stage(f"open-loop preset at vctrl {vctrl:.4f} V, {abs(frequency - F_VCO) / 1e6:.3f} MHz from 6 GHz "
          f"after {loop.runs} runs")
    run = loop.closed_loop(vctrl, state, code, open_run, offset, args.sign)
    times, errors = phase_record(run)
    settled = measure.settling(errors, TOLERANCE, tail=5)
    stage(f"closed loop: {len(errors)} cycles, settled after {settled['settle_cycles']} and held "
          f"{settled['hold_cycles']}, final error {settled['final'] * 1e12:+.1f} ps")
    window = (run["time"][-1] - 10 / F_REF, run["time"][-1])
    power = measure.power(run["time"], run["supply"], loop.values["vdd"], *window)
    final_vctrl = measure.average(run["time"], run["vctrl"], *window)
    write_records(folder, times, errors, run)

    if os.environ.get("SIGNOFF_NETLIST"):
        icp, r1 = loop_gain_product(args.corner, folder, loop.circuit)
    else:
        icp, r1 = loop_gain_product(args.corner, folder, spice.header(args.corner) + spice.netlist(
            ["bias", "charge_pump", "loop_filter"]))

    figures = {"band_code": code, "vctrl_preset_v": vctrl, "preset_error_mhz": abs(frequency - F_VCO) / 1e6,
               "first_error_ps": errors[0] * 1e12, "final_error_ps": settled["final"] * 1e12,
               "settle_cycles": settled["settle_cycles"], "hold_cycles": settled["hold_cycles"],
               "vctrl_final_v": final_vctrl, "vctrl_shift_mv": (final_vctrl - vctrl) * 1e3}
    figures.update(step_checks(run, errors, offset, args.sign))
    if params:
        kvco = params["fit"].kvco(code, vctrl)
        figures["vctrl_shift_mhz"] = (final_vctrl - vctrl) * kvco / 1e6
        figures.update(model_comparison(params, errors, args.sign, folder))
        stage(f"model against transistors: {figures['model_error_pct']:.1f} % of the excursion over "
              f"{MODEL_CYCLES} cycles")
    figures.update({"power_mw": power * 1e3, "icp_ua": icp * 1e6, "r1_kohm": r1 / 1e3, "icp_r1_v": icp * r1,
                    "runs": loop.runs})
    return figures


def step_checks(run, errors, offset, sign, cycles=3):
    """Count and sign of the whole loop's answer to the step, as the ten-cycle check shows them elsewhere.

    Every reference edge but the last, whose feedback may fall after the run's end, must have its
    feedback edge within half a period, and over the first cycles the feedback must sit
    on the step's side of the static offset while vctrl moves to correct it: up for a reference that
    stepped early (the feedback lags), down for one that stepped late.
    """
    ref, fb = np.asarray(run["ref"]), np.asarray(run["fb"])
    period = 1 / F_REF
    if len(errors) < cycles + 1 or ref.size < cycles + 2:
        raise ValueError(f"{len(errors)} phase errors, at least {cycles + 1} are needed")
    levels = values_before(run["time"], run["vctrl"], ref[:cycles + 1])
    lag = sign * (np.mean(errors[:cycles]) - offset)
    move = sign * (levels[-1] - levels[0])
    inside = int(np.count_nonzero((fb > ref[0] - period / 2) & (fb < ref[-2] + period / 2)))
    return {"count_ok": int(inside == ref.size - 1), "sign_ok": int(lag > 0 and move > 0),
            "step_error_ps": (np.mean(errors[:cycles]) - offset) * 1e12, "step_vctrl_mv": (levels[-1] - levels[0]) * 1e3}


def model_comparison(params, errors, sign, folder):
    """T3's presets and the model's agreement with the transistor record, each from its own lock."""
    from krivo import model
    record = model.phase_step(params, step_s=sign * STEP, cycles=len(errors))
    with open(Path(folder) / "model_phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_s"])
        writer.writerows([index, f"{error:.6e}"] for index, error in enumerate(record))
    return {"model_band": params["band"], "model_vctrl_preset_v": params["vctrl_lock"],
            "model_initial_error_mhz": (params["f_initial"] - F_VCO) / 1e6,
            "model_offset_ps": params["offset_s"] * 1e12, "model_error_pct": model_error(errors, record)}


def split_runs(args, folder):
    """The fitted oscillator around the transistor loop for settling, and ten cycles on the whole deck."""
    params = loop_parameters(args.corner, folder)
    offset = params["offset_s"]
    cells = None if os.environ.get("SIGNOFF_NETLIST") else ["bias", "pfd", "charge_pump", "loop_filter", "div4_tspc"]
    circuit_text = spice.header(args.corner) + spice.netlist(cells)
    run, model_vctrl, initial = behavioural_settling(args.corner, folder, circuit_text, params, args.sign)
    times, errors = phase_record(run)
    settled = measure.settling(errors, TOLERANCE, tail=5)
    write_records(folder, times, errors, run)
    print("loop: settle_cycles, hold_cycles, first_error_ps and final_error_ps come from the settling run with "
          f"the oscillator fitted at {args.corner} and the bias, detector, pump and filter on transistors",
          file=sys.stderr)
    figures = {"band_code": params["band"], "model_vctrl_preset_v": model_vctrl,
               "model_initial_error_mhz": initial / 1e6, "first_error_ps": errors[0] * 1e12,
               "final_error_ps": settled["final"] * 1e12, "settle_cycles": settled["settle_cycles"],
               "hold_cycles": settled["hold_cycles"], "model_offset_ps": offset * 1e12}
    figures["model_error_pct"] = model_comparison(params, errors, args.sign, folder)["model_error_pct"]
    print("loop: model_error_pct compares the model with the settling run, whose oscillator is the fit and whose "
          "detector, pump and filter are transistors", file=sys.stderr)

    loop = Loop(args.corner, folder, [])
    code, state, soaked = transistor_state(loop, folder, params["band"])
    vctrl, frequency, open_run = loop.preset(state, code, preset_guess(params["fit"], code, soaked,
                                                                       loop.values["vdd"] / 2))
    check = loop.check(vctrl, state, code, open_run, offset)
    found = correction(check["ref"], check["fb"], check["time"], check["vctrl"], offset)
    print("loop: the check_ figures come from ten reference cycles on the whole transistor deck, started at the "
          "open-loop preset", file=sys.stderr)
    figures.update({"vctrl_preset_v": vctrl, "preset_error_mhz": abs(frequency - F_VCO) / 1e6,
                    "count_ok": found["count_ok"], "sign_ok": found["sign_ok"],
                    "check_ref_edges": found["ref_edges"], "check_fb_edges": found["fb_edges"],
                    "check_error_first_ps": found["error_first_ps"], "check_error_second_ps": found["error_second_ps"],
                    "check_vctrl_first_mv": found["vctrl_first_mv"], "check_vctrl_second_mv": found["vctrl_second_mv"],
                    "runs": loop.runs})
    return figures


def main():
    args = arguments()
    behavioural = [name for name in args.behavioural.split(",") if name]
    for name in behavioural:
        if name not in SWAPPABLE:
            raise ValueError(f"no stand-in for {name}")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or f"build/loop/{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)

    if args.corner in FULL_CORNERS or args.full or behavioural:
        figures = full_loop(args, folder, behavioural)
    else:
        figures = split_runs(args, folder)
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
