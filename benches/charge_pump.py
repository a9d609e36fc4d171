#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from krivo import measure, spice

IREF = 20e-6
NOMINAL_CODE = 4
VCTRL = [0.3, 0.6, 0.9]
PERIOD = 5e-9
CYCLES = 8
EDGE = 30e-12

# Up and down pulses of the detector's reset width at typical, as in lock
LOCK_PULSE = 480e-12

# Static states of up, upb, dn, dnb and en for the DC deck
STATES = {"up": (1, 0, 0, 1, 1), "dn": (0, 1, 1, 0, 1), "idle": (0, 1, 0, 1, 1), "off": (1, 0, 0, 1, 0)}


def driver(net, source):
    """About the output resistance of the detector's final inverter."""
    return f"r{net} {source} {net} 1k\n"


def code_sources(code):
    return "".join(f"vicp{bit} icp{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(3))


def pump(name, vctrl_node):
    text = f"iiref_{name} vdd iref_{name} {IREF}\n"
    text += (f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} {vctrl_node} icp0 icp1 icp2 "
             f"iref_{name} en_{name} vdd_{name} 0 charge_pump\n")
    text += f"vdd_{name} vdd_{name} 0 {{vdd}}\n"
    return text


def dc_deck(corner):
    text = "charge pump dc bench\n" + spice.header(corner) + spice.netlist(["charge_pump"])
    text += "vvdd vdd 0 {vdd}\nvc vc 0 0.6\n" + code_sources(NOMINAL_CODE)
    for name, levels in STATES.items():
        for net, level in zip(["up", "upb", "dn", "dnb", "en"], levels):
            text += f"v{net}s_{name} {net}s_{name} 0 {{vdd*{level}}}\n" + driver(f"{net}_{name}", f"{net}s_{name}")
        text += f"vm_{name} vc vctrl_{name} 0\n" + pump(name, f"vctrl_{name}")

    control = ""
    for vctrl in VCTRL:
        tag = f"{int(round(vctrl * 10))}"
        control += f"alter vc dc={vctrl}\nop\n"
        control += f"let icp_up_{tag} = -i(vm_up)\nlet icp_dn_{tag} = i(vm_dn)\n"
        control += f"let idle_{tag} = -i(vm_idle)\nlet off_{tag} = -i(vm_off)\nlet supply_{tag} = -i(vdd_idle)\n"
        control += f"print icp_up_{tag} icp_dn_{tag} idle_{tag} off_{tag} supply_{tag}\n"
    control += "alter vc dc=0.6\n"
    for code in range(8):
        for bit in range(3):
            control += f"alter vicp{bit} dc={spice.corner_values(corner)['vdd'] * ((code >> bit) & 1)}\n"
        control += f"op\nlet code_up_{code} = -i(vm_up)\nlet code_dn_{code} = i(vm_dn)\n"
        control += f"print code_up_{code} code_dn_{code}\n"
    text += f".control\n{control}.endc\n.end\n"
    return text


def pulse(name, high, delay):
    low, top = ("0", "{vdd}") if high else ("{vdd}", "0")
    return f"v{name} {name}s 0 pulse({low} {top} {delay} {EDGE} {EDGE} {LOCK_PULSE - EDGE} {PERIOD})\n"


def lock_deck(corner):
    text = "charge pump lock bench\n" + spice.header(corner) + spice.netlist(["charge_pump"])
    text += "vvdd vdd 0 {vdd}\nven en 0 {vdd}\n" + code_sources(NOMINAL_CODE)
    inputs = [("up", True), ("upb", False), ("dn", True), ("dnb", False)]
    text += "".join(pulse(net, high, 1e-9) for net, high in inputs)
    measures = ""
    for vctrl in VCTRL:
        name = f"{int(round(vctrl * 10))}"
        text += "".join(driver(f"{net}_{name}", f"{net}s") for net, _ in inputs)
        text += f"iiref_{name} vdd iref_{name} {IREF}\n"
        text += (f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} vctrl_{name} icp0 icp1 icp2 "
                 f"iref_{name} en vdd 0 charge_pump\n")
        text += f"vm_{name} vctrl_{name} 0 {vctrl}\n"
        start = 1e-9 + (CYCLES - 1) * PERIOD - 0.5e-9
        measures += f"meas tran charge_{name} integ i(vm_{name}) from={start:.4g} to={start + PERIOD:.4g}\n"
    stop = 1e-9 + CYCLES * PERIOD
    text += f"""
.options method=trap
.control
save {' '.join(f'i(vm_{int(round(v * 10))})' for v in VCTRL)}
tran 1.9p {stop:.4g} 0 1.9p
{measures}.endc
.end
"""
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    corner = parser.parse_args().corner
    folder = Path(__file__).resolve().parent.parent / "build" / "pump" / "charge_pump" / corner
    with ThreadPoolExecutor(max_workers=2) as pool:
        dc = pool.submit(spice.run, dc_deck(corner), folder, "dc")
        lock = pool.submit(spice.run, lock_deck(corner), folder, "lock")
        values = spice.measures(dc.result())
        values.update(spice.measures(lock.result()))

    worst = 0.0
    for vctrl in VCTRL:
        tag = f"{int(round(vctrl * 10))}"
        up, dn = values[f"icp_up_{tag}"], values[f"icp_dn_{tag}"]
        mismatch = measure.mismatch(up, dn)
        worst = max(worst, abs(mismatch))
        suffix = f"{vctrl:.1f}".replace(".", "p")
        print(f"icp_up_ua_{suffix} = {up * 1e6:.2f}")
        print(f"icp_dn_ua_{suffix} = {dn * 1e6:.2f}")
        print(f"mismatch_pct_{suffix} = {mismatch:.2f}")
        print(f"idle_na_{suffix} = {values[f'idle_{tag}'] * 1e9:.2f}")
        print(f"off_na_{suffix} = {values[f'off_{tag}'] * 1e9:.3f}")
        # Charge into vctrl over one lock cycle, positive when it charges the filter
        print(f"lock_charge_fc_{suffix} = {values[f'charge_{tag}'] * 1e15:.3f}")
    print(f"mismatch_pct_worst = {worst:.2f}")
    nominal = (values["icp_up_6"] + values["icp_dn_6"]) / 2
    print(f"lock_charge_ratio_pct = {100 * values['charge_6'] / (nominal * LOCK_PULSE):.2f}")
    for code in range(8):
        print(f"icp_code{code}_ua = {(values[f'code_up_{code}'] + values[f'code_dn_{code}']) * 0.5e6:.2f}")
    print(f"supply_ua = {values['supply_6'] * 1e6:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
