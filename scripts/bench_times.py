#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_folders(out):
    """Every bench run of a signoff out folder: spec/BENCH/POINT and faults/NAME/.../spec/BENCH/POINT."""
    out = Path(out)
    if not (out / "spec").is_dir():
        raise ValueError(f"{out} holds no spec folder")
    found = []
    for command in sorted(out.glob("spec/*/*/command.log.cmd")) + sorted(out.glob("faults/*/**/spec/*/*/command.log.cmd")):
        folder = command.parent
        fault = folder.relative_to(out).parts[1] if folder.relative_to(out).parts[0] == "faults" else ""
        found.append((fault, folder.parent.name, folder.name, folder))
    if not found:
        raise ValueError(f"{out} holds no command bench run")
    return found


def cpu_of(log_text):
    """The last cpu_s figure that a bench printed, or None."""
    values = CPU.findall(log_text)
    return float(values[-1]) if values else None


def wall_of(folder):
    """Seconds from the command's start (its .cmd file) to the last file written below the folder."""
    start = (folder / "command.log.cmd").stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - start


def table(out):
    rows = []
    for fault, bench, point, folder in run_folders(out):
        log = folder / "command.log"
        cpu = cpu_of(log.read_text(errors="replace")) if log.exists() else None
        rows.append((fault, bench, point, cpu, wall_of(folder)))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="signoff's out folder, for example build/signoff/krivo")
    args = parser.parse_args()
    try:
        rows = table(args.out)
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("| Fault | Bench | Run | CPU (s) | Wall (min) |")
    print("|---|---|---|---|---|")
    for fault, bench, point, cpu, wall in rows:
        shown = "not printed" if cpu is None else f"{cpu:.0f}"
        print(f"| {fault or '-'} | {bench} | {point} | {shown} | {wall / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
