#!/usr/bin/env python3
import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_noise  # noqa: E402
import spur as spur_bench  # noqa: E402
import tuning  # noqa: E402
import vco_noise  # noqa: E402
from krivo import model, oscillator, spice  # noqa: E402

NOMINAL_CODE = 4         # pump code at reset
SEARCH_RESIDUE = 56e6    # half a band step plus one count
TEMPERATURE_ENDS = (-40.0, 125.0)
BANDWIDTH_LIMITS = (3e6, 5.5e6)
MARGIN_LIMIT = 55.0
OPTION_R1 = (2.5e3, 3e3, 3.4e3, 3.75e3, 4.5e3, 5.6e3)
OPTION_C1 = (64e-12, 80e-12, 96e-12, 112e-12, 128e-12)
AC_RANGE = (100e3, 100e6)
AC_POINTS = 10           # a decade
FIT_BOUND = 0.1          # worst relative error of a lumped fit to its .ac measurement
PUMP_C_BAND = 10e6       # the idle pump's output is read as a capacitor up to here
PERIOD = 1 / model.F_REF
EDGE = 30e-12
SKEWS = (-40e-12, 40e-12)  # outside any dead zone, well inside the phase window
OFFSET_REPEATS = 3
OFFSET_STEP = 2.5e-12
JITTER_BAND = (10e3, 90e6)
REFERENCE_FLOOR_DBC = -150.0
LOCK_TOLERANCE = 25e-12
LOCK_AGREE = 5.12e-6       # four lock-detector windows
COLD_LENGTH = 60e-6
MONITOR_READS = (56e-6, 59e-6)
MONITOR_WINDOW = (36e-6, 56e-6)  # the monitor's 4096 reference cycles before the first read
MONITOR_COUNT = 1024       # 6.000 GHz
MON_LO, MON_HI = 4, 5
LANE_JOBS = 2              # simulations at once in the sweeps' lane
COARSE_LOW = 1.3e-3        # trap at the coarse step reads the tank this much low
SEARCH_CLEAR = 5e6         # a corrected coarse reading this far from the target decides its search trial
PHASE_NOISE = ("pn_100khz_dbc", "pn_1mhz_dbc", "pn_10mhz_dbc")


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--gain", action="store_true",
                        help="bandwidth and phase margin alone, on the band nearest 6 GHz over the search residue")
    return parser.parse_args()


def run_folder(corner):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "model" / corner


def circuit(corner, cells):
    return spice.header(corner) + spice.netlist(cells)


# PUMP CURRENT, FILTER AND VCTRL PORT

def blocks_deck(corner, vctrl):
    """Pump current at the nominal code (op) and the admittance of the filter and of the vctrl port (ac).

    Each pump has its own bias block, one steering up and one down into a source at vctrl. The port is
    the core's vctrl node with its varactor network, the tank held at vdd by sources.
    """
    code = "".join(f"vicp{bit} icp{bit} 0 {{{'vdd' if NOMINAL_CODE >> bit & 1 else 0}}}\n" for bit in range(3))
    pumps = ""
    for name, levels in (("up", ("vdd", "0", "0", "vdd")), ("dn", ("0", "vdd", "vdd", "0"))):
        pumps += f"xbias_{name} vdd ibc_{name} iba_{name} iref_{name} ita_{name} vref_{name} vmid_{name} vdd 0 bias\n"
        pumps += (f"xamp_{name} iba_{name} iba_{name} 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
                  f"xtail_{name} ita_{name} ita_{name} 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p "
                  f"ps=11.7u pd=11.7u\n")
        for net, level in zip(("up", "upb", "dn", "dnb"), levels):
            pumps += f"v{net}_{name} {net}_{name}s 0 {{{level}}}\nr{net}_{name} {net}_{name}s {net}_{name} 1k\n"
        pumps += (f"xpump_{name} up_{name} upb_{name} dn_{name} dnb_{name} out_{name} icp0 icp1 icp2 iref_{name} "
                  f"vdd vdd 0 charge_pump\nvout_{name} out_{name} 0 {vctrl:.6f}\n")
    # Idle pump, switches open, for its own output capacitance
    pumps += ("xbias_idle vdd ibc_idle iba_idle iref_idle ita_idle vref_idle vmid_idle vdd 0 bias\n"
              "xamp_idle iba_idle iba_idle 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
              "xtail_idle ita_idle ita_idle 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u\n")
    for net, level in zip(("up", "upb", "dn", "dnb"), ("0", "vdd", "0", "vdd")):
        pumps += f"v{net}_idle {net}_idles 0 {{{level}}}\nr{net}_idle {net}_idles {net}_idle 1k\n"
    pumps += (f"xpump_idle up_idle upb_idle dn_idle dnb_idle out_idle icp0 icp1 icp2 iref_idle vdd vdd 0 charge_pump\n"
              f"vout_idle out_idle 0 dc {vctrl:.6f} ac 1\n")
    low, high = AC_RANGE
    return f"""* krivo model blocks
{circuit(corner, ["bias", "charge_pump", "loop_filter", "vco_core"])}
vdd vdd 0 {{vdd}}
{code}{pumps}
* FILTER
xbias_f vdd ibc_f iba_f iref_f ita_f vref_f vmid_f vdd 0 bias
xamp_f iba_f iba_f 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail_f ita_f ita_f 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xsink_f iref_f iref_f 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vhold hold 0 0
vfilter filter 0 dc {vctrl:.6f} ac 1
xfilter filter hold vmid_f 0 loop_filter

* VCTRL PORT
vtankp tankp 0 {{vdd}}
vtankn tankn 0 {{vdd}}
vport port 0 dc {vctrl:.6f} ac 1
vvb vb 0 0.7
vvcs vcs 0 0.3
iitail vdd itail 100u
xport tankp tankn port vb vcs itail vmid_f 0 vdd 0 vco_core

.control
op
let icp_up = i(vout_up)
let icp_dn = -i(vout_dn)
print icp_up icp_dn
ac dec {AC_POINTS} {low:g} {high:g}
let filter_re = -real(i(vfilter))
let filter_im = -imag(i(vfilter))
let port_re = -real(i(vport))
let port_im = -imag(i(vport))
let pump_im = -imag(i(vout_idle))
let swing = v(xport.vs1) - v(xport.vg1)
let varactor_re = real(swing)
let varactor_im = imag(swing)
set wr_singlescale
set wr_vecnames
wrdata admittance.txt filter_re filter_im port_re port_im varactor_re varactor_im pump_im
.endc
.end
"""


