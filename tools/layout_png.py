#!/usr/bin/env python3
"""Draws a GDS cell to a PNG with KLayout's Python module (run it with $PYTHON_EXE)."""

import argparse
import os
import sys

from source_commit import source_commit

WIDTH = 640
HEIGHT = 400
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                "sky130A.lyp")


def draw(gds, png, layer_properties=LAYER_PROPERTIES):
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise FileNotFoundError(f"no layout {gds}; make layout draws it")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    if os.path.isfile(layer_properties):
        view.load_layer_props(layer_properties, index, True)
    else:
        view.add_missing_layers()
    view.max_hier()

    # scale ruler under the cell, caption above it
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds} holds an empty top cell")
    gap = 0.08 * max(box.width(), box.height())
    frame = db.DBox(box.left - gap, box.bottom - 2.5 * gap, box.right + gap, box.top + 2.5 * gap)
    frame_width = max(frame.width(), frame.height() * WIDTH / HEIGHT)
    frame = db.DBox(frame.center().x - frame_width / 2, frame.bottom, frame.center().x + frame_width / 2, frame.top)

    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - gap)
    ruler.p2 = db.DPoint(box.right, box.bottom - gap)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = "$D um"
    view.insert_annotation(ruler)

    caption = lay.Annotation()
    corner = db.DPoint(frame.left + 0.02 * frame.width(), box.top + 1.5 * gap)
    caption.p1 = caption.p2 = corner
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.main_position = lay.Annotation.PositionP1
    caption.main_xalign = lay.Annotation.AlignLeft
    caption.fmt = (f"{top.name}, {box.width():.1f} um x {box.height():.1f} um\n"
                   f"drawn layout (make layout), commit {source_commit()}")
    view.insert_annotation(caption)
    view.zoom_box(frame)

    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise RuntimeError(f"KLayout wrote no image to {png}")
    return top.name, box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    arguments = parser.parse_args()

    os.makedirs(arguments.out, exist_ok=True)
    status = 0
    for gds in arguments.gds:
        png = os.path.join(arguments.out, os.path.splitext(os.path.basename(gds))[0] + "_layout.png")
        try:
            name, width, height = draw(gds, png)
        except (OSError, RuntimeError) as error:
            print(f"layout_png: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"layout_png: {gds} (cell {name}, {width:.1f} um x {height:.1f} um) -> {png}, "
              f"{os.path.getsize(png)} bytes")
    return status


if __name__ == "__main__":
    sys.exit(main())
