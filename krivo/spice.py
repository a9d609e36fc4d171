import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# Leaf blocks in the order a deck defines them; vco.sp and pll.sp only instantiate these.
LEAVES = ["coil", "vco_core", "cap_bank", "dynbias_amp", "bias", "pfd", "charge_pump", "loop_filter",
          "div2_cml", "cml2cmos", "div15_tspc", "div4_tspc", "buffer_cml"]
CELLS = [name for name in LEAVES if name != "coil"]
PARENTS = ["vco", "pll"]

# CORNERS
# The same pairing as the locked limits: slow with hot and low supply, fast with cold and high.
CORNERS = {
    "tt": {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt", "vdd": 1.2, "temp": 27},
    "ss": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "dio": "ss", "vdd": 1.14, "temp": 125},
    "ff": {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "dio": "ff", "vdd": 1.26, "temp": -40},
}

# CROSSINGS
# Outside CI: slow and cold, fast and hot at the low supply, and passives against the devices.
CROSSINGS = {
    "ss_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "dio": "ss", "vdd": 1.14, "temp": -40},
    "ff_hot_low": {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "dio": "ff", "vdd": 1.14, "temp": 125},
    "tt_wcs": {"mos": "tt", "res": "wcs", "cap": "wcs", "hbt": "wcs", "dio": "tt", "vdd": 1.2, "temp": 27},
    "tt_bcs": {"mos": "tt", "res": "bcs", "cap": "bcs", "hbt": "bcs", "dio": "tt", "vdd": 1.2, "temp": 27},
    "ss_bcs": {"mos": "ss", "res": "bcs", "cap": "bcs", "hbt": "bcs", "dio": "ss", "vdd": 1.14, "temp": 125},
    "ff_wcs": {"mos": "ff", "res": "wcs", "cap": "wcs", "hbt": "wcs", "dio": "ff", "vdd": 1.26, "temp": -40},
}
KNOWN = {**CORNERS, **CROSSINGS}


class SimulationError(RuntimeError):
    pass


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SimulationError(f"no SG13G2 ngspice models under {models}")
    return models


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_values(corner):
    """Supply and temperature of a corner, from signoff's environment when it set them."""
    if corner not in KNOWN:
        raise SimulationError(f"unknown corner {corner!r}")
    values = dict(KNOWN[corner])
    if os.environ.get("SIGNOFF_CORNER") == corner:
        values["vdd"] = float(os.environ["SIGNOFF_VDD"])
        values["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return values


def header(corner, vdd=None, temp=None):
    """Model cards, temperature and vdd: signoff's header when it runs the bench, else our own copy.

    vdd and temp move a corner's supply and temperature away from its own, for drift runs.
    """
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner and vdd is temp is None:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    values = corner_values(corner)
    values["vdd"] = values["vdd"] if vdd is None else vdd
    values["temp"] = values["temp"] if temp is None else temp
    models = pdk_models()
    lines = [f"* {corner}"]
    for library, key in [("cornerMOSlv", "mos"), ("cornerMOShv", "mos"), ("cornerRES", "res"),
                         ("cornerCAP", "cap"), ("cornerHBT", "hbt"), ("cornerDIO", "dio")]:
        section = f"mos_{values[key]}" if key == "mos" else f"{key}_{values[key]}"
        lines.append(f".lib {models / (library + '.lib')} {section}")
    lines += [f".temp {values['temp']}", f".param vdd={values['vdd']}", f".include {CIRCUITS / 'coil.sp'}"]
    return "\n".join(lines) + "\n"


def netlist(cells=None):
    """Leaf subcircuits: signoff's netlist when it runs the bench, else the committed files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    names = CELLS if cells is None else cells
    text = [(CIRCUITS / f"{name}.sp").read_text() for name in names]
    stdcells = pdk_models().parents[2] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if any(re.search(r"\bsg13g2_\w+", body) for body in text):
        text.insert(0, f".include {stdcells}\n")
    return "\n".join(text)


def subcircuits(text, names):
    """Only the named .subckt blocks of a netlist, in the order given, so that benches whose netlists hold
    different sets of cells write the same deck for the same measurement."""
    blocks = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\w+)\b.*?^\s*\.ends\b[^\n]*\n?", text, re.M | re.I | re.S):
        name = match.group(1).lower()
        if name in blocks:
            raise SimulationError(f"the netlist defines {name} twice")
        blocks[name] = match.group(0).rstrip("\n") + "\n"
    missing = [name for name in names if name.lower() not in blocks]
    if missing:
        raise SimulationError(f"the netlist has no subcircuit {', '.join(missing)}")
    return "".join(blocks[name.lower()] for name in names)


def parents(*names):
    return "\n".join(f".include {CIRCUITS / (name + '.sp')}" for name in names) + "\n"


def spiceinit(folder):
    """ngspice start-up file with the kit's OSDI models, one thread a run."""
    if os.environ.get("SPICE_USERINIT_DIR") and Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit").exists():
        return dict(os.environ)
    osdi = sorted((pdk_models().parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no OSDI models in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    # Runs in one folder start side by side, so the file is replaced whole and never read half written
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, folder / ".spiceinit")
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


# Singular-matrix and failed gmin-stepping warnings are left out: ngspice goes on to source stepping,
# and when that fails too the run ends with one of these lines.
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|undefined parameter|too (few|many) parameters|no such command|"
                    r"could not find a valid modelname", re.I | re.M)


def run(deck, folder, name="run"):
    """Run one ngspice deck in batch mode; any error line voids it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        # Waited for by os.wait4, so that the run's own CPU time is known: it goes to NAME.cpu, a record of
        # what the run cost that no bench reads back.
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = returncode = os.waitstatus_to_exitcode(status)
        (folder / f"{name}.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    text = log.read_text(errors="replace")
    bad = _ERROR.search(text)
    if returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {returncode}"
        raise SimulationError(f"{path}: {where}")
    return text


def cpu_seconds():
    """CPU time of this process and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_table(path):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path} is empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(log):
    """name = value lines of a .meas or print, as floats; failed measures are left out."""
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def print_figures(figures):
    """Figures as `name = number` lines, the form that sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_main(main, name):
    """Run a bench's main; a failed simulation or measurement ends it with exit status 1 and the reason."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