def varactor_lag(f, transfer):
    """(time constant, worst relative error) of a one-pole lag fitted to the varactor's share of vctrl.

    1/H = (1 + jwt)/g, so the real part of 1/H gives 1/g and the least-squares slope of its imaginary
    part against w gives t/g.
    """
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if f.size < 3 or transfer.shape != f.shape or not np.all(np.isfinite(transfer)) or np.any(transfer == 0):
        raise ValueError("the varactor transfer is missing or garbled")
    inverse = 1 / transfer
    w = 2 * np.pi * f
    level = float(np.mean(inverse.real))
    tau = float(np.sum(w * inverse.imag) / np.sum(w * w)) / level
    if level <= 0 or tau < 0:
        raise ValueError("the varactor voltage is inverted or leads vctrl")
    error = np.abs(1 / (level * (1 + 1j * w * tau)) - transfer) / np.abs(transfer)
    return tau, float(np.max(error))


def measure_blocks(corner, folder, vctrl):
    log = spice.run(blocks_deck(corner, vctrl), Path(folder) / "blocks", "deck")
    values = spice.measures(log)
    for name in ("icp_up", "icp_dn"):
        if name not in values or values[name] <= 0:
            raise spice.SimulationError(f"pump current {name} not measured: {values.get(name)}")
    table = spice.read_table(Path(folder) / "blocks" / "admittance.txt")
    f = table["frequency"]
    filter_y = table["filter_re"] + 1j * table["filter_im"]
    port_y = table["port_re"] + 1j * table["port_im"]
    r1, c1, c2, filter_error = model.fit_filter(f, filter_y)
    port_r, port_c = model.fit_series_rc(f, port_y)
    port_error = float(np.max(np.abs(port_y - model.series_rc_admittance(f, port_r, port_c)) / np.abs(port_y)))
    tau, lag_error = varactor_lag(f, table["varactor_re"] + 1j * table["varactor_im"])
    # The replica amplifier's own loop moves the idle output above some 15 MHz, beyond the loop's band
    band = f <= PUMP_C_BAND
    pump_c = table["pump_im"][band] / (2 * np.pi * f[band])
    if pump_c.size < 3 or not np.all(pump_c > 0) or np.ptp(pump_c) > FIT_BOUND * np.mean(pump_c):
        raise spice.SimulationError(f"the idle pump's output is not a capacitor: {np.round(pump_c * 1e15, 1)} fF")
    for name, error in (("filter", filter_error), ("vctrl port", port_error), ("varactor lag", lag_error)):
        if error > FIT_BOUND:
            raise spice.SimulationError(f"the {name} fit misses the .ac measurement by {100 * error:.1f} %")
    return {"icp_up": values["icp_up"], "icp_dn": values["icp_dn"], "icp": 0.5 * (values["icp_up"] + values["icp_dn"]),
            "r1": r1, "c1": c1, "c2": c2, "filter_fit_error": filter_error, "port_r": port_r, "port_c": port_c,
            "port_fit_error": port_error, "varactor_tau": tau, "varactor_fit_error": lag_error,
            "pump_c": float(np.mean(pump_c))}


# STATIC OFFSET

def driven(name, source):
    """Two kit inverters after a source with real edges, as the detector's inputs see a gate."""
    return (f"x{name}1 {name}i {source} vdd 0 sg13g2_inv_1\n"
            f"x{name}2 {name} {name}i vdd 0 sg13g2_inv_1\n")


