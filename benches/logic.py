#!/usr/bin/env python3
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from krivo import behavioural, model, spice  # noqa: E402

F_REF = 200e6
TARGET_COUNT = 256
MONITOR_COUNT = 1024
LOCK_LIMIT = 40e-6          # cold start to locked, the specification's lock time
AGREE = 5.12e-6             # locked may follow the 25 ps rule by at most four detector windows
RESIDUE = 56e6              # half a band step plus one count
VCTRL_RANGE = (0.38, 0.82)
STOP_TO_LOST = 1e-6
TEAR_SHORTFALL = 0.03       # band 15's top below 6 GHz in the monitor_tear case
MOST_JOBS = 6               # sweeps or cases at once on an idle machine
SHORT_JOBS = 2              # runs at once in the short bench
BAND_STEP_GUESS = 60e6      # per code, for each sweep's time step only

# REGISTERS
CTRL, BAND, ICP, STATUS, MON_LO, MON_HI, STATE = range(7)
ENABLE, RESTART, MANUAL_BAND, MANUAL_ICP = 1, 2, 4, 8
LOCKED_BIT, LOST_BIT, ERROR_BIT = 1, 2, 4
STATE_LOCKED = 7


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--rows", type=Path, default=None,
                        help="tuning.csv of an earlier tuning run, instead of running the tuning bench")
    parser.add_argument("--sweep", choices=["reference", "grid"], default=None,
                        help="the long sweeps instead of the cases: reference 170 to 240 MHz, or the band "
                             "grid shifted across one step")
    parser.add_argument("--short", action="store_true",
                        help="the held-off and cold-start cases alone")
    args = parser.parse_args()
    if args.short and args.sweep:
        parser.error("--short runs cases, not a sweep")
    return args


def tuning_rows(path):
    columns = ("code", "vctrl", "f_hz", "steps_per_cycle")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        return [(int(row["code"]), float(row["vctrl"]), float(row["f_hz"]), float(row["steps_per_cycle"]))
                for row in reader]


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_hz", "steps_per_cycle"])
        writer.writerows(rows)


