#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py  PNG pictures of the drawn cells in kit colours
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "layout")
TARGET = os.path.join(ROOT, "doc")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# ---- picture (um, pixels) ----------------------------------------------------
CELLS = ["ota", "mdac", "cmp"]
GAP = 12.0
MARGIN = 8.0
CAPTION = 8.0
WIDTH = 1200
OVERSAMPLING = 2


def read(name):
    path = os.path.join(SOURCE, name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"plot: there is no file {path}; run python3 layout/core.py first")
    layout = db.Layout()
    layout.read(path)
    return layout


def arrange(names):
    """The cells side by side on one baseline."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    placed = []
    x = 0.0
    for name in names:
        source = read(name)
        copy = layout.create_cell(name)
        copy.copy_tree(source.top_cell())
        box = copy.dbbox()
        shift = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(shift)))
        placed.append((name, box.moved(shift)))
        x += box.width() + GAP
    return layout, top, placed


def render(names, path):
    layout, top, placed = arrange(names)

    # view with the kit's colours, every level, no port labels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(LAYER_PROPERTIES, index, False)
    view.max_hier()

    # a caption under each cell: its name and size
    for name, box in placed:
        caption = lay.Annotation()
        caption.p1 = db.DPoint(box.left, box.bottom - CAPTION / 3)
        caption.p2 = db.DPoint(box.right, box.bottom - CAPTION / 3)
        caption.style = lay.Annotation.StyleArrowBoth
        caption.main_position = lay.Annotation.PositionCenter
        caption.main_xalign = lay.Annotation.AlignCenter
        caption.main_yalign = lay.Annotation.AlignTop
        caption.fmt = f"{name}  {box.width():.1f} x {box.height():.1f} um"
        view.insert_annotation(caption)

    # picture of the whole row, its height set by the row's aspect
    frame = top.dbbox().enlarged(MARGIN, MARGIN)
    frame = frame + db.DBox(frame.left, frame.bottom - CAPTION, frame.right, frame.bottom)
    height = int(round(WIDTH * frame.height() / frame.width()))
    view.save_image_with_options(path, WIDTH, height, 0, OVERSAMPLING, 0, frame, False)
    print(f"wrote {path} ({WIDTH} x {height} px, {os.path.getsize(path) // 1024} kB)")


def main():
    if not os.path.exists(LAYER_PROPERTIES):
        raise SystemExit(f"plot: there is no file {LAYER_PROPERTIES}")
    os.makedirs(TARGET, exist_ok=True)
    render(CELLS, os.path.join(TARGET, "layout_cells.png"))

    # the stage once it is drawn
    if os.path.exists(os.path.join(SOURCE, "stage.gds")):
        render(["stage"], os.path.join(TARGET, "layout_stage.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