def feedback_pwl(start, skews):
    """Feedback clock whose k-th rising edge comes skews[k] after the k-th reference edge."""
    points = [(0.0, "0")]
    for index, skew in enumerate(skews):
        rise = start + index * PERIOD + skew
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (rise + PERIOD / 2 - EDGE, "{vdd}"),
                   (rise + PERIOD / 2, "0")]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def offset_deck(corner, vctrl):
    """Detector and pump with vctrl held by a source, the feedback skewed by each of SKEWS in turn.

    Each skew runs for OFFSET_REPEATS cycles and the last is measured, because the pump's inner nodes
    take two or three cycles to settle to a new pulse pattern (about 1 fC a cycle at tt).
    """
    code = "".join(f"vicp{bit} icp{bit} 0 {{{'vdd' if NOMINAL_CODE >> bit & 1 else 0}}}\n" for bit in range(3))
    start = 1e-9
    skews = [skew for skew in SKEWS for _ in range(OFFSET_REPEATS)]
    measures = ""
    for index, skew in enumerate(SKEWS):
        cycle = (index + 1) * OFFSET_REPEATS - 1
        window = start + cycle * PERIOD - PERIOD / 4
        measures += f"meas tran charge_s{index} integ i(vout) from={window:.6e} to={window + PERIOD:.6e}\n"
    stop = start + len(skews) * PERIOD - PERIOD / 4 + 0.1e-9
    return f"""* krivo model offset
{circuit(corner, ['bias', 'pfd', 'charge_pump'])}vdd vdd 0 {{vdd}}
{code}vrst rst 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
vclr clr 0 0
vref refs 0 pulse(0 {{vdd}} {start:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
{driven("ref", "refs")}vfb fbs 0 {feedback_pwl(start, skews)}
{driven("fb", "fbs")}xpfd ref fb rst clr up upb dn dnb wide vdd 0 pfd
xbias vdd ibc iba iref ita vref vmid vdd 0 bias
xamp iba iba 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail ita ita 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
xpump up upb dn dnb out icp0 icp1 icp2 iref vdd vdd 0 charge_pump
vout out 0 {vctrl:.6f}
.options method=trap
.control
save i(vout)
tran {OFFSET_STEP:.3g} {stop:.6e} 0 {OFFSET_STEP:.3g}
{measures}.endc
.end
"""


def charge_line(errors, charges):
    """(offset, gain) of the net charge a cycle against phase error, from runs near zero charge.

    The gain is the least-squares slope over every run, and the offset moves the run of least charge
    to zero along it. A feedback that lags must charge vctrl, so the gain must be positive.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or not np.all(np.isfinite(errors)) \
            or not np.all(np.isfinite(charges)):
        raise ValueError("the runs' phase errors and charges are missing or garbled")
    if np.unique(errors).size < 2:
        raise ValueError("the runs need two distinct phase errors")
    gain = float(np.polyfit(errors, charges, 1)[0])
    if gain <= 0:
        raise ValueError(f"the net charge falls as the feedback lags more ({gain:.3g} A)")
    nearest = int(np.argmin(np.abs(charges)))
    return float(errors[nearest] - charges[nearest] / gain), gain


def measure_offset(corner, folder, vctrl):
    log = spice.run(offset_deck(corner, vctrl), Path(folder) / "offset", "deck")
    values = spice.measures(log)
    names = [f"charge_s{index}" for index in range(len(SKEWS))]
    if any(name not in values for name in names):
        raise spice.SimulationError(f"lock charge not measured: {values}")
    return charge_line(SKEWS, [values[name] for name in names])


# OSCILLATOR

def temperature_frequency(corner, folder, band, temp):
    """Frequency of a band at vmid and 200 steps a cycle at another temperature, corner's process and supply."""
    vdd = spice.corner_values(corner)["vdd"]
    header = spice.header(corner, vdd=vdd, temp=temp)
    netlist = tuning.netlist_text()
    defined = tuning.cells(netlist)
    place = Path(folder) / f"temp{temp:+.0f}"

    state = oscillator.settle(header, netlist, tuning.body(band, vdd / 2, defined), place,
                              ("xvco.vb", *tuning.VB_GUESSES), tuning.SETTLE_NODES, currents=tuning.SUPPLIES)
    rows = tuning.sweep(header, netlist, defined, place, band, [vdd / 2], tuning.STEPS_DENSE, state["frequency"], state)
    return rows[0][2]


def temperature_drift(corner, folder, fit, band):
    """Largest frequency move of a band at vmid between the two ends of the temperature range."""
    values = spice.corner_values(corner)
    vmid = values["vdd"] / 2
    others = [temp for temp in TEMPERATURE_ENDS if temp != values["temp"]]
    with ThreadPoolExecutor(max_workers=len(others) or 1) as pool:
        found = dict(zip(others, pool.map(lambda temp: temperature_frequency(corner, folder, band, temp), others)))
    frequencies = {temp: found.get(temp, fit.frequency(band, vmid)) for temp in TEMPERATURE_ENDS}
    return abs(frequencies[TEMPERATURE_ENDS[1]] - frequencies[TEMPERATURE_ENDS[0]]), frequencies