def coarse_rows(corner, folder, pool):
    """(code, vctrl, f_hz, steps_per_cycle) from the settled state, every code at both vctrl ends and at
    vmid at the coarse step.

    This is the tuning bench's coarse sweep without its dense sweep, fine range ends and stress run. Each
    band then has three points at 50 steps a cycle, which read the tank about 0.13 % slow in every band
    alike.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(corner)
    netlist = tuning.netlist_text()
    defined = tuning.cells(netlist)
    vmid = spice.corner_values(corner)["vdd"] / 2
    state = tuning.settled_state(corner, folder, header, netlist)

    def guess(code):
        return state["frequency"] + (tuning.SETTLE_CODE - code) * BAND_STEP_GUESS

    points = [tuning.ENDS[0], vmid, tuning.ENDS[1]]
    futures = [pool.submit(tuning.sweep, header, netlist, defined, folder, code, points, tuning.STEPS_BAND,
                           guess(code), state) for code in tuning.CODES]
    rows = [row[:4] for future in futures for row in future.result()]
    write_rows(folder / "tuning.csv", rows)
    return rows


# HOST TIMING
# clk_logic rises with the first reference edge at 1 ns and every fourth after it, and the host
# changes its pins half a logic period later.

def period(f_ref):
    return 4 / f_ref


def mid_cycle(time, f_ref):
    """The middle of the logic cycle in which time falls."""
    cycles = np.floor((time - 1e-9) / period(f_ref))
    return float(1e-9 + (cycles + 0.5) * period(f_ref))


def host(f_ref, writes=(), reads=(), fb4_stops=()):
    return behavioural.Host(period=period(f_ref),
                            writes=[(mid_cycle(t, f_ref), addr, data) for t, addr, data in writes],
                            reads=[(mid_cycle(t, f_ref), addr) for t, addr in reads],
                            fb4_stops=list(fb4_stops))


def monitor_reads(start, stop, f_ref):
    """MON_LO and MON_HI read in turn, one a logic cycle."""
    first = mid_cycle(start, f_ref)
    count = int((stop - first) / period(f_ref)) // 2 * 2
    return [(first + k * period(f_ref), MON_LO if k % 2 == 0 else MON_HI) for k in range(count)]


def manual_writes(code, icp=None):
    writes = [(100e-9, BAND, code)]
    control = ENABLE | MANUAL_BAND | RESTART
    if icp is not None:
        writes.append((200e-9, ICP, icp))
        control |= MANUAL_ICP
    writes.append((300e-9, CTRL, control))
    return writes


# RECORD READING

def rise_time(result, pin, after=0.0):
    """First time the pin is high at or after `after`, or None."""
    return behavioural.first_rise(result["record"], pin, after)


def pin_at(result, pin, time):
    return behavioural.level_at(result["record"], pin, time)


def monitor_pairs(result):
    """Counts assembled from each MON_LO read and the MON_HI read that follows it."""
    reads = result["reads"]
    pairs = []
    for (t_lo, a_lo, low), (t_hi, a_hi, high) in zip(reads, reads[1:]):
        if a_lo == MON_LO and a_hi == MON_HI:
            pairs.append((t_lo, high << 8 | low))
    return pairs


def settle(result, until=None):
    times, errors = result["cycles"]
    if until is not None:
        errors = errors[times < until]
        times = times[times < until]
    return behavioural.lock_time(times, errors)


def vtune_at(result, time):
    t, v = result["vtune"]
    return float(np.interp(time, t, v))


# CASES

class Cases:
    def __init__(self):
        self.results = []

    def check(self, name, passed, detail):
        self.results.append((name, bool(passed), detail))
        print(f"{name}: {'PASS' if passed else 'MISS'} ({detail})", file=sys.stderr)


def lock_checks(cases, name, result, fit, f_ref, vdd, until=None):
    """Locked within the limit, agreeing with the 25 ps rule, on a band near the target at vmid."""
    t_settle = settle(result, until)
    t_locked = rise_time(result, "locked")
    errored = rise_time(result, "error") is not None
    agree = (t_settle is not None and t_locked is not None and t_settle <= t_locked <= t_settle + AGREE)
    cases.check(f"{name}_lock", t_locked is not None and t_locked <= LOCK_LIMIT and agree and not errored,
                f"locked at {_us(t_locked)} us, 25 ps rule met at {_us(t_settle)} us, error {int(errored)}")

    code = result["band"][-1][1]
    target = 30 * f_ref
    residue = fit.frequency(code, vdd / 2) - target
    end = result["vtune"][0][-1]
    vctrl = vtune_at(result, t_locked if t_locked is not None else end)
    cases.check(f"{name}_band", abs(residue) <= RESIDUE and VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1],
                f"band {code}, {residue / 1e6:+.1f} MHz from {target / 1e9:.4f} GHz at vmid, "
                f"vctrl {vctrl:.3f} V in lock")
    return t_locked


def _us(time):
    return "never" if time is None else f"{time * 1e6:.2f}"


def cold_start(cases, fit, loop, folder, library, vdd):
    """Cold start at 200 MHz, monitor reads in lock, then a reference step beyond the band's reach.

    The step puts 30 fref 30 MHz above what the bands next to the one nearest 6 GHz reach where the
    pump's up current ends, so the loop cannot follow it whichever of them the search chose.
    """
    step_at = 60e-6
    length = 64e-6
    nearest = fit.nearest_band(vdd / 2)
    reach = max(fit.frequency(band, vdd - behavioural.HEADROOM)
                for band in (nearest - 1, nearest, nearest + 1) if band in fit.bands)
    step_mhz = (reach + 30e6) / 30 / 1e6
    reads = [(33e-6, STATUS), (33.1e-6, BAND), (33.2e-6, STATE)]
    reads += monitor_reads(56e-6, 56.1e-6, F_REF) + monitor_reads(59e-6, 59.1e-6, F_REF)
    result = behavioural.run_loop(fit, loop, folder / "cold", length, host=host(F_REF, reads=reads),
                                  library=library, f_ref_mhz=F_REF / 1e6, ref_steps=[(step_at, step_mhz)])
    t_locked = lock_checks(cases, "cold", result, fit, F_REF, vdd, until=step_at)

    status = dict((addr, value) for _, addr, value in result["reads"][:3])
    found = result["band"][-1][1]
    cases.check("registers_after_lock",
                status[STATUS] & (LOCKED_BIT | LOST_BIT | ERROR_BIT) == LOCKED_BIT and status[BAND] == found
                and status[STATE] == STATE_LOCKED,
                f"STATUS {status[STATUS]:#04x}, BAND {status[BAND]}, STATE {status[STATE]}")

    # monitor against the oscillator's own frequency over the window before the reads
    record = result["record"]
    fb = behavioural.rising_edges(record, "fb_d")
    window = fb[(fb > 36e-6) & (fb < 56e-6)]
    f_model = 30 * (window.size - 1) / (window[-1] - window[0])
    values = [value for _, value in monitor_pairs(result)]
    f_monitor = [value / MONITOR_COUNT * 30 * F_REF for value in values]
    error_pct = [100 * (f - f_model) / f_model for f in f_monitor]
    cases.check("monitor_accuracy", len(values) >= 2 and max(abs(e) for e in error_pct) <= 0.2,
                f"counts {values} at 56 and 59 us, {f_model / 1e9:.5f} GHz from fb, errors "
                + ", ".join(f"{e:+.3f} %" for e in error_pct))

    # lock held with no loss until the step, then lost
    lost_before = rise_time(result, "lost")
    held = t_locked is not None and (lost_before is None or lost_before > step_at) and pin_at(
        result, "locked", step_at - 1e-9) == 1
    t_lost = rise_time(result, "lost", step_at)
    cases.check("reference_step_lost",
                held and t_lost is not None and pin_at(result, "locked", length - 1e-9) == 0,
                f"held to the step {int(held)}, lost at {_us(t_lost)} us after a step to {step_mhz:.3f} MHz at 60 us")


def band_edge(cases, fit, loop, folder, library, vdd):
    """A reference that puts 30 fref halfway between bands 7 and 8 at vmid."""
    vmid = vdd / 2
    edge = 0.5 * (fit.frequency(7, vmid) + fit.frequency(8, vmid))
    f_ref = edge / 30
    result = behavioural.run_loop(fit, loop, folder / "edge", 38e-6, host=host(f_ref), library=library,
                                  f_ref_mhz=f_ref / 1e6)
    lock_checks(cases, "band_edge", result, fit, f_ref, vdd)


def out_of_range(cases, fit, loop, folder, library, f_ref, length):
    name = f"ref_{f_ref / 1e6:.0f}mhz"
    result = behavioural.run_loop(fit, loop, folder / name, length, host=host(f_ref), library=library,
                                  f_ref_mhz=f_ref / 1e6)
    t_error = rise_time(result, "error")
    t_locked = rise_time(result, "locked")
    cases.check(f"{name}_error", t_error is not None and t_locked is None,
                f"error at {_us(t_error)} us, locked {_us(t_locked)}, run {length * 1e6:.0f} us")


def two_counts_off(cases, fit, loop, folder, library, vdd):
    """The best band (code 0) counts 254 at vmid: the run ends locked or with the error bit."""
    f_ref = fit.frequency(0, vdd / 2) * TARGET_COUNT / (TARGET_COUNT - 2) / 30
    length = 40e-6
    result = behavioural.run_loop(fit, loop, folder / "two_counts", length, host=host(f_ref),
                                  library=library, f_ref_mhz=f_ref / 1e6)
    locked = pin_at(result, "locked", length - 1e-9)
    error = pin_at(result, "error", length - 1e-9)
    cases.check("two_counts_off", locked == 1 or error == 1,
                f"reference {f_ref / 1e6:.3f} MHz, band {result['band'][-1][1]}, locked {locked}, "
                f"error {error} at {length * 1e6:.0f} us")


def held_off(cases, fit, loop, folder, library, vdd):
    """Band 15 forced with 6 GHz 10 MHz above what it reaches where the pump's up current ends: never locked."""
    f_ref = (fit.frequency(15, vdd - behavioural.HEADROOM) + 10e6) / 30
    length = 24e-6
    result = behavioural.run_loop(fit, loop, folder / "held_off", length,
                                  host=host(f_ref, writes=manual_writes(15)), library=library,
                                  f_ref_mhz=f_ref / 1e6, start_band=15)
    t_locked = rise_time(result, "locked")
    cases.check("held_off_10mhz", t_locked is None and result["band"][-1][1] == 15,
                f"reference {f_ref / 1e6:.3f} MHz, band {result['band'][-1][1]}, locked {_us(t_locked)}")


