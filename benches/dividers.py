#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krivo import measure, spice  # noqa: E402

F_VCO = 6.0e9
AMPLITUDE = 0.40                  # tank amplitude a side
SOURCE_OHMS = 400                 # a side, twice the tank's own Rp/2
SWEEP_GHZ = [4.0, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 9.0, 10.0]
SWEEP_SETTLE = 3e-9               # left out before the check, for the coupling networks
SWEEP_CYCLES = 24                 # input cycles checked a sweep point
STEPS_FREQUENCY = 50
STEPS_TIMING = 200
RESET_RELEASE = 4e-9              # after the coupling networks settle
CHAIN_TIME = 25e-9                # five fb edges after the reset
BLOCKS = ["div2_cml", "cml2cmos", "div15_tspc", "div4_tspc"]


# DECKS

def cells(names):
    """Block netlists, with the kit's standard cells for the bench's own reset driver and flip-flop load."""
    text = spice.netlist(names)
    if not re.search(r"sg13g2_stdcell\.spice|\.subckt\s+sg13g2_dfrbp_1\b", text, re.I):
        library = spice.pdk_models().parents[2] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        text = f".include {library}\n" + text
    return text


def tank_sources(frequency):
    return f"""
* TANK DRIVE
vtankp srcp 0 dc {{vdd}} sin({{vdd}} {AMPLITUDE} {frequency:.6g} 0 0 0)
vtankn srcn 0 dc {{vdd}} sin({{vdd}} {AMPLITUDE} {frequency:.6g} 0 0 180)
rtankp srcp tankp {SOURCE_OHMS}
rtankn srcn tankn {SOURCE_OHMS}

* CML BIAS LINE, as the bias block makes it
ibias vddaux ibias 100u
xbias ibias ibias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vddaux vddaux 0 {{vdd}}
"""


# A noiseless divider and converter would sit at their balance points, where the TSPC loops see a clock
# at mid-supply and the operating point fails. Both start tipped instead.
START = ".ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd-0.3} v(xc2c.bn)={vdd} v(xc2c.bp)=0\n"


def sweep_deck(corner, frequency):
    period = 1.0 / frequency
    step = period / STEPS_FREQUENCY
    return f"""div2_cml and cml2cmos toggle check at {frequency / 1e9:.2f} GHz
{spice.header(corner)}
{spice.netlist(["div2_cml", "cml2cmos"])}
{tank_sources(frequency)}
vdddiv vdddiv 0 {{vdd}}
vddc2c vddc2c 0 {{vdd}}
xdiv2 tankp tankn divp divn ibias vdddiv 0 div2_cml
xc2c divp divn clk vddc2c 0 cml2cmos
xload clk 0 cap_cmim w=4u l=4u         $ 25 fF, divide-by-15 clock pins
{START}
.options method=trap
.tran {step:.4e} {SWEEP_SETTLE + SWEEP_CYCLES * period:.4e} 0 {step:.4e}
.save v(divp) v(divn) v(clk)
.control
run
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(divp) v(divn) v(clk)
.endc
.end
"""


def chain_deck(corner):
    step = 1.0 / F_VCO / STEPS_TIMING
    return f"""divider chain at {F_VCO / 1e9:.1f} GHz
{spice.header(corner)}
{cells(BLOCKS)}
{tank_sources(F_VCO)}

* SUPPLIES, one a block
vdddiv vdddiv 0 {{vdd}}
vddc2c vddc2c 0 {{vdd}}
vdd15 vdd15 0 {{vdd}}
vdd4 vdd4 0 {{vdd}}

* RESET, released {RESET_RELEASE * 1e9:.1f} ns in
vreset reset 0 pulse({{vdd}} 0 {RESET_RELEASE:.3e} 40p 40p 1 2)
xresetbuffer rstb reset vddaux 0 sg13g2_inv_1

* CHAIN
xdiv2 tankp tankn divp divn ibias vdddiv 0 div2_cml
xc2c divp divn clk vddc2c 0 cml2cmos
xdiv15 clk fb rstb vdd15 0 div15_tspc
xdiv4 fb fb4 rstb vdd4 0 div4_tspc
{START}
* LOADS
xpfd fbq fbqn fb fbqn vddaux vddaux 0 sg13g2_dfrbp_1   $ toggles, to prove the fb pulse clocks it
xfbroute fb 0 cap_cmim w=1.8u l=1.8u   $ 5 fF, 100 um route to the detector and the divide-by-4
xlogic fb4 0 cap_cmim w=3.6u l=3.6u    $ 20 fF of logic

.options method=trap
.tran {step:.4e} {CHAIN_TIME:.4e} 0 {step:.4e}
.save v(tankp) v(tankn) v(divp) v(divn) v(clk) v(fb) v(fb4) v(fbq) i(vtankp) i(vdddiv) i(vddc2c) i(vdd15) i(vdd4)
.control
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(tankp) v(tankn) v(divp) v(divn) v(clk) v(fb) v(fb4) v(fbq) i(vtankp) i(vdddiv) i(vddc2c) i(vdd15) i(vdd4)
.endc
.end
"""