# LOOP PARAMETERS

def free_lock(corner, folder, vctrl, vb):
    """(offset, gain) of the detector and pump with the output free on the filter and the vctrl port.

    These are the spur bench's lock runs at the model's lock vctrl: the phase of zero net charge a
    cycle, and the slope of the charge against phase over the runs that home in on it.
    """
    runs = spur_bench.find_lock(corner, Path(folder), vctrl, vb)
    try:
        return charge_line([run["error"] for run in runs], [run["charge"] for run in runs])
    except ValueError as error:
        raise spice.SimulationError(f"free lock runs: {error}") from None


def free_ends(corner, folder, drifted, fit, band, vb):
    """(vctrl, free gain) at both ends of the lock range, the ends that end_gains takes.

    drifted is temperature_drift's future, because the drift widens the range. The two ends' lock runs
    go side by side.
    """
    drift, _ = drifted.result()
    vmid = spice.corner_values(corner)["vdd"] / 2
    ends = model.lock_range(fit, band, vmid, SEARCH_RESIDUE + drift)
    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        found = list(pool.map(lambda name, vctrl: free_lock(corner, Path(folder) / f"free_{name}", vctrl, vb),
                              ("low", "high"), ends))
    return [(vctrl, gain) for vctrl, (_, gain) in zip(ends, found)]