def monitor_tear(cases, fit, loop, folder, library, vdd):
    """Band 15 forced with 6 GHz 3 % (TEAR_SHORTFALL) above what it reaches where the pump's up current ends.

    The monitor's first result arrives near 21 us, so MON_LO and MON_HI are read in turn across it. The
    oscillator stays short of 6 GHz even with vctrl at vdd, so the count sits some 20 to 30 below 1024
    (0x400): it differs from the zero before it in both bytes, and a pair split by the update would read
    a third value. With 10 MHz short the loop reached the count of 1024 itself, whose low byte is zero.
    """
    f_ref = fit.frequency(15, vdd - behavioural.HEADROOM) * (1 + TEAR_SHORTFALL) / 30
    reads = monitor_reads(19e-6, 23.5e-6, f_ref)
    result = behavioural.run_loop(fit, loop, folder / "monitor_tear", 24e-6,
                                  host=host(f_ref, writes=manual_writes(15), reads=reads), library=library,
                                  f_ref_mhz=f_ref / 1e6, start_band=15)
    pairs = monitor_pairs(result)
    values = [value for _, value in pairs]
    runs = [value for k, value in enumerate(values) if k == 0 or value != values[k - 1]]
    final = values[-1] if values else 0
    both_bytes = final & 0xFF != 0 and final >> 8 != 0
    cases.check("monitor_tear", runs == [0, final] and both_bytes,
                f"reference {f_ref / 1e6:.3f} MHz, {len(pairs)} pairs from 19 to 23.5 us read {runs}")


