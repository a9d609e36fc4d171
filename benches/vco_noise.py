#!/usr/bin/env python3
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from krivo import measure as metrics, noise, oscillator, spice  # noqa: E402

STEPS = 200                # trap steps a cycle in every run here
OFFSETS = (1e5, 1e6, 1e7)

# BAND SEARCH
TARGET = 6.0e9
BITS = 4

# KICKS
KICKS = 20                 # one a twentieth of a cycle apart in phase
SPACING_CYCLES = 10        # whole cycles between kicks, plus the phase increment
LEAD = 4.0e-9              # from the settled state to the first kick, past the starting kick's transient
READ = (1.0e-9, -0.1e-9)   # phase window after a kick: its start, and its end before the next kick
KICK_RATIO = 0.01          # kick charge as a share of q_max
CHECK_KICKS = 4            # kicks of twice the charge after the others, for linearity
HARMONICS = 4              # Fourier terms of the fitted ISF

# FROZEN BIAS POINTS
PHASES = 16
NOISE_SWEEP = "dec 5 1e4 1e8"
PIN_HENRY = 1e6            # pins a node's DC voltage and leaves it free at every analysed frequency
PINNED = (["xvco.xcore.gp", "xvco.xcore.gn", "xvco.vcs", "xvco.vb"]
          + [f"xvco.xcore.{side}{k}" for k in range(1, 5) for side in ("vs", "vg")]
          + [f"xvco.xbank.{side}{k}" for k in range(4) for side in ("sp", "sn")])
VARACTOR_NODES = [(f"xvco.xcore.vs{k}", f"xvco.xcore.vg{k}") for k in range(1, 5)]
KVCO_STEP = 0.025          # vctrl either side of vmid for the varactor nodes' gain
KVCO_LENGTH = 2.5e-9
KVCO_START = 1.0e-9

# STATIC PUSHING
# Each slow node is stepped either side of the band's settled state, and each stepped deck's settled
# frequency comes from one run from that state, brought to zero drift along the band search's line
# (the full search runs where that step is above its tolerance). The tail step is 4 % of
# its current, so that the frequency moves well past the search's own residual. The gate bias is held
# by a source, because its filter settles in microseconds, and its pushing is taken per volt.
# vb is left to the ISF terms: it moves the tank by only about 40 MHz/V, bent by a third over 0.13 V,
# and a step small enough to stay straight moves it less than the search resolves.
PUSHES = {
    "tail": ("A", 0.1e-3),
    "vgf": ("V", 0.025),
}
NODES = {"tail": "xvco.vcs", "vgf": "xvco.xcore.vgf"}
LINEARITY = 0.2            # bound on the mismatch of the two one-sided slopes
VB_SPAN = 0.02             # the search's first two vb guesses either side of the settled value
JOBS = 4                   # settled runs at once, every pushing run

# DEVICE GROUPS
# First match wins, and a device in no group fails the run. A drawn resistor's segments carry _2, _3
# and so on after its name. The vctrl feed stands in for the loop filter, whose noise the loop budget
# carries, so it is printed but left out of the oscillator's own phase noise, as are extraction's
# floating resistors.
CORE = r"xvco\.xcore\."
SEGMENT = r"(_\d+)?\."
GROUPS = [
    ("floating", r"(^|\.)rfloat\w*$"),
    ("tail", rf"^\w\.({CORE}(xmt|xmd|xrf|xcf\d|xpt|xct){SEGMENT}|xbias\.)"),
    ("pair", rf"^\w\.{CORE}(xm[12]|xc[pn]){SEGMENT}"),
    ("bias", rf"^\w\.{CORE}(xrb|xmr|xrr|xrfg|xcfg\d|xpg|xhin|xhip){SEGMENT}"),
    ("varactors", rf"^\w\.{CORE}(xv\d|xcg\d|xcs\d){SEGMENT}"),
    ("resistors", rf"^\w\.{CORE}(xr[pn]|xrg\d|xrs\d){SEGMENT}"),
    ("tank", rf"^\w\.(xvco\.xcoil\.|{CORE}xcf[pn]{SEGMENT})"),
    ("bank", rf"^\w\.(xvco\.xbank\.|xrb\d{SEGMENT})"),
    ("amplifier", rf"^\w\.(xvco\.xamp\.|(xra|xrv\d){SEGMENT})"),
    ("references", rf"^\w\.xrm\d{SEGMENT}"),
    ("loads", rf"^\w\.(xvco\.xw[pn]|xl[db][pn]|xdiv|xbuf|xrcml|xmcml|xcd[pn]|xco[pn]){SEGMENT}"),
    ("feed", rf"^\w\.(xrc|xcc){SEGMENT}"),
]
EXCLUDED = {"feed", "floating"}
PASSIVE = {"varactors", "resistors", "tank", "bank"}

