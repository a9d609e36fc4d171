#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from krivo import extraction  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--names", nargs=2, metavar=("SCHEMATIC", "CELL"),
                        help="name the devices as in this schematic's subcircuit")
    args = parser.parse_args()
    source = Path(args.source)
    if not source.is_file():
        raise SystemExit(f"merge_fingers: no file {source}")
    text = source.read_text()
    merged = extraction.merge_parallel(text)
    if args.names:
        schematic, cell = args.names
        if not Path(schematic).is_file():
            raise SystemExit(f"merge_fingers: no file {schematic}")
        merged = extraction.schematic_names(merged, Path(schematic).read_text(), cell)
    Path(args.target).write_text(merged)
    print(f"merge_fingers: {args.target}: {extraction.device_count(text)} fingers into "
          f"{extraction.device_count(merged)} devices")


if __name__ == "__main__":
    main()