def aligned_run(fit, loop, folder, library, vdd, name, divider, length, stop=None, writes=(), reads=()):
    """Band 8 forced at its own vmid frequency with no static offset, so clk_fb4 and clk_logic rise
    together.

    The reference is frequency modulated at 1/divider of its rate, faster than the loop follows, so
    clk_logic moves about 5 ps either side of clk_fb4 and the capture of the feedback count dithers.
    """
    f_ref = fit.frequency(8, vdd / 2) / 30
    modulation = f_ref / divider
    wobble = 5e-12 * 2 * np.pi * modulation * f_ref
    aligned = behavioural.Loop(**{**loop.__dict__, "offset": 0.0})
    return behavioural.run_loop(fit, aligned, folder / name, length,
                                host=host(f_ref, writes=writes, reads=reads), library=library,
                                f_ref_mhz=f_ref / 1e6, ref_stop=stop, ref_wobble=(wobble / 1e6, modulation))


def skew(result, start, stop):
    """clk_fb4 minus the nearest clk_logic edge, for the clk_logic edges in [start, stop]."""
    logic = behavioural.rising_edges(result["record"], "clk_logic")
    fb4 = behavioural.rising_edges(result["record"], "clk_fb4")
    edges = logic[(logic > start) & (logic < stop)]
    if edges.size == 0 or fb4.size == 0:
        return np.array([np.inf])
    return np.array([fb4[np.argmin(np.abs(fb4 - t))] - t for t in edges])


