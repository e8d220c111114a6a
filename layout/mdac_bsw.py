#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mdac_bsw.py  Sampling switch alone, for its on-resistance benches
# ------------------------------------------------------------------------------

import klayout.db as db

import mdac
import prims

NAME = "mdac_bsw"

# ---- drawing -----------------------------------------------------------------
# the MDAC's 16 um switch cell, placed once, its ports labelled where they leave
# the block: vss on the ring's met1, the others on their met2 tracks
WMS = 16
PORT_LAYER = {"vss": "met1"}


def draw(layout):
    block = mdac.draw_bsw(layout, WMS)
    cell = layout.create_cell(NAME)
    cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans()))
    for net, (x, y) in block.ports.items():
        prims.label(cell, PORT_LAYER.get(net, "met2"), db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1), net)
    return cell
