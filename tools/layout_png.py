"""PNG of a drawn layout with the kit's layer colours, for the datasheet and README.

Run by KLayout: klayout -zz -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png
Optional: -rd lyp=LAYERS.lyp (default the kit's), -rd width=PIXELS (default 900).
The picture shows every layer of the flattened top cell, cropped to its box.
"""

import os
import sys

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    params = globals()
    gds = params.get("gds")
    png = params.get("png")
    lyp = params.get("lyp", KIT_LYP)
    width = int(params.get("width", "900"))
    if not gds or not png:
        fail("give -rd gds=IN.gds -rd png=OUT.png")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            fail(f"{path} does not exist")

    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"top cell {top.name} is empty")

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no image written to {png}")
    print(f"layout_png: {top.name} {box.width():.2f} x {box.height():.2f} um to {png}")


main()