def aligned_then_stopped(cases, fit, loop, folder, library, vdd):
    """Aligned clocks whose capture order turns every five logic cycles, then the reference stops."""
    stop = 20e-6
    writes = manual_writes(8, icp=5)
    reads = [(1e-6, BAND), (1.1e-6, ICP), (1.2e-6, CTRL), (15e-6, STATUS)]
    result = aligned_run(fit, loop, folder, library, vdd, "aligned", 40, 21.5e-6, stop, writes, reads)
    record = result["record"]

    t_locked = rise_time(result, "locked")
    lost_early = rise_time(result, "lost")
    held = t_locked is not None and (lost_early is None or lost_early >= stop)
    found = skew(result, t_locked if t_locked is not None else stop, stop)
    cases.check("aligned_clocks_locked",
                held and np.max(np.abs(found)) < 20e-12 and np.min(found) < 0 < np.max(found),
                f"locked at {_us(t_locked)} us, held to {stop * 1e6:.0f} us {int(held)}, clk_fb4 minus "
                f"clk_logic {np.min(found) * 1e12:+.0f} to {np.max(found) * 1e12:+.0f} ps over {found.size} edges")

    values = {addr: value for _, addr, value in result["reads"]}
    icp = behavioural.word_at(record, "icp", 3, 2e-6)
    cases.check("register_writes",
                values[BAND] == 8 and values[ICP] == 5 and values[CTRL] & 0x0F == ENABLE | MANUAL_BAND | MANUAL_ICP
                and icp == 5 and result["band"][-1][1] == 8 and values[STATUS] & LOCKED_BIT,
                f"BAND {values[BAND]}, ICP {values[ICP]} (pins {icp}), CTRL {values[CTRL]:#04x}, "
                f"band pins {result['band'][-1][1]}, STATUS {values[STATUS]:#04x}")

    t_lost = rise_time(result, "lost", stop)
    quiet = pin_at(result, "lost", stop - 1e-9) == 0
    cases.check("reference_stop_lost", quiet and t_lost is not None and t_lost - stop <= STOP_TO_LOST,
                f"lost low before the stop {int(quiet)}, lost at {_us(t_lost)} us, reference stopped at "
                f"{stop * 1e6:.0f} us")


def alternating_capture(cases, fit, loop, folder, library, vdd):
    """Aligned clocks whose capture order turns every logic cycle: lock must still be declared and held."""
    length = 13e-6
    result = aligned_run(fit, loop, folder, library, vdd, "alternating", 8, length, writes=manual_writes(8))
    t_locked = rise_time(result, "locked")
    t_lost = rise_time(result, "lost")
    found = skew(result, 6e-6, length)
    cases.check("alternating_capture_locked",
                t_locked is not None and t_lost is None and np.min(found) < 0 < np.max(found),
                f"locked at {_us(t_locked)} us, lost at {_us(t_lost)} us, clk_fb4 minus clk_logic "
                f"{np.min(found) * 1e12:+.0f} to {np.max(found) * 1e12:+.0f} ps")


