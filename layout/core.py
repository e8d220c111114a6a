#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Draws the first stage's cells, one GDS each
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

import cmp
import mdac_bsw
import mdac
import ota
import prims
import stage

# ---- cell modules ------------------------------------------------------------
# Each module draws one cell: draw(layout) returns its top cell, named as the module.
MODULES = [ota, mdac, cmp, stage, mdac_bsw]

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(module, folder):
    layout = prims.new_layout()
    top = module.draw(layout)
    if top.name != module.__name__:
        raise RuntimeError(f"{module.__name__}.draw returned the cell {top.name}")
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = os.path.join(folder, top.name + ".gds")
    layout.write(path, options)
    return path


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)

    # old files go first, so that a cell that fails to draw leaves none behind
    for module in MODULES:
        stale = os.path.join(folder, module.__name__ + ".gds")
        if os.path.exists(stale):
            os.remove(stale)

    for module in MODULES:
        print(f"wrote {write(module, folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
