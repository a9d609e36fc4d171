import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from krivo import spice

ROOT = Path(__file__).resolve().parent.parent
VERILOG_A = ROOT / "benches" / "behavioural" / "oscillator.va"
RTL = ROOT / "rtl"
COSIM = RTL / "cosim" / "krivo_cosim.sv"

F_VCO = 6.0e9
F_REF = 200e6
T_LOGIC = 4 / F_REF
HEADROOM = 0.05     # the pump's current falls to zero this far from either rail
BANDS = range(16)

# Bit positions of the wrapper's two vectors, least significant first.
INPUTS = ["clk_logic", "clk_fb4", "rst_n", "wide", "addr0", "addr1", "addr2", "addr3",
          *(f"wdata{k}" for k in range(8)), "wr"]
OUTPUTS = [*(f"rdata{k}" for k in range(8)), "bias_en", "band0", "band1", "band2", "band3",
           "icp0", "icp1", "icp2", "hold", "cp_en", "pfd_rst", "wide_clr", "locked", "lost", "error"]
HOST = ["rst_n", "addr0", "addr1", "addr2", "addr3", *(f"wdata{k}" for k in range(8)), "wr", "fb4_run"]


# OSCILLATOR

def osdi(folder):
    """Compile the oscillator and clock models into folder; returns the .osdi path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise spice.SimulationError("openvaf is not installed")
    target = folder / "oscillator.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed on {VERILOG_A.name}: {result.stdout}{result.stderr}")
    return target


def _number(value):
    return f"{value:.12g}" if value >= 0 else f"({value:.12g})"


def band_expression(fit, band, node):
    """Frequency of one band in GHz as an ngspice expression of node, linear beyond the swept ends."""
    pieces = fit.segments(band)
    if not pieces:
        raise ValueError(f"band {band} has no spline pieces")
    for v0, v1, a, b, c, d in pieces:
        if not all(math.isfinite(x) for x in (v0, v1, a, b, c, d)) or v1 <= v0:
            raise ValueError(f"band {band} has a bad piece {(v0, v1, a, b, c, d)}")

    def cubic(v0, a, b, c, d):
        u = f"({node}-{_number(v0)})"
        return (f"({_number(a / 1e9)}+{u}*({_number(b / 1e9)}+{u}*({_number(c / 1e9)}"
                f"+{u}*{_number(d / 1e9)})))")

    first, last = pieces[0], pieces[-1]
    low = f"({_number(first[2] / 1e9)}+({node}-{_number(first[0])})*{_number(first[3] / 1e9)})"
    h = last[1] - last[0]
    end_value = last[2] + h * (last[3] + h * (last[4] + h * last[5]))
    end_slope = last[3] + h * (2 * last[4] + 3 * h * last[5])
    high = f"({_number(end_value / 1e9)}+({node}-{_number(last[1])})*{_number(end_slope / 1e9)})"

    text = high
    for v0, v1, a, b, c, d in reversed(pieces):
        text = f"({node}<{_number(v1)}?{cubic(v0, a, b, c, d)}:{text})"
    return f"({node}<{_number(first[0])}?{low}:{text})"


def oscillator_subckt(fit, name="osc_model", trise=10e-12, bands=BANDS):
    """Subcircuit `name vctrl b0 b1 b2 b3 fb fb4 vdd vss` around the OpenVAF phase integrator.

    The band is read from the bits at half the supply, b3 the most significant. The deck must load
    the model from osdi(folder) with pre_osdi, run with uic and set v(x.phase) by .ic. vctrl and the
    bits are read against ground, so vss must be the deck's ground. A deck whose bits never leave one
    band may pass that band alone.
    """
    missing = [band for band in bands if band not in fit.bands]
    if missing or not bands:
        raise ValueError(f"the fit has no band {missing}")
    bits = "+".join(f"{1 << k}*(v(b{k})>v(vdd)/2)" for k in range(4))
    text = "0"
    for band in reversed(sorted(bands)):
        text = f"(v(code)<{band + 0.5}?{band_expression(fit, band, 'v(vctrl)')}:{text})"
    lines = [f".subckt {name} vctrl b0 b1 b2 b3 fb fb4 vdd vss",
             f"bcode code vss v={{{bits}}}",
             f"bfreq fghz vss v={{{text}}}",
             f"nosc fghz phase fb fb4 vdd vss {name}_va",
             f".model {name}_va krivo_osc trise={trise:g} fnom={F_VCO:g}",
             f".ends {name}"]
    return "\n".join(lines) + "\n"


def oscillator_frequency(fit, folder, band, vctrl, vdd=1.2, cycles=10, trise=10e-12):
    """(f from the fb period, f from the fb4 period) in Hz of the model alone at a fixed band and vctrl."""
    path = osdi(folder)
    bits = "\n".join(f"vb{k} b{k} 0 {vdd * ((band >> k) & 1):g}" for k in range(4))
    length = (4 * cycles + 6) * 30 / F_VCO * 1.2
    deck = (f"krivo oscillator alone\n{oscillator_subckt(fit, trise=trise)}"
            f"vsup vdd 0 {vdd:g}\nvc vctrl 0 {vctrl:g}\n{bits}\n"
            "xosc vctrl b0 b1 b2 b3 fb fb4 vdd 0 osc_model\ncfb fb 0 5f\ncfb4 fb4 0 5f\n"
            ".ic v(xosc.phase)=0\n"
            f".control\npre_osdi {path}\noption method=trap\nsave fb fb4\n"
            f"tran 1p {length:.6e} 0 1n uic\n"
            f"meas tran fb_first when v(fb)={vdd / 2:g} rise=2\n"
            f"meas tran fb_last when v(fb)={vdd / 2:g} rise={2 + 4 * cycles}\n"
            f"meas tran fb4_first when v(fb4)={vdd / 2:g} rise=2\n"
            f"meas tran fb4_last when v(fb4)={vdd / 2:g} rise={2 + cycles}\n"
            ".endc\n.end\n")
    found = spice.measures(spice.run(deck, folder, f"oscillator_{band}"))
    names = ("fb_first", "fb_last", "fb4_first", "fb4_last")
    if any(name not in found for name in names):
        raise spice.SimulationError(f"the oscillator at band {band} gave no fb or fb4 edges")
    return (30 * 4 * cycles / (found["fb_last"] - found["fb_first"]),
            120 * cycles / (found["fb4_last"] - found["fb4_first"]))


def phase_for(f_hz, delay):
    """Phase node value (cycles of fb4) whose first fb rising edge after t = 0 comes at delay."""
    cycles_fb = -delay * f_hz / 30
    return cycles_fb / 4


# LOGIC

def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not any(re.search(r"^\s*module\s+krivo_logic\b", path.read_text(), re.M) for path in sources):
        raise spice.SimulationError("no module krivo_logic in rtl/*.sv")
    return sources


def cosim_library(folder, sources=None):
    """Build the logic with its wrapper into folder by vlnggen; returns the shared library's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise spice.SimulationError("verilator is not installed")
    sources = rtl_sources() if sources is None else [Path(path).resolve() for path in sources]
    # vlnggen names its library after the first source that ends in .v, and with .sv sources only
    # it writes ".so", which is renamed here.
    built = folder / ".so"
    library = folder / "krivo_cosim.so"
    for path in (built, library):
        if path.exists():
            path.unlink()
    command = ["ngspice", "vlnggen", "--", "--top-module", "krivo_cosim", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", str(COSIM), *map(str, sources)]
    env = spice.spiceinit(folder)
    with open(folder / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                                timeout=900)
    if result.returncode != 0 or not built.exists():
        raise spice.SimulationError(f"vlnggen did not build the logic; see {folder / 'vlnggen.log'}")
    built.rename(library)
    return library


# LOOP

@dataclass
class Loop:
    """Behavioural detector, pump and filter, with the loop's tt targets as defaults."""
    icp: float = 550e-6            # charge a cycle per second of phase error at code 4, output free
    mismatch: float = 0.0          # (up - dn) / mean
    offset: float = -20e-12        # static phase error in lock, feedback minus reference
    reset_delay: float = 450e-12   # detector reset path, from AND of up and dn to the flip-flops
    window: float = 340e-12        # phase error that sets the wide flag
    r1: float = 3.75e3
    c1: float = 96e-12
    c2: float = 1.25e-12           # C2 and the pump's own output capacitance
    r_port: float = 1.2e3          # vctrl port, series R
    c_port: float = 1.38e-12       # vctrl port, C to ground
    r_vmid: float = 6e3
    r_hold: float = 2e3
    gate: float = 10e-12           # every digital gate and bridge in the detector
    logic_delay: float = 100e-12   # clock to output of the logic
    trise_fb: float = 10e-12
    trise_ref: float = 10e-12
    vdd: float = 1.2


@dataclass
class Host:
    """Scripted register port: writes and reads at given times, plus the reset and the fb4 gate."""
    reset_release: float = 31e-9
    period: float = T_LOGIC                        # clk_logic period, the length of a write strobe
    writes: list = field(default_factory=list)     # (time, addr, data)
    reads: list = field(default_factory=list)      # (time, addr)
    fb4_stops: list = field(default_factory=list)  # (stop, resume), resume None for never

    def events(self, length):
        """(time, {signal: level}) in time order, each write a one-cycle strobe and each read a held address."""
        events = [(0.0, {"rst_n": 0, "wr": 0, "fb4_run": 1, **_bits("addr", 0, 4), **_bits("wdata", 0, 8)}),
                  (self.reset_release, {"rst_n": 1})]
        for time, addr, data in self.writes:
            events.append((time, {"wr": 1, **_bits("addr", addr, 4), **_bits("wdata", data, 8)}))
            events.append((time + self.period, {"wr": 0}))
        for time, addr in self.reads:
            events.append((time, _bits("addr", addr, 4)))
        for stop, resume in self.fb4_stops:
            events.append((stop, {"fb4_run": 0}))
            if resume is not None:
                events.append((resume, {"fb4_run": 1}))
        events.sort(key=lambda event: event[0])
        times = [time for time, _ in events]
        if len(set(times)) != len(times):
            raise ValueError("two host events at the same time")
        if times[-1] >= length:
            raise ValueError(f"a host event at {times[-1]:.6e} s is past the run's end")
        return events


def _bits(name, value, width):
    if not 0 <= int(value) < 1 << width:
        raise ValueError(f"{name} {value} does not fit {width} bits")
    return {f"{name}{k}": (int(value) >> k) & 1 for k in range(width)}


def host_file(host, length):
    """d_source stimulus: every line holds the whole vector."""
    state = {}
    lines = ["* " + " ".join(HOST)]
    for time, changes in host.events(length):
        state.update(changes)
        lines.append(f"{time:.6e} " + " ".join(f"{state[name]}s" for name in HOST))
    return "\n".join(lines) + "\n"


def reference_pwl(f_mhz, steps, stop):
    """PWL of the reference frequency in MHz: steps are (time, MHz), each taking 1 ps."""
    points = [(0.0, f_mhz)]
    for time, value in sorted(steps):
        points += [(time, points[-1][1]), (time + 1e-12, value)]
    if stop is not None:
        points += [(stop, points[-1][1]), (stop + 1e-12, 0.0)]
    times = [time for time, _ in points]
    if any(b <= a for a, b in zip(times[1:], times[2:])):
        raise ValueError("reference steps overlap")
    return "pwl(" + " ".join(f"{t:.6e} {v:.9g}" for t, v in points) + ")"


def detector(loop):
    """XSPICE phase detector with its reset path, static offset and two-sided phase window."""
    extra_ref = max(loop.offset, 0.0)
    extra_fb = max(-loop.offset, 0.0)
    pulse = loop.reset_delay + 3 * loop.gate
    g = f"rise_delay={loop.gate:g} fall_delay={loop.gate:g}"
    return f"""
* DETECTOR
aref_p ref_d ref_p det_delay_ref
.model det_delay_ref d_buffer(rise_delay={loop.gate + extra_ref:g} fall_delay={loop.gate + extra_ref:g})
afb_p fb_d fb_q det_delay_fb
.model det_delay_fb d_buffer(rise_delay={loop.gate + extra_fb:g} fall_delay={loop.gate + extra_fb:g})
aone one det_one
.model det_one d_pullup
aup one ref_p ~one det_reset up_d upb_d det_ff
adn one fb_q ~one det_reset dn_d dnb_d det_ff
.model det_ff d_dff(clk_delay={loop.gate:g} set_delay={loop.gate:g} reset_delay={loop.gate:g} {g})
aboth [up_d dn_d] both_d det_and
.model det_and d_and({g})
areset_line both_d late_d det_reset_line
.model det_reset_line d_buffer(rise_delay={loop.reset_delay:g} fall_delay={loop.gate:g})
areset [late_d pfd_rst] det_reset det_or
.model det_or d_or({g})

* PHASE WINDOW
* Up is sampled a window plus a lock pulse after the reference edge, and dn as late after the
* feedback edge, so a phase error beyond the window of either sign is caught.
asample_ref ref_p ref_late det_sample
asample_fb fb_q fb_late det_sample
.model det_sample d_buffer(rise_delay={loop.window + pulse:g} fall_delay={loop.window + pulse:g})
awide_up up_d ref_late ~one ~one wide_up wide_upb det_ff
awide_dn dn_d fb_late ~one ~one wide_dn wide_dnb det_ff
awide_any [wide_up wide_dn] wide_any det_or
* The flag holds itself until clr, which wins over a new sample in the same instant.
awide_set [wide_any ~wide_clr] wide_set det_and
awide_hold wide one wide_set wide_clr wide wideb det_ff
"""


def pump_and_filter(loop):
    v = loop.vdd
    level = f"{v / 2:g}"
    headroom_up = f"min(1,max(0,({v - HEADROOM:g}-v(cp))/0.1))"
    headroom_dn = f"min(1,max(0,(v(cp)-{HEADROOM:g})/0.1))"
    code = "+".join(f"{1 << k}*(v(icp{k}_a)>{level})" for k in range(3))
    scale = f"({loop.icp:g}*(4+{code})/8*(v(cp_en_a)>{level}))"
    return f"""
* PUMP
* Up and dn pass dac bridges with the detector's edges, so each pulse carries its own charge. Four
* current units are always on and the icp code adds 1, 2 and 4 of them, as in the pump circuit.
aup_dac [up_d dn_d] [up_a dn_a] pump_dac
.model pump_dac dac_bridge(out_low=0 out_high={v:g} t_rise={loop.gate:g} t_fall={loop.gate:g})
bpump vss cp i={{{scale}*((1+{loop.mismatch / 2:g})*v(up_a)/{v:g}*{headroom_up}-(1-{loop.mismatch / 2:g})*v(dn_a)/{v:g}*{headroom_dn})}}

* FILTER AND VCTRL PORT
r1 cp zero {loop.r1:g}
c1 zero vss {loop.c1:g}
c2 cp vss {loop.c2:g}
rport cp vtune {loop.r_port:g}
cport vtune vss {loop.c_port:g}

* PRESET TO VMID
rvmid vmid_src vmid {loop.r_vmid:g}
vvmid vmid_src vss {v / 2:g}
shold zero vmid hold_a vss hold_switch
.model hold_switch sw(vt={v / 2:g} vh=0.05 ron={loop.r_hold:g} roff=1e12)
"""


def loop_deck(fit, loop, folder, length, f_ref_mhz=200.0, ref_steps=(), ref_stop=None, host=None,
              fixed=None, vctrl=None, phase_error=0.0, library=None, record_step=1e-9, start_band=8,
              ref_wobble=None):
    """Behavioural loop deck: the fitted oscillator, detector, pump, filter, reference and logic.

    With host the logic runs in d_cosim from library (built by cosim_library). Without it fixed
    gives the outputs that the logic would drive: {"band": code, "hold": 0 or 1, "cp_en": 0 or 1}.
    The loop starts with vctrl on every filter node and the feedback phase_error seconds behind
    the reference at the first reference edge (1 ns), with fb4 rising on that same edge.
    ref_wobble (peak MHz, modulation Hz) adds a sinusoidal frequency modulation to the reference.
    """
    folder = Path(folder)
    v = loop.vdd
    vctrl = v / 2 if vctrl is None else vctrl
    if (host is None) == (fixed is None):
        raise ValueError("give exactly one of host and fixed")

    # first reference edge at 1 ns, feedback phase_error later at the band's frequency there
    if fixed is not None:
        start_band = fixed["band"]
    f_start = fit.frequency(start_band, vctrl)
    ref_phase = -1e-9 * f_ref_mhz * 1e6
    osc_phase = phase_for(f_start, 1e-9 + phase_error)

    path = osdi(folder)
    lines = ["krivo behavioural loop", oscillator_subckt(fit, trise=loop.trise_fb),
             f"vsup vdd 0 {v:g}", "vss vss 0 0",
             "",
             "* REFERENCE AND OSCILLATOR",
             f"vfref fsteps 0 {reference_pwl(f_ref_mhz, ref_steps, ref_stop)}",
             "vwobble fmhz fsteps " + (f"sin(0 {ref_wobble[0]:g} {ref_wobble[1]:g})" if ref_wobble else "0"),
             "nref fmhz ref_phase ref vdd vss ref_clock",
             f".model ref_clock krivo_clock trise={loop.trise_ref:g} fnom={F_REF:g}",
             "cref ref vss 10f",
             "xosc vtune b0 b1 b2 b3 fb fb4 vdd vss osc_model",
             "cfb fb vss 5f", "cfb4 fb4 vss 5f",
             "",
             "* BRIDGES",
             "* One threshold, so no clock passes an unknown state on its way into the logic.",
             "aclocks [ref fb fb4] [ref_d fb_d fb4_raw] clock_adc",
             f".model clock_adc adc_bridge(in_low={v / 2:g} in_high={v / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
             "adiv ref_d clk_logic ref_divider",
             f".model ref_divider d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={loop.gate:g} "
             f"fall_delay={loop.gate:g})",
             detector(loop), pump_and_filter(loop)]

    outputs = ["band0", "band1", "band2", "band3", "icp0", "icp1", "icp2", "hold", "cp_en"]
    if host is not None:
        if library is None:
            raise ValueError("the logic needs its library")
        (folder / "host.txt").write_text(host_file(host, length))
        inputs = " ".join(reversed(INPUTS))
        outs = " ".join(reversed(OUTPUTS))
        lines += ["* LOGIC AND HOST",
                  "ahost [" + " ".join(HOST) + "] host_source",
                  '.model host_source d_source(input_file="host.txt")',
                  "afb4 [fb4_raw fb4_run] clk_fb4 fb4_gate",
                  f".model fb4_gate d_and(rise_delay={loop.gate:g} fall_delay={loop.gate:g})",
                  f"alogic [{inputs}] [{outs}] logic",
                  f'.model logic d_cosim(simulation="{Path(library).resolve()}" delay={loop.logic_delay:g})',
                  ""]
    else:
        values = {**_bits("band", fixed["band"], 4), **_bits("icp", fixed.get("icp", 4), 3),
                  "hold": fixed.get("hold", 0), "cp_en": fixed.get("cp_en", 1), "pfd_rst": 0, "wide_clr": 0}
        lines += ["* FIXED CONTROLS"]
        for name, value in values.items():
            lines.append(f"a{name}_fix {name} fixed_{'high' if value else 'low'}")
        lines += [".model fixed_high d_pullup", ".model fixed_low d_pulldown",
                  "aclk_fb4 fb4_raw clk_fb4 fb4_buffer",
                  f".model fb4_buffer d_buffer(rise_delay={loop.gate:g} fall_delay={loop.gate:g})",
                  ""]

    dac = " ".join(outputs)
    analog = " ".join(f"{name}_a" for name in outputs)
    lines += ["* CONTROLS TO THE ANALOG BLOCKS",
              f"acontrols [{dac}] [{analog}] control_dac",
              f".model control_dac dac_bridge(out_low=0 out_high={v:g} t_rise=50p t_fall=50p)",
              *(f"rload_{name} {name}_a vss 1meg" for name in outputs),
              "rb0 band0_a b0 1k", "rb1 band1_a b1 1k", "rb2 band2_a b2 1k", "rb3 band3_a b3 1k",
              "cb0 b0 vss 10f", "cb1 b1 vss 10f", "cb2 b2 vss 10f", "cb3 b3 vss 10f"]

    nodes = ["ref_d", "fb_d", "clk_logic", "clk_fb4", "up_d", "dn_d", "wide", "wide_clr", "pfd_rst",
             "band0", "band1", "band2", "band3", "icp0", "icp1", "icp2", "hold", "cp_en"]
    if host is not None:
        nodes += [f"rdata{k}" for k in range(8)] + ["locked", "lost", "error", "bias_en", "rst_n", "wr",
                                                    "addr0", "addr1", "addr2", "addr3"]
    ic = {"cp": vctrl, "zero": vctrl, "vtune": vctrl, "xosc.phase": osc_phase, "ref_phase": ref_phase,
          **{f"b{k}": v * ((start_band >> k) & 1) for k in range(4)}}
    lines += [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in ic.items()),
              ".control", f"pre_osdi {path}", "set wr_singlescale", "set wr_vecnames",
              "option method=trap klu", "set xtrtol=7", "save vtune",
              f"tran {record_step:g} {length:g} 0 {record_step:g} uic",
              f"eprvcd {' '.join(nodes)} > events.vcd",
              "linearize v(vtune)",
              "wrdata vtune.txt v(vtune)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RECORDS

def read_vcd(path):
    """{signal: (times in s, levels)} from ngspice's eprvcd; an unknown level is -1."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no event record {path}")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise ValueError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    codes = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\w+)\s+\$end", text))
    if not codes:
        raise ValueError(f"{path}: no signals")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ValueError(f"{path}: no end of definitions")
    changes = {name: ([], []) for name in codes.values()}
    time = None
    for token in body[1].split():
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                moment = int(token[1:]) * unit
            except ValueError:
                raise ValueError(f"{path}: bad time {token!r}") from None
            if time is not None and moment < time:
                raise ValueError(f"{path}: time goes back at {token}")
            time = moment
            continue
        level, code = token[0], token[1:]
        if level not in "01xXzZuU" or code not in codes:
            raise ValueError(f"{path}: bad change {token!r}")
        times, levels = changes[codes[code]]
        times.append(0.0 if time is None else time)
        levels.append(int(level) if level in "01" else -1)
    return {name: (np.array(times), np.array(levels)) for name, (times, levels) in changes.items()}


def rising_edges(record, name):
    times, levels = _signal(record, name)
    rise = (levels[1:] == 1) & (levels[:-1] != 1)
    return times[1:][rise]


def level_at(record, name, time):
    """Level of a signal at time (the last change at or before it)."""
    times, levels = _signal(record, name)
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise ValueError(f"{name} has no level before {time:.6e} s")
    return int(levels[index])


def first_rise(record, name, after=0.0):
    """Time at which the signal is first high at or after `after`, or None."""
    times, levels = _signal(record, name)
    if level_at(record, name, after) == 1:
        return float(after)
    later = times[(times > after) & (levels == 1)]
    return float(later[0]) if later.size else None


def word_at(record, prefix, width, time):
    """Unsigned value of prefix0..prefix{width-1} at time; an unknown bit is an error."""
    bits = [level_at(record, f"{prefix}{k}", time) for k in range(width)]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"{prefix} is unknown at {time:.6e} s")
    return sum(bit << k for k, bit in enumerate(bits))


def _signal(record, name):
    if name not in record:
        raise ValueError(f"no signal {name} in the record")
    return record[name]


def cycle_errors(ref_edges, fb_edges):
    """(t_ref, t_fb - t_ref) for each reference edge, with the nearest feedback edge.

    Reference edges more than half a reference period outside the feedback record are left out.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    for edges, name in ((ref, "reference"), (fb, "feedback")):
        if edges.ndim != 1 or edges.size < 2:
            raise ValueError(f"fewer than 2 {name} edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges are not finite and increasing")
    half = 0.5 * float(np.median(np.diff(ref)))
    inside = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if inside.size == 0:
        raise ValueError("the reference and feedback records do not overlap")
    index = np.clip(np.searchsorted(fb, inside), 1, fb.size - 1)
    before, after = fb[index - 1], fb[index]
    nearest = np.where(np.abs(inside - before) <= np.abs(after - inside), before, after)
    return inside, nearest - inside


def lock_time(times, errors, tolerance=25e-12, tail=16):
    """Time of the first cycle from which every error stays within tolerance of the final error.

    The final error is the mean of the last tail cycles; None when those tail cycles themselves
    spread beyond the tolerance, because the loop has then not settled by the end of the record.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise ValueError("times and errors differ in shape")
    if errors.size < tail:
        raise ValueError(f"{errors.size} cycles, at least {tail} are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(times))):
        raise ValueError("an error or time is not finite")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    final = float(np.mean(errors[-tail:]))
    if np.any(np.abs(errors[-tail:] - final) > tolerance):
        return None
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    index = int(outside[-1]) + 1 if outside.size else 0
    return float(times[index])


def changes(record, name):
    """[(time, level)] of a signal, its first level at time 0 included."""
    times, levels = _signal(record, name)
    return [(float(t), int(level)) for t, level in zip(times, levels)]


def band_changes(record):
    """[(time, code)] of the band pins, settled codes only (changes closer than 1 ns are merged)."""
    times = sorted({float(t) for k in range(4) for t in _signal(record, f"band{k}")[0]})
    found = []
    for time in times:
        code = word_at(record, "band", 4, time + 1e-9)
        if not found or found[-1][1] != code:
            found.append((time, code))
    return found


def run_loop(fit, loop, folder, length, host=None, library=None, **options):
    """Simulate one behavioural loop deck; returns its records.

    record holds every digital signal, cycles the reference edge times and their phase errors
    (feedback minus reference at the detector's bridges), pins the changes of locked, lost and
    error, band the codes driven, reads (time, addr, value) with each value sampled 0.4 of a logic
    period after its address is set, and vtune the control voltage at the oscillator on a 1 ns grid.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = loop_deck(fit, loop, folder, length, host=host, library=library, **options)
    spice.run(deck, folder, "loop")
    record = read_vcd(folder / "events.vcd")
    times, errors = cycle_errors(rising_edges(record, "ref_d"), rising_edges(record, "fb_d"))
    table = spice.read_table(folder / "vtune.txt")
    result = {"record": record, "cycles": (times, errors), "band": band_changes(record),
              "vtune": (table["time"], table["v(vtune)"]), "reads": [], "pins": {}}
    if host is not None:
        result["pins"] = {name: changes(record, name) for name in ("locked", "lost", "error")}
        result["reads"] = [(time, addr, word_at(record, "rdata", 8, time + 0.4 * host.period))
                           for time, addr in host.reads]
    return result