def feedback_stopped_locked(cases, fit, loop, folder, library, vdd):
    """Band 8 forced; after lock clk_fb4 stops, and a restart then clears lost."""
    stop, restart = 12e-6, 14e-6
    writes = manual_writes(8) + [(restart, CTRL, ENABLE | MANUAL_BAND | RESTART)]
    reads = [(11e-6, STATUS), (13.5e-6, STATUS), (14.5e-6, STATE), (14.6e-6, STATUS)]
    result = behavioural.run_loop(fit, loop, folder / "fb4_locked", 15e-6,
                                  host=host(F_REF, writes=writes, reads=reads, fb4_stops=[(stop, None)]),
                                  library=library, f_ref_mhz=F_REF / 1e6)
    values = [value for _, _, value in result["reads"]]
    t_lost = rise_time(result, "lost", stop)
    quiet = pin_at(result, "lost", stop - 1e-9) == 0
    cases.check("fb4_stop_after_lock",
                quiet and values[0] & LOCKED_BIT and t_lost is not None and t_lost < restart
                and values[1] & LOST_BIT,
                f"STATUS {values[0]:#04x} before, lost low before the stop {int(quiet)}, lost at {_us(t_lost)} us "
                f"with clk_fb4 stopped at {stop * 1e6:.0f} us, STATUS {values[1]:#04x}")
    cases.check("restart", values[2] in (1, 2) and not values[3] & LOST_BIT and pin_at(result, "lost", 14.9e-6) == 0,
                f"STATE {values[2]} and STATUS {values[3]:#04x} after a restart at {restart * 1e6:.0f} us")


def feedback_stopped_search(cases, fit, loop, folder, library):
    stop = 8e-6
    result = behavioural.run_loop(fit, loop, folder / "fb4_search", 13e-6,
                                  host=host(F_REF, reads=[(7.5e-6, STATE)], fb4_stops=[(stop, None)]),
                                  library=library, f_ref_mhz=F_REF / 1e6)
    state = result["reads"][0][2]
    t_error = rise_time(result, "error")
    cases.check("fb4_stop_in_search", state == 3 and t_error is not None and t_error > stop,
                f"STATE {state} before the stop at {stop * 1e6:.0f} us, error at {_us(t_error)} us")


# SWEEPS

class ShiftedFit:
    """The fit with every band moved by the same frequency."""

    def __init__(self, fit, shift):
        self.fit = fit
        self.shift = shift
        self.bands = fit.bands

    def frequency(self, band, vctrl):
        return self.fit.frequency(band, vctrl) + self.shift

    def segments(self, band):
        return [(v0, v1, a + self.shift, b, c, d) for v0, v1, a, b, c, d in self.fit.segments(band)]


def reference_sweep(cases, fit, loop, folder, library, vdd):
    """The reference from 170 to 240 MHz in 2 MHz steps, judged with one count of tolerance.

    Outside band 15 at 0.3 V to band 0 at 0.9 V the error bit must rise, and where no band reaches
    even at the pump's rails lock must never be declared. Inside that range, with the best band at
    vmid within one count of 256, the loop must lock with no error. Elsewhere it must end locked or
    with the error bit, and with the error bit when the best band is more than three counts off.
    """
    low, high = fit.frequency(15, 0.3), fit.frequency(0, 0.9)
    floor, ceiling = fit.frequency(15, behavioural.HEADROOM), fit.frequency(0, vdd - behavioural.HEADROOM)
    for f_mhz in range(170, 242, 2):
        f_ref = f_mhz * 1e6
        target = 30 * f_ref
        count = target / TARGET_COUNT
        off = min(abs(fit.frequency(band, vdd / 2) - target) for band in fit.bands) / count
        name = f"sweep_{f_mhz}mhz"
        length = 2000 * period(f_ref)
        result = behavioural.run_loop(fit, loop, folder / name, length, host=host(f_ref), library=library,
                                      f_ref_mhz=f_mhz)
        error = pin_at(result, "error", length - 1e-9)
        locked = pin_at(result, "locked", length - 1e-9)
        ever_locked = rise_time(result, "locked") is not None
        if target < floor - count or target > ceiling + count:
            expected, passed = "error, never locked", error == 1 and not ever_locked
        elif target < low - count or target > high + count:
            expected, passed = "error", error == 1
        elif low + count <= target <= high - count and off <= 1:
            expected, passed = "locked, no error", locked == 1 and error == 0
        else:
            expected = "locked or error" + (", error" if off > 3 else "")
            passed = (locked == 1 or error == 1) and (off <= 3 or error == 1)
        cases.check(name, passed, f"expected {expected}, best band {off:.2f} counts off at vmid, locked {locked}, "
                                  f"error {error}, band {result['band'][-1][1]} at {length * 1e6:.1f} us")


