# ------------------------------------------------------------------------------
# test_deck.py  Includes dropped or inlined by the deck composer
# ------------------------------------------------------------------------------

import pytest

from benches import deck

# ---- a deck on a flat extracted stage ----------------------------------------
DECK = """* test deck
.include $ROOT/ip/mdac.spice
.include $ROOT/ip/stage.spice
.include $ROOT/ip/link.spice
XL1 a b c d vss link
.end
"""

FLAT = """.subckt stage inp inn outp outn vdd vss
.ends stage
.subckt mdac inp inn vdd vss
.ends mdac
"""


def compose(tmp_path, netlist):
    path = tmp_path / "t.sp"
    path.write_text(DECK)
    return deck.compose(str(path), "* header\n", netlist)


def subckts(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_given_cells_dropped(tmp_path):
    names = subckts(compose(tmp_path, FLAT))
    # stage and mdac once each, from the netlist; link inlined from ip/
    assert names.count("stage") == 1
    assert names.count("mdac") == 1
    assert "link" in names
    # the schematic's mdac_bsw is not inlined beside a flat mdac
    assert "mdac_bsw" not in names


def test_ungiven_cells_inlined(tmp_path):
    netlist = ".subckt mdac inp inn vdd vss\n.ends mdac\n"
    names = subckts(compose(tmp_path, netlist))
    assert names.count("mdac") == 1
    assert "stage" in names
    assert "link" in names


def test_by_hand_inlines_all(tmp_path):
    names = subckts(compose(tmp_path, None))
    for name in ("mdac", "mdac_bsw", "mdac_tg", "stage", "link"):
        assert name in names


def test_missing_include_fails(tmp_path):
    path = tmp_path / "t.sp"
    path.write_text("* t\n.include $ROOT/ip/nosuch.spice\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.compose(str(path), "* header\n", FLAT)