def loop_parameters(corner, folder, jobs=tuning.JOBS, sweep="full", swept=None):
    """What phase_step needs, measured at the corner: pump gain and offset, filter, port and fit.

    sweep "full" takes the tuning bench's sweeps, which the cold start needs for every band (swept, the
    result of tuning.measure, when the caller has run them); "lock" takes only the band nearest 6 GHz and
    fine points around its lock (the spur bench's runs). jobs bounds the simulations at once.
    The loop's current is the charge a cycle per second of phase error with the pump output free on the
    filter and the vctrl port at the lock vctrl, and C2 holds the idle pump's own output capacitance.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vmid = spice.corner_values(corner)["vdd"] / 2
    if sweep == "full":
        result = swept or tuning.measure(corner, folder / "tuning", jobs=jobs)
        rows, band, state = result["rows"], int(result["figures"]["found_code"]), result["state"]
    elif sweep == "lock":
        result = spur_bench.oscillator_gain(corner, folder / "oscillator", extra=[vmid])
        rows, band, state = result["rows"], result["band"], result["state"]
    else:
        raise ValueError(f"no sweep {sweep!r}")
    fit = model.OscillatorFit(rows)
    vctrl_lock = fit.vctrl_for(band, model.F_VCO)

    # The free lock runs are the longest, so they start first.
    with ThreadPoolExecutor(max_workers=min(jobs, 3)) as pool:
        free = pool.submit(free_lock, corner, folder / "free", vctrl_lock, state["ic"]["xvco.vb"])
        blocks = pool.submit(measure_blocks, corner, folder, vctrl_lock)
        held = pool.submit(measure_offset, corner, folder, vctrl_lock)
        blocks, (offset_held, gain_held), (offset, gain) = blocks.result(), held.result(), free.result()
    params = dict(blocks)
    params.update({"icp_dc": blocks["icp"], "icp": gain, "gain_held": gain_held, "offset_s": offset,
                   "offset_held_s": offset_held, "c2_filter": blocks["c2"], "c2": blocks["c2"] + blocks["pump_c"],
                   "fit": fit, "band": band, "vctrl_lock": vctrl_lock, "kvco": fit.kvco(band, vctrl_lock),
                   "delay": 0.0, "f_initial": fit.frequency(band, vctrl_lock), "tuning": result, "state": state})
    return params


def end_gains(corner, folder, params, ends, span=0.02):
    """Kvco at each vctrl of ends from two settled runs span apart on the found band, at the fine step."""
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    pairs = [(end, *(round(float(np.clip(end + side * span / 2, 0.3, 0.9)), 6) for side in (-1, 1)))
             for end in ends]
    points = sorted({v for _, low, high in pairs for v in (low, high)})
    band = params["band"]
    rows = tuning.sweep(header, netlist, tuning.cells(netlist), Path(folder), band, points, tuning.STEPS_DENSE,
                        params["f_initial"], params["state"], "_ends")
    found = {v: f for _, v, f, _, _ in rows}
    gains = []
    for end, low, high in pairs:
        try:
            gains.append((end, pair_slope(low, found.get(low), high, found.get(high), span / 4)))
        except ValueError as error:
            raise spice.SimulationError(f"band {band} around vctrl {end:.3f} V: {error}") from None
    return gains


def pair_slope(low, f_low, high, f_high, least):
    """Kvco in Hz/V from two settled runs at vctrl low and high, at least `least` apart; it must be positive."""
    values = [low, f_low, high, f_high]
    if any(value is None or not np.isfinite(value) for value in values):
        raise ValueError("a run's frequency is missing or not finite")
    if high - low < least:
        raise ValueError(f"the runs are {1e3 * (high - low):.1f} mV apart, at least {1e3 * least:.1f} are needed")
    if f_high <= f_low:
        raise ValueError("the frequency does not rise with vctrl")
    return (f_high - f_low) / (high - low)


# LOOP FIGURES

def loop_of(params, **changes):
    values = {key: params[key] for key in model.LOOP_KEYS}
    values.update(changes)
    return model.Loop(**values)


def at_code(params, code, **changes):
    """params with the pump at another code: four units always on and the code adds one unit a count.

    The measured free gains over vctrl scale with the lock's own.
    """
    scale = (4 + code) / (4 + NOMINAL_CODE)
    changed = dict(params, icp=params["icp"] * scale, **changes)
    if "free_gains" in params:
        changed["free_gains"] = [(vctrl, gain * scale) for vctrl, gain in params["free_gains"]]
    return changed


def range_figures(params, reach, points=25):
    """Bandwidth and phase margin at every local Kvco that lock can occupy on the found band and its neighbours.

    With params["free_gains"], the (vctrl, free gain) points measured at the lock and both ends of the
    lock range, each point takes the gain interpolated at its own vctrl; without them every point takes
    params["icp"].
    """
    fit, vmid = params["fit"], spice.corner_values(params["corner"])["vdd"] / 2
    dense = [band for band in (params["band"] - 1, params["band"], params["band"] + 1) if band in fit.bands
             and sum(1 for code, _ in fit.fine if code == band) >= 4]
    gains = params.get("free_gains")
    results = []
    for band in dense:
        for vctrl, kvco in model.lock_points(fit, band, vmid, reach, points):
            icp = params["icp"] if gains is None else model.gain_at(vctrl, gains)
            (bandwidth, margin), = model.loop_over_range(loop_of(params, icp=icp), [kvco])
            results.append((band, kvco, bandwidth, margin))
    return results


def advice(params, reach):
    """Bandwidth and margin at each pump code, with the worst of the lock range, for the record on stderr."""
    for code in range(8):
        changed = at_code(params, code)
        results = range_figures(changed, reach)
        bandwidths = [bandwidth for _, _, bandwidth, _ in results]
        margin = min(margin for _, _, _, margin in results)
        print(f"model: icp code {code} ({changed['icp'] * 1e6:.0f} uA): bandwidth {min(bandwidths) / 1e6:.2f} to "
              f"{max(bandwidths) / 1e6:.2f} MHz, phase margin {margin:.1f} deg", file=sys.stderr)


def design_options(params, reach, shown=4):
    """Pump codes, R1 and C1 on a coarse grid that meet the bandwidth window and margin over the lock range."""
    meeting = []
    for code in range(8):
        for r1 in OPTION_R1:
            for c1 in OPTION_C1:
                changed = at_code(params, code, r1=r1, c1=c1)
                results = range_figures(changed, reach, points=7)
                bandwidths = [bandwidth for _, _, bandwidth, _ in results]
                margin = min(margin for _, _, _, margin in results)
                if BANDWIDTH_LIMITS[0] <= min(bandwidths) and max(bandwidths) <= BANDWIDTH_LIMITS[1] and \
                        margin >= MARGIN_LIMIT:
                    changes = (code != NOMINAL_CODE) + (abs(r1 / params["r1"] - 1) > 0.05) + \
                        (abs(c1 / params["c1"] - 1) > 0.05)
                    meeting.append((changes, -margin, code, r1, c1, min(bandwidths), max(bandwidths)))
    for changes, margin, code, r1, c1, low, high in sorted(meeting)[:shown]:
        print(f"model: meets with icp code {code}, R1 {r1 / 1e3:.1f} kohm, C1 {c1 * 1e12:.0f} pF: bandwidth "
              f"{low / 1e6:.2f} to {high / 1e6:.2f} MHz, phase margin {-margin:.1f} deg", file=sys.stderr)
    if not meeting:
        print("model: no pump code, R1 and C1 on the grid meet both", file=sys.stderr)


# NOISE AND COLD START

def noise_bench(bench, corner, folder, **options):
    """A noise bench's result at this corner (vco_noise or loop_noise), or a SimulationError that says what
    stopped it."""
    try:
        return bench.measure(corner, Path(folder) / bench.__name__, **options)
    except spice.SimulationError as error:
        return error
    except ValueError as error:
        return spice.SimulationError(f"{bench.__name__}: {error}")


class Readings:
    """The tuning runs at vmid as they come, by band and steps a cycle, for the noise bench's band search."""

    def __init__(self, vmid):
        self.vmid = vmid
        self.found = {}
        self.closed = False
        self.changed = threading.Condition()

    def add(self, rows):
        with self.changed:
            for code, v, f, steps, _ in rows:
                if abs(v - self.vmid) < 1e-9:
                    self.found[(code, steps)] = f
            self.changed.notify_all()

    def close(self):
        """No more runs will come, so a reading still missing fails."""
        with self.changed:
            self.closed = True
            self.changed.notify_all()

    def get(self, code, steps):
        """Frequency of a band at vmid at steps a cycle, once its run is done."""
        with self.changed:
            self.changed.wait_for(lambda: (code, steps) in self.found or self.closed)
            if (code, steps) not in self.found:
                raise spice.SimulationError(f"the tuning sweeps hold no run of band {code} at vmid at {steps} "
                                            "steps a cycle")
            return self.found[(code, steps)]