# Groups whose slow noise reaches the tank through one slow node, converted by that node's pushing
# where it exceeds the ISF terms of the same device.
SLOW = {"tail": "tail", "bias": "vgf", "references": "vgf"}

PATTERNS = dict(GROUPS)

# A slow source that reaches the tank through one device keeps that device's sign over the cycle.
# Test currents give the sign: across the tail device, across each pair device, into vb.
SHAPES = [
    ("tail", PATTERNS["tail"], "xvco.vcs 0"),
    ("m1", rf"^\w\.{CORE}(xm1|xrp){SEGMENT}", "tankp xvco.vcs"),
    ("m2", rf"^\w\.{CORE}(xm2|xrn){SEGMENT}", "tankn xvco.vcs"),
    ("amp", PATTERNS["amplifier"], "0 xvco.vb"),
]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    return parser.parse_args()


def coil_inductance():
    """Differential inductance of the coil's pi model, the sum of its two series inductors."""
    text = (spice.CIRCUITS / "coil.sp").read_text()
    values = re.findall(r"^l\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)([a-zA-Z]*)", text, re.M)
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}
    if len(values) != 2 or any(unit.lower() not in scale for _, unit in values):
        raise ValueError("circuits/coil.sp does not hold two series inductors")
    return sum(float(number) * scale[unit.lower()] for number, unit in values)


def kick_times(count, period):
    spacing = (SPACING_CYCLES + 1 / KICKS) * period
    return LEAD + spacing * np.arange(count), spacing


def kick_source(times, currents):
    points = ["0 0"]
    for moment, current in zip(times, currents):
        points += [f"{moment - 3e-12:.6e} 0", f"{moment - 1e-12:.6e} {current:.6e}",
                   f"{moment + 1e-12:.6e} {current:.6e}", f"{moment + 3e-12:.6e} 0"]
    return f"iisf tankn tankp pwl({' '.join(points)})\n"


def kicked_run(header, netlist, base, folder, state, name, times, currents, probes, length, period):
    deck = base + oscillator.kick("tankp", "tankn", state["kick"]) + kick_source(times, currents)
    return oscillator.transient(header, netlist, deck, folder, name, state["ic"], probes, length,
                                period / STEPS)[0]


def kick_steps(table, times, spacing, period):
    swing = table["v(tankp)"] - table["v(tankn)"]
    before = (READ[0] - spacing, READ[1])
    return np.array([noise.phase_step(table["time"], swing, moment, period, before, (READ[0], spacing + READ[1]))
                     for moment in times])


def kick_phases(table, times, spacing, period):
    swing = table["v(tankp)"] - table["v(tankn)"]
    return np.array([noise.phase_at(table["time"], swing, moment, period, (READ[0] - spacing, READ[1]))
                     for moment in times])


# BAND SEARCH

