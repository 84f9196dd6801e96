#!/usr/bin/env python3
"""A PNG of a drawn block from its GDS, in the kit's KLayout layer colours (KLayout's Python: run with the
machine's $PYTHON_EXE, which has the klayout module).

    $PYTHON_EXE tools/layout_png.py build/dco.gds docs/plots/layout_dco.png [WIDTH_PX]

Shows every layer of the whole hierarchy, the top cell fitted to the picture. Exits non-zero if the GDS
is missing or has no top cell."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        print("usage: layout_png.py GDS PNG [WIDTH_PX]", file=sys.stderr)
        return 2
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    if not os.path.isfile(gds):
        print(f"layout_png: no {gds}", file=sys.stderr)
        return 1
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    top = view.active_cellview().layout().top_cells()
    if len(top) != 1:
        print(f"layout_png: {gds} has {len(top)} top cells, not one", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    box = top[0].dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"layout_png: {png} ({width} x {height} px), {top[0].name} {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
