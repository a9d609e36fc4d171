#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from krivo import measure, spice

PERIOD = 5e-9
# The first feedback edge of the 1 ns lead case must come after the reset ends at 1.05 ns, or the
# detector starts a cycle late and reads that case as a 4 ns lag.
START = 2.5e-9
# Pulses of the first cycle after reset differ by up to 3 ps from the later ones, while the second and
# third agree within 0.05 ps at every corner, so the second is the one measured.
CYCLES = 2
EDGE = 30e-12
CLEAR = 1e-9
# Trapezoidal steps of at most 4.9 ps, with the sources' edges as breakpoints, put every pulse width
# within 0.3 ps of fixed 1.9 ps steps. A step that divides the source timing exactly (2 ps) once stalled
# ngspice on a breakpoint, hence not 5 ps.
STEP = 4.9e-12

# Phase error of the feedback against the reference; positive means the feedback lags
CASES = {"lag_1ns": 1e-9, "lead_1ns": -1e-9, "lag_100ps": 100e-12, "lead_100ps": -100e-12, "zero": 0.0}

# One input of the pump's NAND (up side) and NOR (down side) switch drivers
LOADS = {
    "up": ("w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
           "w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u"),
    "dn": ("w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u",
           "w=1.08u l=0.13u as=0.3672p ad=0.3672p ps=2.84u pd=2.84u"),
}


def clock(name, delay):
    """Pulse source with real edges, then two kit inverters as the driving gate.

    Only kit cells that the detector itself uses are in the netlist under sign-off, hence inv_1 twice.
    """
    return (f"v{name} {name}s 0 pulse(0 {{vdd}} {delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})\n"
            f"x{name}1 {name}i {name}s vdd 0 sg13g2_inv_1\n"
            f"x{name}2 {name} {name}i vdd 0 sg13g2_inv_1\n")


def instance(case, error):
    ref, fb = f"ref_{case}", f"fb_{case}"
    ports = f"{ref} {fb} rst clr up_{case} upb_{case} dn_{case} dnb_{case} wide_{case}"
    text = clock(ref, START) + clock(fb, START + error)
    text += f"xpfd_{case} {ports} vdd_{case} 0 pfd\nvdd_{case} vdd_{case} 0 {{vdd}}\n"

    # The pump's switch drivers as the load of each output: a NAND input on up and upb, a NOR input on dn
    # and dnb, each with about 100 um of line
    for net in ("up", "upb", "dn", "dnb"):
        node = f"{net}_{case}"
        pmos, nmos = LOADS[net[:2]]
        text += (f"xload_p_{node} load_{node} {node} vdd vdd sg13_lv_pmos {pmos}\n"
                 f"xload_n_{node} load_{node} {node} 0 0 sg13_lv_nmos {nmos}\n"
                 f"xwire_{node} {node} 0 cap_cmim w=2.6u l=2.6u\n")
    text += f"xsync_{case} sq_{case} sqb_{case} clk_logic wide_{case} vdd vdd 0 sg13g2_dfrbp_1\n"
    return text


def deck(corner, cases):
    stop = START + CYCLES * PERIOD + CLEAR
    text = "pfd bench\n" + spice.header(corner) + spice.netlist(["pfd"])
    text += "vvdd vdd 0 {vdd}\nvclk clk_logic 0 0\n"

    # Reset and clear during the first nanosecond, then clear again for the last one
    text += "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)\n"
    text += f"vclr clr 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0 {stop - CLEAR:.4g} 0 {stop - CLEAR + 50e-12:.4g} {{vdd}})\n"
    for case in cases:
        text += instance(case, CASES[case])

    # Complements and supply current only where the lock case uses them
    vectors = []
    for case in cases:
        vectors += [f"v(up_{case})", f"v(dn_{case})", f"v(wide_{case})", f"v(xpfd_{case}.resetb)"]
        if case == "zero":
            vectors += [f"v(upb_{case})", f"v(dnb_{case})", f"i(vdd_{case})"]
    vectors = " ".join(vectors)

    text += f"""
.options method=trap
.control
save {vectors}
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
set wr_singlescale
set wr_vecnames
wrdata waves.txt {vectors}
.endc
.end
"""
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.KNOWN))
    corner = parser.parse_args().corner
    folder = Path(__file__).resolve().parent.parent / "build" / "pump" / "pfd" / corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or folder)
    spice.run(deck(corner, list(CASES)), folder, "pfd")
    level = spice.corner_values(corner)["vdd"] / 2

    # Last reference cycle, so every case has left its start-up transient
    last = START + (CYCLES - 1) * PERIOD - 1.5e-9
    waves = spice.read_table(folder / "waves.txt")
    time = waves["time"]
    before_clear = np.searchsorted(time, START + CYCLES * PERIOD - 0.1e-9)
    for case in CASES:
        up = measure.pulse_width(time, waves[f"v(up_{case})"], level, last)
        dn = measure.pulse_width(time, waves[f"v(dn_{case})"], level, last)
        reset = measure.pulse_width(time, level * 2 - waves[f"v(xpfd_{case}.resetb)"], level, last)
        print(f"up_ps_{case} = {up * 1e12:.1f}")
        print(f"dn_ps_{case} = {dn * 1e12:.1f}")
        print(f"reset_ps_{case} = {reset * 1e12:.1f}")
        print(f"wide_{case} = {int(waves[f'v(wide_{case})'][before_clear] > level)}")
        print(f"cleared_{case} = {int(waves[f'v(wide_{case})'][-1] < level)}")
        if case == "zero":
            # Mean supply current of the detector over the last reference cycle, in lock
            supply = measure.average(time, -waves[f"i(vdd_{case})"], last, last + PERIOD)
            print(f"supply_ua = {supply * 1e6:.1f}")
            for name in ("up", "dn"):
                rise, fall = measure.complement_skew(time, waves[f"v({name}_{case})"], waves[f"v({name}b_{case})"],
                                                     level, last)
                print(f"{name}_skew_rise_ps = {rise * 1e12:.1f}")
                print(f"{name}_skew_fall_ps = {fall * 1e12:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
