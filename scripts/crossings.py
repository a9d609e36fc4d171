#!/usr/bin/env python3
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krivo import spice  # noqa: E402

# BENCHES
# The shortest bench of each block, and the figures the table shows with the bound each must hold.
# Bounds are the specification's rows where a row names the figure, else the block's working check.
BENCHES = {
    "bias": (["benches/bias.py"], {"startup_ok": (1, None), "icp_ua": (None, None), "icp_r1_v": (None, None)}),
    "pfd": (["benches/pfd.py"], {"wide_lead_1ns": (1, None), "wide_lag_1ns": (1, None),
                                 "wide_lead_100ps": (None, 0), "wide_lag_100ps": (None, 0)}),
    "charge_pump": (["benches/charge_pump.py"], {"en_low_ok": (1, None), "mismatch_pct_worst": (None, None),
                                                 "headroom_loss_pct": (None, None)}),
    "dividers": (["benches/dividers.py", "--skip-sweep"], {"ratio": (30, 30), "ratio4": (4, 4),
                                                         "delay_ps": (None, None)}),
    "core": (["benches/core.py"], {"f_high_ghz": (6.15, None), "amplitude_v": (None, None)}),
    "buffer": ("benches/buffer.sp", {"duty_pct": (47, 53), "swing_mv": (None, None)}),
}
SIGNOFF_KEYS = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def figures_of(text):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and " " not in name.strip():
            try:
                values[name.strip()] = float(number)
            except ValueError:
                continue
    return values


def deck_run(path, corner, folder):
    """A plain deck with the corner's header and the committed cells in place of signoff's."""
    title, _, body = (ROOT / path).read_text().partition("\n")
    deck = f"{title}\n{spice.header(corner)}{spice.netlist()}\n{body}"
    return spice.measures(spice.run(deck, folder, "deck"))


def run(bench, corner, folder):
    command, _ = BENCHES[bench]
    place = folder / corner / bench
    place.mkdir(parents=True, exist_ok=True)
    try:
        if isinstance(command, str):
            return deck_run(command, corner, place), ""
        env = {key: value for key, value in os.environ.items() if key not in SIGNOFF_KEYS}
        result = subprocess.run([sys.executable, *command, "--corner", corner], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        (place / "stdout.txt").write_text(result.stdout)
        (place / "stderr.txt").write_text(result.stderr)
        if result.returncode != 0:
            return {}, (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        return figures_of(result.stdout), ""
    except spice.SimulationError as error:
        return {}, str(error)


def judged(value, bounds):
    low, high = bounds
    if value is None:
        return "missing"
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return ""


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--crossings", default=",".join(spice.CROSSINGS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    args = parser.parse_args()
    crossings = [name for name in args.crossings.split(",") if name]
    benches = [name for name in args.benches.split(",") if name]
    for name in crossings:
        if name not in spice.CROSSINGS:
            raise SystemExit(f"crossings: no crossing {name}")
    for name in benches:
        if name not in BENCHES:
            raise SystemExit(f"crossings: no bench {name}")

    pairs = [(bench, corner) for corner in crossings for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(pairs, pool.map(lambda pair: run(*pair, args.folder), pairs)))

    rows, failed = [], 0
    for bench, corner in pairs:
        values, error = results[(bench, corner)]
        for figure, bounds in BENCHES[bench][1].items():
            value = values.get(figure)
            verdict = error and "failed" or judged(value, bounds)
            failed += verdict != ""
            rows.append({"crossing": corner, "bench": bench, "figure": figure,
                         "value": "" if value is None else f"{value:.6g}", "low": bounds[0], "high": bounds[1],
                         "verdict": verdict, "error": error})
    args.folder.mkdir(parents=True, exist_ok=True)
    with open(args.folder / "crossings.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['crossing']:<11} {row['bench']:<12} {row['figure']:<18} {row['value']:>10} {row['verdict']}"
              + (f" ({row['error']})" if row["error"] else ""))
    print(f"crossings: {failed} of {len(rows)} figures missed or failed; table in {args.folder / 'crossings.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