def search_band(frequency_of, target=TARGET, bits=BITS):
    """Band code by the calibration's binary search from the MSB, and the (code, Hz) trials.

    A trial above the target keeps its bit set, because more capacitance lowers the frequency.
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        frequency = float(frequency_of(trial))
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {trial}: no frequency")
        trials.append((trial, frequency))
        if frequency > target:
            code = trial
    return code, trials


# SETTLED RUNS

def settle_from(header, netlist, deck, folder, state, name, pinned=()):
    """Settled state of a deck, starting from a settled state nearby; nodes in pinned are held by the deck."""
    follow = {node: (state["ic"][node], source) for node, (_, source) in tuning.SETTLE_NODES.items()
              if node not in pinned}
    vb = state["ic"]["xvco.vb"]
    return oscillator.settle(header, netlist, deck, folder, ("xvco.vb", vb - VB_SPAN, vb + VB_SPAN), follow,
                             name=name, kick_current=state["kick"])


def pushed_run(header, netlist, deck, folder, state, name, pinned=()):
    """(settled Hz, correction in Hz) of a stepped deck from one run started at the band's settled state.

    The step moves vb's root by a few mV, so the run's drift is brought to zero along the band search's
    own line (oscillator.settled_along); a correction above the search's tolerance sends the caller to
    the full search.
    """
    ic = {key: value for key, value in state["ic"].items() if key not in pinned}
    follow = [source for node, (_, source) in tuning.SETTLE_NODES.items() if node not in pinned]
    probes = ["tankp", "tankn", "xvco.vb"] + sorted(set(follow))
    _, reading = oscillator.settle_run(header, netlist, deck, folder, f"{name}0", "xvco.vb", ic, probes,
                                       state["kick"], ("tankp", "tankn"), oscillator.SETTLE_LENGTH,
                                       oscillator.run_step())
    return oscillator.settled_along(state["history"], reading)


def push_source(node, value, centre):
    """Source that steps a slow node: a current drawn from vcs, or a voltage on vgf."""
    if node == "tail":
        return f"ipush xvco.vcs 0 dc {value:.6e}\n"
    if node == "vgf":
        return f"vpush xvco.xcore.vgf 0 dc {centre + value:.6f}\n"
    raise ValueError(f"no push source for {node}")


def pushings(header, netlist, base, folder, state):
    """Static pushing of every slow node, from settled runs either side of the settled state."""
    frequency, _ = oscillator.settled_frequency(state["history"])
    centres = {"tail": 0.0, "vgf": state["ic"]["xvco.xcore.vgf"]}
    tasks = [(node, sign) for node in PUSHES for sign in (-1, 1)]

    def run(task):
        node, sign = task
        _, step = PUSHES[node]
        pinned = {"xvco.xcore.vgf"} if node == "vgf" else set()
        deck = base + push_source(node, sign * step, centres[node])
        name = f"push_{node}_{'mp'[sign > 0]}"
        settled, correction = pushed_run(header, netlist, deck, folder, state, name, pinned)
        if abs(correction) > oscillator.SETTLED_HZ:
            # Too far from the band's line for one step: the full search from the band's state.
            result = settle_from(header, netlist, deck, folder, state, name, pinned)
            settled, _ = oscillator.settled_frequency(result["history"])
        return {"value": centres[node] + sign * step, "frequency": settled, "correction": correction}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(tasks, pool.map(run, tasks)))
    found = {}
    for node, (unit, _) in PUSHES.items():
        runs = (results[(node, -1)], {"value": centres[node], "frequency": frequency}, results[(node, 1)])
        found[node] = noise.static_pushing(node, unit, *[(run["value"], run["frequency"]) for run in runs],
                                           bound=LINEARITY)
        found[node]["correction_hz"] = max(abs(results[(node, sign)]["correction"]) for sign in (-1, 1))
    return found


# FROZEN DECK

def frozen_deck(header, netlist, base, samples, f0, kq):
    """Tank held by sources through ammeters, the other fast nodes pinned at DC by large inductors.

    Node out carries the differential current injected into the tank, (i(vam_n) - i(vam_p)) / 2.
    """
    text = f"frozen bias points\n{header}{netlist}{base}"
    text += "vhold_p hold_p 0 dc 0\nvam_p hold_p tankp 0\nvhold_n hold_n 0 dc 0\nvam_n hold_n tankn 0\n"
    text += "hsp sp 0 vam_p 0.5\nhsn sn 0 vam_n 0.5\nbout out 0 v = v(sn) - v(sp)\n"
    for index, node in enumerate(PINNED):
        text += f"vpin{index} pin{index} 0 dc 0\nlpin{index} pin{index} {node} {PIN_HENRY:g}\n"
    fm = " + ".join(f"v({channel}) - v({gate})" for channel, gate in VARACTOR_NODES)
    text += f"bfm fm 0 v = {kq:.6e} * ({fm})\n"
    text += "vnin nin 0 dc 0 ac 1\n"
    for name, _, nodes in SHAPES:
        text += f"itest_{name} {nodes} dc 0 ac 0\n"
    text += "itest_vmid 0 vmid dc 0 ac 0\n"

    control = ["set filetype=ascii", "option rshunt=1e12"]
    for phase, values in enumerate(samples):
        control.append(f"alter vhold_p dc = {values['tankp']:.6f}")
        control.append(f"alter vhold_n dc = {values['tankn']:.6f}")
        control += [f"alter vpin{index} dc = {values[node]:.6f}" for index, node in enumerate(PINNED)]
        control.append("op")
        control += [f"noise v(out) vnin {NOISE_SWEEP} 1", "setplot noise1", f"write low{phase}.raw", "destroy all"]
        control += [f"noise v(out) vnin lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise1", f"write carrier{phase}.raw",
                    "destroy all"]
        control += [f"noise v(fm) vnin {NOISE_SWEEP} 1", "setplot noise1", f"write fm{phase}.raw", "destroy all"]
        for name, node in NODES.items():
            control += [f"noise v({node}) vnin {NOISE_SWEEP} 1", "setplot noise1", f"write slow_{name}{phase}.raw",
                        "destroy all"]
        for name, _, _ in SHAPES:
            control += [f"alter itest_{name} ac = 1", f"ac {NOISE_SWEEP}", f"write sign_{name}{phase}.raw",
                        "destroy all", f"alter itest_{name} ac = 0"]
    # Frequency gain from vmid, which the bias block drives on the chip; the last bias point serves.
    control += ["alter itest_vmid ac = 1", f"ac {NOISE_SWEEP}", "write vmid.raw", "destroy all"]
    return text + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def read_noise(path):
    plot = noise.read_raw(path)[0]
    return np.real(plot["frequency"]), noise.device_densities(plot)


def read_transfer(path):
    plot = noise.read_raw(path)[0]
    if "v(out)" not in plot:
        raise ValueError(f"{path}: no v(out)")
    return plot["v(out)"]


def shape_of(device):
    for name, pattern, _ in SHAPES:
        if re.search(pattern, device):
            return name
    return None


# MEASUREMENT

def measure(corner, folder, start=None, frequency_of=None):
    """The oscillator's phase noise at this corner.

    start is the settled state at tuning.SETTLE_CODE and vmid, which is settled here without one.
    frequency_of gives a band's frequency at vmid for the calibration's search, from runs at STEPS
    wherever the search can tell the target apart; without it the search runs its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    return noise_of(corner, folder, header, netlist, start, frequency_of)