# RUNS

def sweep(corner, folder, supply):
    divider, converter = {}, {}
    for gigahertz in SWEEP_GHZ:
        frequency = gigahertz * 1e9
        point = folder / f"sweep_{gigahertz:.1f}"
        spice.run(sweep_deck(corner, frequency), point, "sweep")
        table = spice.read_table(point / "sweep.txt")
        time = table["time"]
        divided = table["v(divp)"] - table["v(divn)"]
        divider[gigahertz] = measure.divides(time, divided, frequency, 2, SWEEP_SETTLE, -0.1, 0.1)
        converter[gigahertz] = measure.divides(time, table["v(clk)"], frequency, 2, SWEEP_SETTLE,
                                               0.2 * supply, 0.8 * supply)
    centre = F_VCO / 1e9
    return measure.passing_range(divider, centre), measure.passing_range(converter, centre)


def chain(corner, folder, supply):
    spice.run(chain_deck(corner), folder, "chain")
    table = spice.read_table(folder / "chain.txt")
    time = table["time"]
    tank = table["v(tankp)"] - table["v(tankn)"]
    divided = table["v(divp)"] - table["v(divn)"]
    low, high = 0.2 * supply, 0.8 * supply

    fb = measure.hysteresis_edges(time, table["v(fb)"], low, high)
    fb4 = measure.hysteresis_edges(time, table["v(fb4)"], low, high)
    flop = measure.hysteresis_edges(time, table["v(fbq)"], low, high)
    clock = measure.hysteresis_edges(time, table["v(clk)"], low, high)
    divider = measure.hysteresis_edges(time, divided, -0.1, 0.1)
    tank_rising = measure.hysteresis_edges(time, tank, -0.2, 0.2)
    tank_falling = measure.hysteresis_edges(time, tank, -0.2, 0.2, rising=False)
    if fb.size < 5 or fb4.size < 2:
        raise spice.SimulationError(f"chain gave {fb.size} fb and {fb4.size} fb4 edges")

    # The first fb edge comes on the first input edge after the reset and is left out.
    start, stop = fb[1], fb[-1]
    figures = {"ratio": measure.division_ratio(tank_rising, fb[1:]), "ratio4": measure.division_ratio(fb, fb4)}
    if flop.size < 2 or measure.division_ratio(fb, flop) != 2:
        raise spice.SimulationError("the kit flip-flop on fb does not toggle on every fb edge")

    # Trace each fb edge back through the retiming clock and div2 to the tank edge that caused it.
    # The slave latch follows while inn is above inp, so its output moves after a falling tank crossing.
    delays, parts = [], []
    for edge in fb[1:]:
        clock_edge = measure.last_edge_before(clock, edge)
        divider_edge = measure.last_edge_before(divider, clock_edge)
        tank_edge = measure.last_edge_before(tank_falling, divider_edge)
        delays.append(edge - tank_edge)
        parts.append((divider_edge - tank_edge, clock_edge - divider_edge, edge - clock_edge))
    delays = np.array(delays)
    figures["delay_ps"] = float(np.mean(delays)) * 1e12
    figures["delay_spread_ps"] = float(np.ptp(delays)) * 1e12
    parts = np.mean(np.array(parts), axis=0) * 1e12
    figures["delay_div2_ps"], figures["delay_cml2cmos_ps"], figures["delay_div15_ps"] = parts

    # whole output periods of each block
    for block, source, first, last in [("div2_cml", "i(vdddiv)", start, stop), ("cml2cmos", "i(vddc2c)", start, stop),
                                       ("div15_tspc", "i(vdd15)", start, stop), ("div4_tspc", "i(vdd4)", fb4[0], fb4[-1])]:
        figures[f"power_{block}_mw"] = measure.power(time, table[source], supply, first, last) * 1e3

    # input capacitance a side from the fundamental of the tank current
    cycles = int((stop - start) * F_VCO) - 1
    current = -table["i(vtankp)"]
    voltage = measure.fundamental(time, table["v(tankp)"], F_VCO, start, cycles)
    admittance = measure.fundamental(time, current, F_VCO, start, cycles) / voltage
    figures["cin_ff"] = admittance.imag / (2 * np.pi * F_VCO) * 1e15
    return figures


def main():
    parser = argparse.ArgumentParser(description="div2_cml, cml2cmos, div15_tspc and div4_tspc at one corner")
    parser.add_argument("--corner", default=spice.corner_name(), choices=sorted(spice.KNOWN))
    parser.add_argument("--skip-sweep", action="store_true", help="chain only")
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "div" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    supply = spice.corner_values(corner)["vdd"]

    figures = chain(corner, folder / "chain", supply)
    if not arguments.skip_sweep:
        (figures["fmin_ghz"], figures["fmax_ghz"]), (low, high) = sweep(corner, folder, supply)
        figures["fmin_cml2cmos_ghz"], figures["fmax_cml2cmos_ghz"] = low, high
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "dividers")