def grid_sweep(cases, fit, loop, folder, library, vdd):
    """The band grid shifted across one step in eight increments: every case locks near vmid."""
    vmid = vdd / 2
    step = fit.frequency(7, vmid) - fit.frequency(8, vmid)
    for k in range(8):
        shifted = ShiftedFit(fit, -k * step / 8)
        result = behavioural.run_loop(shifted, loop, folder / f"grid_{k}", 38e-6, host=host(F_REF),
                                      library=library, f_ref_mhz=F_REF / 1e6)
        lock_checks(cases, f"grid_{k}", result, shifted, F_REF, vdd)


def main():
    args = arguments()
    corner = args.corner
    if args.folder:
        folder = args.folder
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic" / corner
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_values(corner)["vdd"]

    loop = behavioural.Loop(vdd=vdd)
    cases = Cases()

    # OSCILLATOR FIT AND LOGIC
    # The logic builds beside the settled-state search, which runs one simulation at a time.
    with ThreadPoolExecutor(max_workers=SHORT_JOBS if args.short else workers()) as pool:
        built = pool.submit(behavioural.cosim_library, folder / "logic")
        rows = tuning_rows(args.rows) if args.rows else coarse_rows(corner, folder / "tuning", pool)
        fit = model.OscillatorFit(rows)
        library = built.result()

        # CASES
        if args.short:
            run_short(cases, fit, loop, folder, library, vdd, pool)
        elif args.sweep == "reference":
            reference_sweep(cases, fit, loop, folder, library, vdd)
        elif args.sweep == "grid":
            grid_sweep(cases, fit, loop, folder, library, vdd)
        else:
            run_cases(cases, fit, loop, folder, library, vdd)

    spice.print_figures({
        "failures": sum(1 for _, passed, _ in cases.results if not passed),
        "cases": len(cases.results),
        "cpu_s": spice.cpu_seconds(),
    })


def workers(most=MOST_JOBS):
    """Runs at once, from the machine's idle cores, since in the sign-off's main batch other benches share
    it. The results do not depend on the number."""
    idle = (os.cpu_count() or 1) - os.getloadavg()[0]
    return max(2, min(most, int(idle)))


def run_cases(cases, fit, loop, folder, library, vdd):
    # Each case runs in its own folder, so several run at once.
    runs = [
        lambda: cold_start(cases, fit, loop, folder, library, vdd),
        lambda: aligned_then_stopped(cases, fit, loop, folder, library, vdd),
        lambda: alternating_capture(cases, fit, loop, folder, library, vdd),
        lambda: feedback_stopped_locked(cases, fit, loop, folder, library, vdd),
        lambda: feedback_stopped_search(cases, fit, loop, folder, library),
        lambda: held_off(cases, fit, loop, folder, library, vdd),
        lambda: monitor_tear(cases, fit, loop, folder, library, vdd),
        lambda: band_edge(cases, fit, loop, folder, library, vdd),
        lambda: two_counts_off(cases, fit, loop, folder, library, vdd),
        lambda: out_of_range(cases, fit, loop, folder, library, 170e6, 36e-6),
        lambda: out_of_range(cases, fit, loop, folder, library, 240e6, 30e-6),
    ]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        for job in [pool.submit(run) for run in runs]:
            job.result()


def run_short(cases, fit, loop, folder, library, vdd, pool):
    """Cold start and held_off_10mhz side by side: the logic must lock, and must not lock on the count alone."""
    runs = [
        lambda: cold_start(cases, fit, loop, folder, library, vdd),
        lambda: held_off(cases, fit, loop, folder, library, vdd),
    ]
    for job in [pool.submit(run) for run in runs]:
        job.result()


if __name__ == "__main__":
    spice.bench_main(main, "logic")