def noise_of(corner, folder, header, netlist, start=None, frequency_of=None):
    defined = tuning.cells(netlist)
    values = spice.corner_values(corner)
    vmid = values["vdd"] / 2
    if start is None:
        start = tuning.settled_state(corner, folder, header, netlist)

    # BAND BY THE CALIBRATION SEARCH
    def run_at(code):
        guess = start["frequency"] + (tuning.SETTLE_CODE - code) * 60e6
        return tuning.sweep(header, netlist, defined, folder, code, [vmid], STEPS, guess, start, "_search")[0][2]

    band, trials = search_band(frequency_of or run_at)
    base = tuning.body(band, vmid, defined)

    # SETTLED STATE ON THE BAND
    state = settle_from(header, netlist, base, folder, start, "band")
    period = 1 / state["frequency"]

    # STATIC PUSHING
    pushing = pushings(header, netlist, base, folder, state)

    # KICKED RUN
    inductance = coil_inductance()
    probes = ["tankp", "tankn"] + PINNED
    times, spacing = kick_times(KICKS + CHECK_KICKS, period)
    capacitance = 1 / ((2 * np.pi * state["frequency"]) ** 2 * inductance)
    q_guess = capacitance * 2 * state["amplitude"]
    charge = KICK_RATIO * q_guess
    current = charge / 4e-12
    currents = [current] * KICKS + [2 * current] * CHECK_KICKS
    table = kicked_run(header, netlist, base, folder, state, "isf", times, currents, probes,
                       times[-1] + spacing, period)
    t = table["time"]
    swing = table["v(tankp)"] - table["v(tankn)"]
    lead = (t >= LEAD - spacing + READ[0]) & (t <= LEAD + READ[1])
    f0 = metrics.frequency(t, swing, 0.0, LEAD - spacing + READ[0], LEAD + READ[1])
    amplitude = 0.5 * float(np.ptp(swing[lead]))
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    q_max = capacitance * amplitude
    steps = kick_steps(table, times, spacing, period)
    all_phases = kick_phases(table, times, spacing, period)
    phases = all_phases[:KICKS]
    gammas = noise.isf_samples(steps[:KICKS], charge, q_max)
    series = noise.fourier_fit(phases, gammas, HARMONICS)

    # LINEARITY AT TWICE THE CHARGE
    check_gammas = noise.isf_samples(steps[KICKS:], 2 * charge, q_max)
    linearity = float(np.max(np.abs(check_gammas - noise.evaluate(series, all_phases[KICKS:])))
                      / np.max(np.abs(gammas)))

    # VARACTOR NODE GAIN
    runs = oscillator.transient(header, netlist, base + oscillator.kick("tankp", "tankn", state["kick"]), folder,
                                "kvco", state["ic"], ["tankp", "tankn"], KVCO_LENGTH, period / STEPS,
                                [[f"alter vtune dc = {vmid + sign * KVCO_STEP}"] for sign in (-1, 1)])
    low, high = (oscillator.tone(run, "tankp", "tankn", KVCO_START)[0] for run in runs)
    kvco = (high - low) / (2 * KVCO_STEP)

    # BIAS POINTS OVER ONE CYCLE
    start_edge = metrics.last_edge_before(metrics.edges(t, swing, 0.0), LEAD - 2 * period)
    sample_times = start_edge + period * np.arange(PHASES) / PHASES
    sample_phases = 2 * np.pi * np.arange(PHASES) / PHASES
    samples = [{node: float(np.interp(moment, t, table[f"v({node})"])) for node in probes} for moment in sample_times]
    frozen = folder / "frozen"
    frozen.mkdir(exist_ok=True)
    cells = spice.netlist(["vco_core", "cap_bank", "dynbias_amp", "bias"]) + spice.parents("vco")
    spice.run(frozen_deck(header, cells, tuning.body(band, vmid, set()), samples, f0, kvco / 4), frozen, "frozen")

    gamma = noise.evaluate(series, sample_phases)
    gamma_dc = series[0]
    frequencies, _ = read_noise(frozen / "low0.raw")
    low_noise, carrier_noise, fm_noise = [], [], []
    slow_noise = {name: [] for name in NODES}
    transfers = {name: [] for name, _, _ in SHAPES}
    tail_impedance, vb_impedance = [], []
    for phase in range(PHASES):
        low_noise.append(read_noise(frozen / f"low{phase}.raw")[1])
        carrier_noise.append({device: float(value[0]) for device, value in
                              read_noise(frozen / f"carrier{phase}.raw")[1].items()})
        fm_noise.append(read_noise(frozen / f"fm{phase}.raw")[1])
        for name in NODES:
            slow_noise[name].append(read_noise(frozen / f"slow_{name}{phase}.raw")[1])
        for name, _, _ in SHAPES:
            transfers[name].append(read_transfer(frozen / f"sign_{name}{phase}.raw"))
        tail_impedance.append(noise.read_raw(frozen / f"sign_tail{phase}.raw")[0]["v(xvco.vcs)"])
        vb_impedance.append(noise.read_raw(frozen / f"sign_amp{phase}.raw")[0]["v(xvco.vb)"])
    devices = sorted(low_noise[0])
    groups_of = noise.assign_groups(devices, GROUPS)
    vmid_plot = noise.read_raw(frozen / "vmid.raw")[0]
    vmid_gain = np.abs(vmid_plot["v(fm)"] / vmid_plot["v(vmid)"])

    # CYCLOSTATIONARY SUM BY GROUP
    groups = {name: np.zeros(frequencies.size) for name, _ in GROUPS}
    terms = {term: np.zeros(frequencies.size) for term in ("white", "upconverted", "fm", "pushed")}
    passive = 0.0
    contributions = {}
    current_scale = 1 / (2 * q_max ** 2 * (2 * np.pi * frequencies) ** 2)
    frequency_scale = 1 / (2 * frequencies ** 2)
    for device in devices:
        group = groups_of[device]
        carrier = np.array([carrier_noise[j][device] for j in range(PHASES)])
        white = noise.white_term(gamma, carrier)
        low = np.array([low_noise[j][device] for j in range(PHASES)])
        shape = shape_of(device)
        if shape:
            sign = np.array(transfers[shape])
            sign = sign / np.maximum(np.abs(sign), 1e-30)
            upconverted = np.array([noise.dc_term(gamma, sign[:, k] * np.sqrt(low[:, k]))
                                    for k in range(frequencies.size)])
        else:
            upconverted = gamma_dc ** 2 * np.mean(low, axis=0)
        fm = np.mean([fm_noise[j][device] for j in range(PHASES)], axis=0)
        parts = {"white": white * current_scale, "upconverted": upconverted * current_scale,
                 "fm": fm * frequency_scale, "pushed": np.zeros(frequencies.size)}
        if group in SLOW:
            node = SLOW[group]
            voltage = np.array([slow_noise[node][j][device] for j in range(PHASES)])
            if pushing[node]["unit"] == "A":
                density = noise.equivalent_current(voltage, np.array(tail_impedance))
            else:
                density = np.mean(voltage, axis=0)
            pushed = noise.pushed_noise(frequencies, density, pushing[node]["unit"], pushing[node])
            # The larger of the pushed and the ISF terms counts, never both.
            chosen = pushed >= parts["upconverted"] + parts["fm"]
            parts["pushed"] = np.where(chosen, pushed, 0.0)
            parts["upconverted"] = np.where(chosen, 0.0, parts["upconverted"])
            parts["fm"] = np.where(chosen, 0.0, parts["fm"])
        groups[group] += sum(parts.values())
        contributions[device] = {term: float(noise.interpolate(frequencies, np.maximum(value, 1e-300), 1e6))
                                 for term, value in parts.items()}
        if group not in EXCLUDED:
            for term, value in parts.items():
                terms[term] += value
        if group in PASSIVE:
            passive += float(np.mean(carrier))

    total = sum(value for name, value in groups.items() if name not in EXCLUDED)
    pn = 10 * np.log10(total)
    sources = {name: list(10 * np.log10(np.maximum(value, 1e-300))) for name, value in groups.items()}

    # LEESON WITH THE TANK'S OWN LOSS
    # The passive groups are in equilibrium, so their noise at f0 is 4kT Re(Y) of the tank's loss.
    kelvin = values["temp"] + 273.15
    rp = 4 * noise.BOLTZMANN * kelvin / passive
    leeson = noise.leeson_estimate(rp, inductance, amplitude, f0, 1e6, kelvin)

    def at(density, offset):
        return 10 * np.log10(float(noise.interpolate(frequencies, density, offset)))

    def at_1mhz(series_by_phase):
        return np.array([np.interp(np.log(1e6), np.log(frequencies), np.real(row))
                         + 1j * np.interp(np.log(1e6), np.log(frequencies), np.imag(row)) for row in series_by_phase])

    # ISF-IMPLIED GAINS AT 1 MHZ
    isf_tail = noise.isf_gain(gamma, at_1mhz(transfers["tail"]), q_max)
    isf_vb = noise.isf_gain(gamma, at_1mhz(transfers["amp"]) / at_1mhz(vb_impedance), q_max)

    figures = {f"pn_{label}_dbc": at(total, offset)
               for label, offset in zip(("100khz", "1mhz", "10mhz"), OFFSETS)}
    total_1mhz = float(noise.interpolate(frequencies, total, 1e6))
    for name, value in groups.items():
        if np.any(value > 0):
            figures[f"share_{name}_pct"] = 100 * float(noise.interpolate(frequencies, np.maximum(value, 1e-300), 1e6)) \
                / total_1mhz
    for term, value in terms.items():
        figures[f"{term}_1mhz_dbc"] = at(np.maximum(value, 1e-300), 1e6)
    figures.update({
        "band": band,
        "pushing_tail_mhz_per_ma": pushing["tail"]["slope"] / 1e9,
        "isf_tail_mhz_per_ma": isf_tail / 1e9,
        "pushing_vgf_mhz_per_v": pushing["vgf"]["slope"] / 1e6,
        "fast_vgf_mhz_per_v": -kvco / 1e6,
        "isf_vb_mhz_per_v": isf_vb / 1e6,
    })
    for node in PUSHES:
        figures[f"pushing_{node}_linearity_pct"] = 100 * pushing[node]["mismatch"]
        figures[f"pushing_{node}_correction_mhz"] = pushing[node]["correction_hz"] / 1e6
    figures.update({
        "leeson_1mhz_dbc": leeson,
        "leeson_gap_db": figures["pn_1mhz_dbc"] - leeson,
        "rp_ohm": rp,
        "frequency_ghz": f0 / 1e9,
        "amplitude_v": amplitude / 2,
        "q_max_fc": q_max * 1e15,
        "isf_rms": noise.rms(series),
        "isf_dc": gamma_dc,
        "isf_fit_residual_pct": 100 * float(np.max(np.abs(noise.evaluate(series, phases) - gammas))
                                            / np.max(np.abs(gammas))),
        "isf_linearity_pct": 100 * linearity,
        "kvco_mhz_per_v": kvco / 1e6,
        "vmid_gain_mhz_per_v": float(noise.interpolate(frequencies, vmid_gain, 1e6)) / 1e6,
    })
    return {"offsets_hz": list(frequencies), "pn_dbc": list(pn), "sources": sources, "figures": figures,
            "vmid_hz_per_v": list(vmid_gain), "devices_1mhz": contributions, "device_groups": groups_of,
            "band_trials": trials, "pushing": pushing,
            "isf": {"phases": list(phases), "gamma": list(gammas), "series": series}}


