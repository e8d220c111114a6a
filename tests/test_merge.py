# ------------------------------------------------------------------------------
# test_merge.py  Known answers of the finger merge
# ------------------------------------------------------------------------------

import os
import shutil

import pytest

from layout import merge

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "merge_fingers.spice")


def run(tmp_path, text=None):
    source = tmp_path / "extracted"
    target = tmp_path / "merged"
    source.mkdir()
    if text is None:
        shutil.copy(CASE, source / "fingers.spice")
    else:
        (source / "fingers.spice").write_text(text)
    status = merge.main(["merge.py", "--source", str(source), "--target", str(target), "fingers"])
    return status, target / "fingers.spice"


def elements(path):
    found = {}
    for line in path.read_text().splitlines():
        if line[:1] in ("X", "C"):
            fields = line.split()
            found[fields[0]] = fields
    return found


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


# ---- merged fingers ----------------------------------------------------------
def test_parallel_fingers_become_one(tmp_path):
    status, path = run(tmp_path)
    assert status == 0
    found = elements(path)
    assert "X1" not in found and "X2" not in found
    values = params(found["X0"])
    assert values["m"] == "3" and values["mult"] == "3"
    assert values["w"] == "2" and values["l"] == "0.5"
    # the unit's junctions: the mean over the three fingers
    assert float(values["ad"]) == pytest.approx((0.58 + 0.28 + 0.28) / 3, abs=1e-9)
    assert float(values["as"]) == pytest.approx((0.28 + 0.28 + 0.58) / 3, abs=1e-9)
    assert float(values["ps"]) == pytest.approx((2.28 + 2.28 + 4.58) / 3, abs=1e-9)


def test_swapped_fingers_merge(tmp_path):
    _, path = run(tmp_path)
    found = elements(path)
    assert "X4" not in found
    assert found["X3"][1:6] == ["b", "g", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    values = params(found["X3"])
    assert values["m"] == "2" and values["mult"] == "2"
    # X4's source is on b, so its as counts on b's side
    assert values["ad"] == "1.16" and values["as"] == "0.56"
    assert values["pd"] == "8.58" and values["ps"] == "4.28"


def test_other_gate_and_width_stay_apart(tmp_path):
    _, path = run(tmp_path)
    found = elements(path)
    for name in ("X5", "X6"):
        assert "m" not in params(found[name])
    with open(CASE) as f:
        original = next(line for line in f if line.startswith("X5"))
    assert found["X5"] == original.split()


def test_mim_units_stay_separate(tmp_path):
    _, path = run(tmp_path)
    found = elements(path)
    for name in ("X7", "X8"):
        assert found[name][1:4] == ["c", "a", "sky130_fd_pr__cap_mim_m3_1"]
        assert "m" not in params(found[name])


def test_wiring_capacitors_sum_exactly(tmp_path):
    _, path = run(tmp_path)
    found = elements(path)
    assert "C1" not in found
    assert found["C0"][1:] == ["a", "b", "3.3e-16"]
    assert found["C2"][1:] == ["a", "g", "4.7e-17"]
    assert found["C3"][1:] == ["c", "vss", "0.3f"]


def test_counts_are_printed(tmp_path, capsys):
    run(tmp_path)
    printed = capsys.readouterr().out
    assert "fingers: devices 9 -> 6 (MIM units 2), capacitors 4 -> 3" in printed
    assert "wiring 0.6770 fF -> 0.6770 fF" in printed


# ---- errors ------------------------------------------------------------------
def test_garbled_line_fails(tmp_path, capsys):
    with open(CASE) as f:
        text = f.read().replace("as=0.87 ps=6.58 w=3", "as=0.87 ps 6.58 w=3")
    status, path = run(tmp_path, text)
    assert status != 0
    assert not path.exists()
    assert "ps" in capsys.readouterr().err


def test_truncated_mosfet_fails(tmp_path):
    with open(CASE) as f:
        text = f.read().replace("X5  a   h   vss vss", "X5  a   h   vss")
    status, _ = run(tmp_path, text)
    assert status != 0


def test_empty_subckt_fails(tmp_path, capsys):
    status, _ = run(tmp_path, ".subckt fingers a b\n* nothing drawn\n.ends fingers\n")
    assert status != 0
    assert "empty" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    status = merge.main(["merge.py", "--source", str(tmp_path), "--target", str(tmp_path / "out"),
                         "absent"])
    assert status != 0
    assert "no extraction" in capsys.readouterr().err
