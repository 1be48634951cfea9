#!/usr/bin/env python3
# Layout picture of a drawn cell
"""Draws a GDS (by default the core's) into a PNG with the PDK's layer colours.

Run it with the Python that has the klayout module ($PYTHON_EXE), after 'make layout'.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "afe_core.gds"
PICTURE = ROOT / "doc" / "afe_core_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PIXELS = 900


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=PICTURE)
    arguments = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError:
        print("plot_layout: the klayout module is missing; run with $PYTHON_EXE", file=sys.stderr)
        return 1
    for path in (arguments.gds, LAYER_PROPERTIES):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    print(f"plot_layout: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), str(LAYER_PROPERTIES), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Size the picture to the cell's shape, with a small margin
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(PIXELS * 1.05 * box.height() / box.width()))
    view.save_image(str(arguments.output), PIXELS, height)
    print(f"plot_layout: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