def search_frequencies(coarse, fine, target=vco_noise.TARGET):
    """frequency_of for the noise bench's band search, from the tuning sweeps' runs at vmid.

    coarse(code) and fine(code) give a band's frequency at the coarse step and at the noise bench's. A
    coarse reading brought to the fine scale decides a trial where it lies more than SEARCH_CLEAR from
    the target, since a run at the fine step takes the same branch there, and a trial nearer the target
    takes the fine reading.
    """
    def frequency_of(code):
        reading = coarse(code) * (1 + COARSE_LOW)
        return reading if abs(reading - target) > SEARCH_CLEAR else fine(code)
    return frequency_of


def noise_sources(oscillator_noise, loop_spectra):
    """The oscillator's phase noise from its bench at this corner, with the loop's noise spectra.

    The bias block's share of the tail current reaches the phase as the tail's own devices do, so it is
    scaled from the oscillator bench's tail group by the ratio of the two current densities. The tail's
    own devices are already in the oscillator's phase noise and are not counted again.
    """
    offsets = np.asarray(oscillator_noise["offsets_hz"], dtype=float)
    sources = {"oscillator_dbc": (offsets, oscillator_noise["pn_dbc"])}
    for key in ("pump_a2_per_hz", "bias_pump_a2_per_hz", "divider_rad2_per_hz", "bias_vmid_v2_per_hz"):
        if key not in loop_spectra:
            raise spice.SimulationError(f"the loop noise bench gave no {key}")
        sources[key] = loop_spectra[key]
    if "tail" not in oscillator_noise["sources"]:
        raise spice.SimulationError("the oscillator noise bench gave no tail group")
    ratio = (model.log_interpolate(*loop_spectra["bias_tail_a2_per_hz"], offsets)
             / model.log_interpolate(*loop_spectra["tail_own_a2_per_hz"], offsets))
    sources["bias_tail_dbc"] = (offsets, np.asarray(oscillator_noise["sources"]["tail"]) + 10 * np.log10(ratio))
    return sources, oscillator_noise


def logic_cycle_middle(time):
    """Middle of the clk_logic cycle in which time falls; clk_logic rises with the reference edge at 1 ns."""
    period = 4 / model.F_REF
    return float(1e-9 + (np.floor((time - 1e-9) / period) + 0.5) * period)


def monitor_reads(start):
    """MON_LO then MON_HI, in two logic cycles from start."""
    first = logic_cycle_middle(start)
    return [(first, MON_LO), (first + 4 / model.F_REF, MON_HI)]


def monitor_counts(reads):
    """Counts from each MON_LO read and the MON_HI read after it."""
    return [(time, high << 8 | low) for (time, addr, low), (_, next_addr, high) in zip(reads, reads[1:])
            if addr == MON_LO and next_addr == MON_HI]


def cold_start(params, folder):
    """Cold start of the behavioural loop with the logic in d_cosim: lock time and the monitor's error.

    The lock time is the first reference cycle from which the phase error stays within 25 ps of its
    final value, and the locked pin must rise no earlier and within LOCK_AGREE after it.
    """
    from krivo import behavioural

    folder = Path(folder)
    vdd = spice.corner_values(params["corner"])["vdd"]
    library = behavioural.cosim_library(folder / "logic")
    loop = behavioural.Loop(icp=params["icp"], offset=params["offset_s"], r1=params["r1"], c1=params["c1"],
                            c2=params["c2"], r_port=params["port_r"], c_port=params["port_c"], vdd=vdd)
    reads = [read for start in MONITOR_READS for read in monitor_reads(start)]
    host = behavioural.Host(period=4 / model.F_REF, reads=reads)
    result = behavioural.run_loop(params["fit"], loop, folder, COLD_LENGTH, host=host, library=library,
                                  f_ref_mhz=model.F_REF / 1e6)

    times, errors = result["cycles"]
    settled = behavioural.lock_time(times, errors, LOCK_TOLERANCE)
    locked = behavioural.first_rise(result["record"], "locked")
    figures = {"locked_pin_us": -1.0 if locked is None else locked * 1e6,
               "cold_band": result["band"][-1][1] if result["band"] else -1}
    if settled is None:
        raise spice.SimulationError("the cold start did not settle within 25 ps by the end of the run")
    if locked is None or not settled <= locked <= settled + LOCK_AGREE:
        raise spice.SimulationError(f"the locked pin ({figures['locked_pin_us']:.2f} us) does not agree with "
                                    f"the 25 ps rule ({settled * 1e6:.2f} us)")
    figures["lock_time_us"] = settled * 1e6

    fb = behavioural.rising_edges(result["record"], "fb_d")
    window = fb[(fb > MONITOR_WINDOW[0]) & (fb < MONITOR_WINDOW[1])]
    if window.size < 100:
        raise spice.SimulationError(f"{window.size} feedback edges in the monitor's window")
    f_model = model.DIVIDE * (window.size - 1) / (window[-1] - window[0])
    counts = monitor_counts(result["reads"])
    if len(counts) != len(MONITOR_READS):
        raise spice.SimulationError(f"{len(counts)} monitor readings for {len(MONITOR_READS)} reads")
    errors_pct = [100 * (count / MONITOR_COUNT * model.F_VCO - f_model) / f_model for _, count in counts]
    figures["monitor_count"] = counts[-1][1]
    figures["monitor_error_pct"] = max(abs(error) for error in errors_pct)
    return figures


