#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krivo import spice  # noqa: E402

RUN_SCRIPT = ROOT / "flow" / "run.sh"
SLACK_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
GUARD_SECONDS = 5400   # only a guard against a hung tool, which fails the bench
UNCONSTRAINED_NS = 1e20   # OpenSTA's slack where no path is timed

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# CORNER REPORT
def sections(text):
    """Sections of flow/corner_report.tcl's report, by title; a repeated title is an error."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "krivo corner report":
        raise ValueError("not a corner report")
    found = {}
    title = None
    for line in lines[1:]:
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ValueError(f"section {title!r} appears twice")
            found[title] = []
        elif line.strip():
            if title is None:
                raise ValueError(f"line outside any section: {line!r}")
            found[title].append(line.strip())
    return found


def section(found, title):
    if title not in found:
        raise ValueError(f"no section {title!r} in the corner report")
    return found[title]


def worst_slacks(lines):
    """Setup and hold slack of one corner from report_worst_slack -max and -min."""
    slack = {}
    for line in lines:
        match = re.fullmatch(r"worst slack (max|min) " + NUMBER, line)
        if not match:
            raise ValueError(f"unexpected line in a slack section: {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slack:
            raise ValueError(f"two {kind} slacks in one corner")
        slack[kind] = float(match.group(2))
        if abs(slack[kind]) >= UNCONSTRAINED_NS:
            raise ValueError(f"{kind} slack of {slack[kind]:g} ns: no path is constrained")
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise ValueError(f"no {kind} slack in a slack section")
    return slack


def corner_slacks(found, corners=SLACK_CORNERS):
    return {corner: worst_slacks(section(found, f"slack {corner}")) for corner in corners}


def worst(slacks, kind):
    """The least slack of that kind over the corners, and the corner it comes from."""
    corner = min(slacks, key=lambda name: slacks[name][kind])
    return slacks[corner][kind], corner


def total_power_w(lines):
    """Total power in watts from report_power's table, checked against its own columns."""
    header = [line for line in lines if line.startswith("Group")]
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(header) != 1 or "Internal" not in header[0] or len(totals) != 1:
        raise ValueError("report_power has no single table with a Total row")
    match = re.fullmatch(r"Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+100\.0+%", totals[0])
    if not match:
        raise ValueError(f"unparsed Total row: {totals[0]!r}")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ValueError(f"power columns do not add up to the total: {totals[0]!r}")
    return total


def cell_figures(lines):
    patterns = {"core_area_um2": r"core area " + NUMBER + r" um\^2",
                "cell_area_um2": r"cell area " + NUMBER + r" um\^2",
                "cell_count": r"cells (\d+)",
                "flop_count": r"flip-flops (\d+)"}
    figures = {}
    for line in lines:
        for name, pattern in patterns.items():
            match = re.fullmatch(pattern, line)
            if match:
                if name in figures:
                    raise ValueError(f"{name} given twice")
                figures[name] = float(match.group(1))
                break
        else:
            raise ValueError(f"unexpected line in the cells section: {line!r}")
    missing = [name for name in patterns if name not in figures]
    if missing:
        raise ValueError(f"cells section lacks {', '.join(missing)}")
    if not 0 < figures["cell_area_um2"] <= figures["core_area_um2"]:
        raise ValueError("cell area is not within the core area")
    return figures


# DETAILED ROUTE
def route_violations(log):
    """Violations left after the detailed router's last iteration."""
    if "Complete detail routing" not in log:
        raise ValueError("the detailed-route log does not reach the end of routing")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise ValueError("no violation count in the detailed-route log")
    return int(counts[-1])


# CONSTRAINTS
def derates(sdc):
    """Early and late derates in the SDC that the final report read, as written by write_sdc."""
    found = {"early": [], "late": []}
    for line in sdc.splitlines():
        if line.startswith("set_timing_derate"):
            match = re.search(r"-(early|late)\b.*?\s" + NUMBER + r"\s*$", line)
            if not match:
                raise ValueError(f"unparsed derate: {line!r}")
            found[match.group(1)].append(float(match.group(2)))
    if not found["early"] or not found["late"]:
        raise ValueError("the final SDC lacks an early or a late derate")
    return max(found["early"]), min(found["late"])


# FLOW
def run_flow(folder):
    """Run flow/run.sh into a fresh folder; a failed step fails the bench."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = folder / "flow.log"
    start = time.monotonic()
    try:
        with open(log_path, "w") as log:
            result = subprocess.run([str(RUN_SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT,
                                    timeout=GUARD_SECONDS, cwd=ROOT)
    except subprocess.TimeoutExpired as timeout:
        raise spice.SimulationError("the flow did not finish") from timeout
    wall = time.monotonic() - start
    if result.returncode != 0:
        tail = "\n".join(log_path.read_text(errors="replace").splitlines()[-20:])
        raise spice.SimulationError(f"the flow exited with {result.returncode} ({log_path}):\n{tail}")
    return work, wall


def read(path):
    if not path.is_file():
        raise ValueError(f"missing flow output {path}")
    return path.read_text(errors="replace")


def measure(work):
    found = sections(read(work / "reports" / "6_krivo_corners.rpt"))
    slacks = corner_slacks(found)
    early, late = derates(read(work / "results" / "6_final.sdc"))
    if early > DERATE_EARLY or late < DERATE_LATE:
        raise ValueError(f"the final SDC derates by {early} early and {late} late")

    figures = {}
    figures["setup_slack_ns"], setup_corner = worst(slacks, "setup")
    figures["hold_slack_ns"], hold_corner = worst(slacks, "hold")
    for corner in SLACK_CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    figures["route_violations"] = route_violations(read(work / "logs" / "5_2_route.log"))
    figures["logic_power_mw"] = 1e3 * total_power_w(section(found, f"power {POWER_CORNER}"))
    figures.update(cell_figures(section(found, "cells")))
    return figures, setup_corner, hold_corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "flow"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work, wall = run_flow(folder)
    figures, setup_corner, hold_corner = measure(work)
    print(f"routed layout, extracted parasitics: worst setup at {setup_corner}, worst hold at {hold_corner}; "
          f"power at {POWER_CORNER} with OpenSTA's default activity")
    figures["flow_wall_s"] = wall
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "flow")
