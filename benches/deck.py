# ------------------------------------------------------------------------------
# deck.py  Runnable ngspice decks for command benches
# ------------------------------------------------------------------------------

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# ---- corners by hand ---------------------------------------------------------
# as in signoff/adc.limits.toml: process, vdd, temperature, res and cap
HAND_CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_hot": ("ss", 1.7, 85, "high"),
    "ss_cold": ("ss", 1.7, -20, "high"),
    "ff_cold": ("ff", 1.9, -20, "low"),
}


class DeckError(Exception):
    pass


def hand_header(corner):
    """Stand-in for $SIGNOFF_HEADER: the kit files signoff loads at a corner, no mismatch."""
    if corner not in HAND_CORNERS:
        raise DeckError(f"unknown corner {corner!r}")
    process, vdd, temp, rc = HAND_CORNERS[corner]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    rcp = {"typical": "nom", "high": "high", "low": "low"}[rc]
    rescap = f"res_{rc}__cap_{rc}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rcp}.spice",
             f"continuous/parameters_cap_{rcp}.spice"]
    files += [f"continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* by hand at {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(kit, f)}" for f in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd


# ---- composition -------------------------------------------------------------
def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise DeckError(f"cannot read {path}: {e}") from e


def _kit_subckts():
    text = _read(KIT_CELLS)
    cells = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text, re.M | re.S | re.I):
        cells[m.group(1).lower()] = m.group(0)
    return cells


def compose(deck_path, header_text, netlist_text=None):
    """Models, cells and the deck's own lines; with netlist_text None every include is inlined."""
    deck = _read(deck_path).replace("$ROOT", ROOT)
    lines = deck.splitlines()
    title, body = lines[0], lines[1:]
    out_body = []
    inlined = []
    given = {n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", netlist_text or "", re.M | re.I)}
    # an include whose cell signoff's netlist defines is dropped (an extracted cell is flat),
    # the others are inlined
    for line in body:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not m:
            out_body.append(line)
            continue
        path = m.group(1).strip("'\"")
        name = os.path.splitext(os.path.basename(path))[0]
        if name.lower() in given:
            continue                      # signoff's netlist carries this cell
        inlined.append(f"* --- {os.path.relpath(path, ROOT)} ---\n" + _read(path))
    cells_text = (netlist_text or "") + "\n" + "\n".join(inlined)

    # kit cells that the inlined levels use but the cell netlist lacks
    defined = {n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", cells_text, re.M | re.I)}
    used = {n.lower() for n in re.findall(r"\b(sky130_fd_sc_hd__\w+)", cells_text + "\n".join(out_body))}
    missing = sorted(used - defined)
    kit = _kit_subckts() if missing else {}
    extra = []
    for name in missing:
        if name not in kit:
            raise DeckError(f"kit cell {name} not found in {KIT_CELLS}")
        extra.append(kit[name])
    return "\n".join([title, header_text, cells_text, "* --- kit cells ---", *extra, *out_body]) + "\n"