def write_noise(path, budget):
    """Output phase noise by source in dBc/Hz, for the plot."""
    names = list(budget["spectra"])
    total = sum(budget["spectra"].values())
    columns = [budget["f"]] + [model.dbc(budget["spectra"][name]) for name in names] + [model.dbc(total)]
    header = ",".join(["f_hz"] + [f"{name}_dbc" for name in names] + ["total_dbc"])
    np.savetxt(path, np.column_stack(columns)[::20], delimiter=",", header=header, comments="", fmt="%.6g")


def merged(figures, more):
    """figures with more added; a name already there with another value fails."""
    for name, value in more.items():
        if name in figures and figures[name] != value:
            raise ValueError(f"the figure {name} would be printed twice, as {figures[name]} and {value}")
    return {**figures, **more}


def noise_figures(figures):
    """The oscillator noise bench's figures: its phase noise under its own names, the rest after noise_."""
    return {name if name in PHASE_NOISE else f"noise_{name}": value for name, value in figures.items()}


def gain_figures(params, results):
    """Bandwidth and phase margin figures of a set of (band, kvco, bandwidth, margin) results."""
    bandwidths = [value for _, _, value, _ in results]
    margin = min(value for _, _, _, value in results)
    return {
        "bandwidth_mhz": model.worst_bandwidth(bandwidths, *BANDWIDTH_LIMITS) / 1e6,
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "bandwidth_margin_mhz": min(min(bandwidths) - BANDWIDTH_LIMITS[0], BANDWIDTH_LIMITS[1] - max(bandwidths)) / 1e6,
        "phase_margin_deg": margin,
        "phase_margin_margin_deg": margin - MARGIN_LIMIT,
        "kvco_lock_mhz_per_v": params["kvco"] / 1e6,
        "vctrl_lock_v": params["vctrl_lock"],
        "free_gain_ua": params["icp"] * 1e6,
        "held_gain_ua": params["gain_held"] * 1e6,
        "free_over_held": params["icp"] / params["gain_held"],
        "icp_dc_ua": params["icp_dc"] * 1e6,
        "free_over_dc": params["icp"] / params["icp_dc"],
        "icp_r1_v": params["icp_dc"] * params["r1"],
        "r1_kohm": params["r1"] / 1e3,
        "c1_pf": params["c1"] * 1e12,
        "c2_filter_pf": params["c2_filter"] * 1e12,
        "pump_output_pf": params["pump_c"] * 1e12,
        "c2_pf": params["c2"] * 1e12,
        "port_kohm": params["port_r"] / 1e3,
        "port_pf": params["port_c"] * 1e12,
        "varactor_lag_ns": params["varactor_tau"] * 1e9,
        "lumped_fit_error_pct": 100 * max(params[key] for key in ("filter_fit_error", "port_fit_error",
                                                                  "varactor_fit_error")),
        "offset_ps": params["offset_s"] * 1e12,
        "offset_held_ps": params["offset_held_s"] * 1e12,
        "found_code": params["band"],
    }


def gain_main(corner, folder):
    """The loop's bandwidth and phase margin from the band nearest 6 GHz and the blocks, over the search residue.

    A short bench for the filter's own faults: no temperature drift, noise or cold start.
    """
    params = loop_parameters(corner, folder, sweep="lock")
    params["corner"] = corner
    results = range_figures(params, SEARCH_RESIDUE)
    figures = gain_figures(params, results)
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


