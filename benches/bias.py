#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from krivo import measure, spice

NOMINAL_CODE = 4
EN_RISE = 20e-9
STOP = 2e-6
SETTLED = 0.01
BIAS_PHASE = 1.28e-6
BANK_CODE = 8
OUTPUTS = ["vmid", "vref", "ib_cml", "ib_amp", "iref_cp", "iref_tail", "icp"]


def r1_copy():
    """The loop filter's R1 segments in series between nodes r1top and vss, with its own geometry."""
    body = (spice.CIRCUITS / "loop_filter.sp").read_text()
    segments = re.findall(r"^(xr1\w*)\s+\S+\s+\S+\s+\S+\s+rppd\s+([^;\n]*)", body, re.M)
    if not segments:
        raise spice.SimulationError("no R1 segments in loop_filter.sp")
    nodes = ["r1top"] + [f"r1n{index}" for index in range(1, len(segments))] + ["0"]
    return "".join(f"{name}copy {nodes[index]} {nodes[index + 1]} 0 rppd {size.strip()}\n"
                   for index, (name, size) in enumerate(segments))


def deck(corner):
    text = "bias bench\n" + spice.header(corner)
    text += spice.netlist(["bias", "charge_pump", "loop_filter", "vco_core", "cap_bank"])
    text += "vvdd vdd 0 {vdd}\nvbias vddb 0 {vdd}\n"
    # The DC value holds en high for the operating point; the transient starts it low.
    text += f"ven ens 0 dc {{vdd}} pwl(0 0 {EN_RISE} 0 {EN_RISE + 100e-12} {{vdd}})\nren ens en 1k\n"
    text += "xbias en ib_cml ib_amp iref_cp iref_tail vref vmid vddb 0 bias\n"

    # CML tails: one unit tail at 0.4 V is measured and the others (about 170 um of gate) are lumped
    text += "vcmltail cmltail 0 0.4\nxcmlunit cmltail ib_cml 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
    text += "xcmlload 0 ib_cml 0 0 sg13_lv_nmos w=170u l=0.5u ng=20 as=34.85p ad=32.3p ps=195.2u pd=177.6u\n"

    # Amplifier diode as drawn in its block, and the oscillator core itself with its tank held at vdd,
    # because the core's varactor bias returns its current into vmid. Each load sits behind an ammeter.
    # The core's hold follows the filter's, high as in the bias phase.
    text += "vamp ib_amp ampdiode 0\nxampdiode ampdiode ampdiode 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
    text += "vtail iref_tail taildiode 0\nvtankp tankp 0 {vdd}\nvtankn tankn 0 {vdd}\nvvb vb 0 0.7\n"
    text += "vcoremid coremid vmid 0\nxcore tankp tankn vctrl vb vcs taildiode coremid hold vdd 0 vco_core\n"

    # The bank's pull devices on vmid, at mid code
    text += "".join(f"vbank{bit} bank{bit} 0 {{vdd*{(BANK_CODE >> bit) & 1}}}\n" for bit in range(4))
    text += "vbankmid bankmid vmid 0\nxbank tankp tankn bank0 bank1 bank2 bank3 bankmid vdd 0 cap_bank\n"
    text += "xvrefload vref 0 cap_cmim w=3.7u l=3.7u\n"

    # The pump itself loads iref_cp and pumps up into vctrl held at vdd/2
    text += "vcp iref_cp cpin 0\n"
    text += "".join(f"vicp{bit} icp{bit} 0 {{vdd*{(NOMINAL_CODE >> bit) & 1}}}\n" for bit in range(3))
    text += "vup up 0 {vdd}\nvupb upb 0 0\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvpumpen pumpen 0 {vdd}\n"
    text += "vpump pumpout 0 {vdd/2}\n"
    text += "xcp up upb dn dnb pumpout icp0 icp1 icp2 cpin pumpen vdd 0 charge_pump\n"

    # Loop filter preset from vmid, and a copy of R1 measured at 1 V
    text += "vhold hold 0 {vdd}\nxlf vctrl hold vmid 0 loop_filter\n"
    text += "vr1 r1top 0 1\n" + r1_copy()

    probes = ("let vmid = v(vmid)\nlet vref = v(vref)\nlet ib_cml = -i(vcmltail)\nlet ib_amp = i(vamp)\n"
              "let vrmid = v(xbias.vrmid)\nlet iref_cp = i(vcp)\nlet iref_tail = i(vtail)\nlet icp = i(vpump)\nlet r1 = -1/i(vr1)\n"
              "let supply = -i(vbias)\nlet ib_cml_diode = @n.xbias.xcmldiode.nsg13_lv_nmos[ids]\n"
              "let vmid_error = v(vmid) - v(vddb)/2\nlet vmid_load = i(vcoremid)\nlet vmid_bank = i(vbankmid)\n"
              "let buffer_supply = abs(@n.xbias.xbufload1.nsg13_lv_pmos[ids]) + abs(@n.xbias.xbufload2.nsg13_lv_pmos[ids])"
              " + abs(@n.xbias.xbufpass.nsg13_lv_pmos[ids])\nlet buffer_source = abs(@n.xbias.xbufpass.nsg13_lv_pmos[ids])\n")
    # Gear, because trap keeps a step-to-step current circulating in capacitor loops closed through the supplies.
    # After a turn-on within one 1 ns step it held the amplifier diode's ammeter outside 1 % for microseconds.
    text += f"""
.options method=gear
.control
op
{probes}print {" ".join(OUTPUTS)} r1 supply vrmid
print ib_cml_diode
print vmid_error vmid_load vmid_bank buffer_supply buffer_source
alter ven dc=0
op
let off_supply = -i(vbias)
print off_supply
tran 1n {STOP:.4g} uic
{probes}set wr_singlescale
set wr_vecnames
wrdata startup.txt {" ".join(OUTPUTS)} v(vctrl)
.endc
.end
"""
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.KNOWN))
    corner = parser.parse_args().corner
    folder = (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
              else Path(__file__).resolve().parent.parent / "build" / "pump" / "bias" / corner)
    log = spice.run(deck(corner), folder, "bias")
    values = spice.measures(log)
    operating = ["r1", "supply", "ib_cml_diode", "off_supply", "vrmid", "vmid_error", "vmid_load", "vmid_bank",
                 "buffer_supply", "buffer_source"]
    missing = [name for name in OUTPUTS + operating if name not in values]
    if missing:
        raise spice.SimulationError(f"{folder}: no operating point for {missing}")

    print(f"vmid = {values['vmid']:.4f}")
    print(f"vref = {values['vref']:.4f}")
    print(f"vr_reference = {values['vrmid']:.4f}")
    # ib_cml is the current of the reference diode; the unit tail at 0.4 V shows what a CML tail gets.
    print(f"ib_cml_ua = {values['ib_cml_diode'] * 1e6:.2f}")
    print(f"ib_cml_tail_ua = {values['ib_cml'] * 1e6:.2f}")
    for name in ["ib_amp", "iref_cp", "iref_tail"]:
        print(f"{name}_ua = {values[name] * 1e6:.2f}")
    print(f"icp_ua = {values['icp'] * 1e6:.2f}")
    print(f"r1_kohm = {values['r1'] / 1e3:.3f}")
    print(f"icp_r1_v = {values['icp'] * values['r1']:.4f}")
    print(f"icp_r1_over_vmid = {values['icp'] * values['r1'] / values['vmid']:.4f}")
    print(f"icp_r1_over_half_vdd = {values['icp'] * values['r1'] / (spice.corner_values(corner)['vdd'] / 2):.4f}")
    print(f"supply_ua = {values['supply'] * 1e6:.1f}")
    print(f"vmid_error_mv = {values['vmid_error'] * 1e3:.3f}")
    print(f"vmid_load_ua = {values['vmid_load'] * 1e6:.2f}")
    print(f"vmid_bank_ua = {values['vmid_bank'] * 1e6:.4f}")
    print(f"vmid_buffer_ua = {values['buffer_supply'] * 1e6:.2f}")
    print(f"vmid_source_ua = {values['buffer_source'] * 1e6:.2f}")

    # Start-up from discharged nodes: each output must settle within 1 % of its operating point
    waves = spice.read_table(folder / "startup.txt")
    time = waves["time"] - EN_RISE
    slowest = 0.0
    preset = None
    for name in OUTPUTS + ["v(vctrl)"]:
        target = values["vmid"] if name == "v(vctrl)" else values[name]
        settled = measure.settle_time(time, waves[name], target, SETTLED * abs(target))
        label = "preset" if name == "v(vctrl)" else name
        print(f"{label}_settle_ns = {settled * 1e9:.1f}" if settled is not None else f"{label}_settle_ns = -1")
        slowest = max(slowest, settled if settled is not None else float("inf"))
        if name == "v(vctrl)":
            preset = settled
    print(f"startup_ok = {int(slowest < STOP - EN_RISE)}")
    print(f"preset_ok = {int(preset is not None and preset <= BIAS_PHASE)}")
    print(f"off_supply_na = {values['off_supply'] * 1e9:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "bias")
