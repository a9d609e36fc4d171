#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GAP_UM = 20.0


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="one GDS a cell, drawn in this order from left to right")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    return parser.parse_args()


def combined(paths):
    """One layout holding each GDS's top cell, placed in a row."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("krivo_vco_drawn")
    x = 0.0
    for path in paths:
        if not Path(path).is_file():
            raise SystemExit(f"plot_layout: no file {path}")
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"plot_layout: {path} has {len(tops)} top cells, not one")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main():
    args = arguments()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not kit.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {kit}")
    layout = combined(args.gds)
    path = ROOT / "build" / "gds" / "krivo_vco_drawn.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(kit))
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    print(f"plot_layout: wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
