# ==================================================================================================
# test_wireload.py: scripts/wireload.py on a two-cell case
# ==================================================================================================
import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wireload  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PAIR_WELL = (50.0, 30.0)        # drawn well nw of tw_pair: a 10 um x 5 um rectangle


def generate(tmp_path, monkeypatch, drawn=("tw_pair",), wells=True):
    """Lay the case out as the project is laid out, run the script, and parse what it wrote."""
    (tmp_path / "build" / "spice").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "wireload_amp.spice"), tmp_path / "build" / "spice" / "tw_amp.spice")
    shutil.copy(os.path.join(CASES, "wireload_pair.spice"), tmp_path / "build" / "spice" / "tw_pair.spice")
    shutil.copy(os.path.join(CASES, "wireload_top.spice"), tmp_path / "rhowatt.spice")
    if wells:
        monkeypatch.setitem(wireload.DRAWN_WELLS, "tw_pair", {"nw": PAIR_WELL})
    out = tmp_path / "wires.sp"
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["wireload.py", str(out), "--drawn", *drawn])
    wireload.main()
    caps, diodes, notes = {}, {}, []
    for line in out.read_text().splitlines():
        words = line.split()
        if words[0].startswith("Xw_"):
            assert words[2:4] == ["0", "cparasitic"], line
            caps[words[0]] = (words[1], float(words[4].removeprefix("c=").removesuffix("f")), line)
        elif words[0].startswith("Xnw_"):
            assert words[2:4] == ["0", "ddnwpsub"], line
            diodes[words[0]] = (words[1], words[4], words[5], line)
        else:
            notes.append(line)
    return caps, diodes, notes


# ---- the rule on nets of known terminal count ----------------------------------------------------
def test_inner_nets_carry_their_terminals(tmp_path, monkeypatch):
    caps, _, _ = generate(tmp_path, monkeypatch)
    assert caps["Xw_xa_tail"][:2] == ("xdut.xa.tail", 2 + 3 * 3)
    assert caps["Xw_xa_mid"][:2] == ("xdut.xa.mid", 2 + 3 * 5)
    assert sorted(k for k in caps if k.startswith("Xw_xa_")) == ["Xw_xa_mid", "Xw_xa_tail"]


def test_route_only_between_instances_or_to_a_pin(tmp_path, monkeypatch):
    caps, _, _ = generate(tmp_path, monkeypatch)
    assert caps["Xw_top_n1"][:2] == ("xdut.n1", 2 + 20 + 3 * 3)       # joins xa and the drawn xp
    assert caps["Xw_top_inp"][:2] == ("inp", 2 + 20 + 3 * 2)          # pins by their bench names
    assert caps["Xw_top_bias"][:2] == ("bias", 2 + 20 + 3 * 1)
    assert caps["Xw_top_out"][:2] == ("out", 2 + 20)                  # a pin on the drawn cell: route only
    assert caps["Xw_top_fab"][:2] == ("xdut.fab", 2 + 3 * 2)          # undrawn port pair: no route
    assert caps["Xw_top_fab"][2].endswith("$ port pair of xa")


def test_drawn_cell_keeps_only_its_wells(tmp_path, monkeypatch):
    caps, diodes, notes = generate(tmp_path, monkeypatch)
    assert not [k for k in caps if k.startswith("Xw_xp_")]
    assert "Xw_top_pg" not in caps
    assert "* pg: port pair of drawn xp, in its extraction" in notes
    assert "* ---- xp (tw_pair) drawn: wells only" in notes
    assert diodes["Xnw_xp_nw"][:3] == ("xdut.xp.nw", "w=10.00u", "l=5.00u")


def test_undrawn_pair_gets_its_wiring(tmp_path, monkeypatch):
    caps, diodes, _ = generate(tmp_path, monkeypatch, drawn=())
    assert caps["Xw_top_n1"][:2] == ("xdut.n1", 2 + 20 + 3 * 6)       # both cells' terminals
    assert caps["Xw_top_out"][:2] == ("out", 2 + 20 + 3 * 1)
    assert caps["Xw_top_pg"][:2] == ("xdut.pg", 2 + 3 * 5)
    assert caps["Xw_top_pg"][2].endswith("$ port pair of xp")
    # P1 alone: (2 + 2) x (1 + 2*0.9 + 2) um
    side = math.sqrt(4 * 4.8)
    assert diodes["Xnw_xp_nw"][:3] == ("xdut.xp.nw", f"w={side:.2f}u", f"l={side:.2f}u")


# ---- floating wells ------------------------------------------------------------------------------
def test_floating_well_from_its_devices(tmp_path, monkeypatch):
    _, diodes, _ = generate(tmp_path, monkeypatch)
    # M1: ng=2 of 2 um, (2 + 2) x (2*1 + 3*0.9 + 2); M2: (4 + 2) x (1 + 2*0.9 + 2)
    area = 4 * 6.7 + 6 * 4.8
    side = math.sqrt(area)
    node, w, l, line = diodes["Xnw_xa_tail"]
    assert (node, w, l) == ("xdut.xa.tail", f"w={side:.2f}u", f"l={side:.2f}u")
    assert line.endswith("$ 2 devices, 56 um2")
    assert sorted(diodes) == ["Xnw_xa_tail", "Xnw_xp_nw"]             # M3's well is on vdd


# ---- what must fail ------------------------------------------------------------------------------
def test_missing_netlist_folder_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "wireload_top.spice"), tmp_path / "rhowatt.spice")
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["wireload.py", str(tmp_path / "wires.sp")])
    with pytest.raises(SystemExit) as stop:
        wireload.main()
    assert "no netlists" in str(stop.value.code)
    assert not (tmp_path / "wires.sp").exists()


def test_drawn_cell_without_its_wells_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(wireload.DRAWN_WELLS, "tw_pair", raising=False)
    with pytest.raises(SystemExit) as stop:
        generate(tmp_path, monkeypatch, wells=False)
    assert "DRAWN_WELLS" in str(stop.value.code)