def main():
    args = arguments()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else \
        ROOT / "build" / "vco_noise" / args.corner
    result = measure(args.corner, folder)

    # Each device's terms at 1 MHz, largest first, beside the figures
    rows = sorted(result["devices_1mhz"].items(), key=lambda item: -sum(item[1].values()))
    with open(folder / "devices_1mhz.csv", "w") as handle:
        handle.write("device,group," + ",".join(f"{term}_dbc" for term in rows[0][1]) + "\n")
        for device, terms in rows:
            handle.write(f"{device},{result['device_groups'][device]},"
                         + ",".join(f"{10 * np.log10(max(value, 1e-300)):.2f}" for value in terms.values()) + "\n")

    # Each group's density beside the total, in the columns that scripts/plot_noise.py reads
    included = [name for name in result["sources"] if name not in EXCLUDED]
    with open(folder / "noise.csv", "w") as handle:
        handle.write("f_hz," + ",".join(f"{name}_dbc" for name in included) + ",total_dbc\n")
        for index, offset in enumerate(result["offsets_hz"]):
            handle.write(f"{offset:.6e}," + ",".join(f"{result['sources'][name][index]:.3f}" for name in included)
                         + f",{result['pn_dbc'][index]:.3f}\n")
    spice.print_figures({**result["figures"], "cpu_s": spice.cpu_seconds()})


if __name__ == "__main__":
    spice.bench_main(main, "vco_noise")