def main():
    args = arguments()
    corner = args.corner
    folder = run_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)
    if args.gain:
        return gain_main(corner, folder)
    missing = []
    vmid = spice.corner_values(corner)["vdd"] / 2

    # TWO LANES
    # The oscillator's noise runs in one lane, with its pushing settles side by side. The sweeps, blocks,
    # drift and cold start run in the other, LANE_JOBS simulations at once and the drift beside the blocks.
    # Both start from one settled state at the settle code, and the noise bench's band search reads the
    # sweeps' runs at vmid as they come.
    readings = Readings(vmid)
    frequency_of = search_frequencies(lambda code: readings.get(code, tuning.STEPS_BAND),
                                      lambda code: readings.get(code, vco_noise.STEPS))
    with ThreadPoolExecutor(max_workers=2) as lanes:
        # SETTLED STATE, THE LOOP'S NOISE SOURCES BESIDE IT
        spectra_job = lanes.submit(noise_bench, loop_noise, corner, folder)
        state = tuning.settled_state(corner, folder / "tuning", spice.header(corner), tuning.netlist_text())
        oscillator_job = lanes.submit(noise_bench, vco_noise, corner, folder, start=state, frequency_of=frequency_of)

        # SWEEPS, BLOCKS AND FIT
        try:
            loop_spectra = spectra_job.result()
            swept = tuning.measure(corner, folder / "tuning", LANE_JOBS, state, readings.add)
        finally:
            readings.close()

        # The drift runs need only the sweeps' fit, so they run beside the block measurements. The free
        # lock runs at both ends of the lock range start once the drift has set the range, and go on
        # beside the ends' Kvco and the cold start.
        with ThreadPoolExecutor(max_workers=2) as side:
            swept_fit, swept_band = model.OscillatorFit(swept["rows"]), int(swept["figures"]["found_code"])
            drifted = side.submit(temperature_drift, corner, folder / "drift", swept_fit, swept_band)
            ended = side.submit(free_ends, corner, folder, drifted, swept_fit, swept_band, state["ic"]["xvco.vb"])
            params = loop_parameters(corner, folder, LANE_JOBS, swept=swept)
            drift, temperatures = drifted.result()
            params["corner"] = corner
            fit, band = params["fit"], params["band"]
            reach = SEARCH_RESIDUE + drift
            lock_low, lock_high = model.lock_range(fit, band, vmid, reach, extend=True)

            # BOTH ENDS OF THE LOCK RANGE
            ends = end_gains(corner, folder / "ends", params, model.lock_range(fit, band, vmid, reach))

            # COLD START
            try:
                cold = cold_start(params, folder / "cold_start")
            except spice.SimulationError as error:
                cold = {}
                missing.append(f"lock_time_us and monitor_error_pct: {error}")
            free_low, free_high = ended.result()
        noise = oscillator_job.result()
    if any(abs(vctrl - measured) > 1e-9 for (vctrl, _), (measured, _) in zip(ends, (free_low, free_high))):
        raise spice.SimulationError("the ends' free lock runs and Kvco runs are at different vctrl")
    params["free_gains"] = [free_low, (params["vctrl_lock"], params["icp"]), free_high]

    # OSCILLATOR
    oscillator_figures = dict(swept["figures"])
    if isinstance(noise, spice.SimulationError):
        missing.append(f"{', '.join(PHASE_NOISE)} and the noise_ figures: {noise}")
    else:
        oscillator_figures = merged(oscillator_figures, noise_figures(noise["figures"]))

    # BANDWIDTH AND MARGIN OVER THE LOCK RANGE
    results = range_figures(params, reach)
    at_ends = [(vctrl, kvco, gain, *model.loop_over_range(loop_of(params, icp=gain), [kvco])[0])
               for (vctrl, kvco), (_, gain) in zip(ends, (free_low, free_high))]
    figures = gain_figures(params, results + [(band, kvco, value, phase) for _, kvco, _, value, phase in at_ends])
    advice(params, reach)
    if not (BANDWIDTH_LIMITS[0] <= figures["bandwidth_mhz"] * 1e6 <= BANDWIDTH_LIMITS[1]
            and figures["phase_margin_deg"] >= MARGIN_LIMIT):
        design_options(params, reach)
    figures.update({"spline_residual_mhz": fit.residual() / 1e6, "drift_mhz": drift / 1e6,
                    "vctrl_drift_low_v": lock_low, "vctrl_drift_high_v": lock_high})
    for name, (vctrl, kvco, gain, value, phase) in zip(("low", "high"), at_ends):
        # The held gain is measured at the lock vctrl alone, so each end's ratio is to that one.
        figures.update({f"vctrl_{name}_end_v": vctrl, f"kvco_{name}_end_mhz_per_v": kvco / 1e6,
                        f"free_gain_{name}_end_ua": gain * 1e6,
                        f"free_over_held_{name}_end": gain / params["gain_held"],
                        f"bandwidth_{name}_end_mhz": value / 1e6, f"phase_margin_{name}_end_deg": phase})

    # JITTER ESTIMATE
    try:
        for result in (loop_spectra, noise):
            if isinstance(result, spice.SimulationError):
                raise result
        sources, _ = noise_sources(noise, loop_spectra)
        budget = model.jitter_budget(loop_of(params), sources, spice.corner_values(corner)["temp"], JITTER_BAND,
                                     REFERENCE_FLOOR_DBC)
        figures["jitter_ps"] = budget["total"] * 1e12
        for name, value in budget["jitter"].items():
            figures[f"jitter_{name}_ps"] = value * 1e12
        write_noise(folder / "noise.csv", budget)
    except spice.SimulationError as error:
        missing.append(f"jitter_ps: {error}")

    figures = merged(merged(oscillator_figures, figures), cold)
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)
    if missing:
        raise spice.SimulationError("; ".join(missing))


if __name__ == "__main__":
    spice.bench_main(main, "model")
