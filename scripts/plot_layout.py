#!/usr/bin/env python3
"""Renders doc/img/layout_ilfd.png from build/gds/ilfd.gds with the kit's layer colours.

    $PYTHON_EXE scripts/plot_layout.py [--gds build/gds/ilfd.gds] [--out doc/img/layout_ilfd.png]
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900


def render(gds, out, layer_props):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if layer_props:
        view.load_layer_props(str(layer_props))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"plot_layout.py: error: {gds} holds an empty top cell")
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(out), WIDTH, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the drawn ilfd to a PNG")
    parser.add_argument("--gds", default="build/gds/ilfd.gds")
    parser.add_argument("--out", default="doc/img/layout_ilfd.png")
    args = parser.parse_args(argv)
    gds = Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: error: no layout at {gds} (make layout writes it)")
    props = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not props.is_file():
        raise SystemExit(f"plot_layout.py: error: no layer properties at {props} (PDK_ROOT)")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    box = render(gds, args.out, props)
    print(f"plot_layout.py: wrote {args.out} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
