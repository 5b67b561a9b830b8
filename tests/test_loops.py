# ------------------------------------------------------------------------------------------------
# test_loops.py: loop-gain arithmetic and the loops bench's wrapper
# ------------------------------------------------------------------------------------------------
"""Known-answer tests of benches/loopgain.inc on the analytic loops of tests/cases/loop_pm_*.sp, run
through ngspice, and checks that benches/loops_wrap.sp still matches rhowatt.spice and sits in the frame of benches/frame.sp.

The expected margins are derived in each case's comment from its component values, not by the script.
"""
import os
import re

import pytest

import spice_case

ROOT = spice_case.ROOT
CASES = spice_case.CASES
BENCHES = os.path.join(ROOT, "benches")


run_case = spice_case.run_case


# ---- known margins ------------------------------------------------------------------------------

def test_margin_plus20(tmp_path):
    rc, f, log = run_case("loop_pm_plus20.sp", tmp_path)
    assert rc == 0, log
    assert f["pm_a_deg"] == pytest.approx(20.0, abs=1.0)
    assert f["ugf_a_khz"] == pytest.approx(700.2, rel=0.01)
    assert f["t0_a_db"] == pytest.approx(100.33, abs=0.1)
    assert f["pm_min_deg"] == f["pm_a_deg"]


def test_margin_minus20_is_negative(tmp_path):
    # inside a subcircuit, as the channel's probes are; a wrapped reading would give +340
    rc, f, log = run_case("loop_pm_minus20.sp", tmp_path)
    assert rc == 0, log
    assert f["pm_b_deg"] == pytest.approx(-20.0, abs=1.0)
    assert f["ugf_b_khz"] == pytest.approx(1428.2, rel=0.01)
    assert f["pm_min_deg"] == f["pm_b_deg"]


@pytest.mark.parametrize("case, group, expected", [
    ("loop_pm_pair_ab.sp", "pm_pair_deg", -20.0),
    ("loop_pm_pair_ba.sp", "pm_sub_deg", 20.0),
])
def test_worst_margin_in_both_orders(tmp_path, case, group, expected):
    rc, f, log = run_case(case, tmp_path)
    assert rc == 0, log
    assert f["pm_a_deg"] == pytest.approx(20.0, abs=1.0)
    assert f["pm_b_deg"] == pytest.approx(-20.0, abs=1.0)
    assert f["pm_min_deg"] == pytest.approx(-20.0, abs=1.0)
    assert f[group] == pytest.approx(expected, abs=1.0)


# ---- operating points, tagged ------------------------------------------------------------------

@pytest.mark.parametrize("case", ["loop_pm_ops_ab.sp", "loop_pm_ops_ba.sp"])
def test_tagged_operating_points(tmp_path, case):
    # one deck, loopgain.inc included once per operating point with loop_tag _lo or _hi
    rc, f, log = run_case(case, tmp_path)
    assert rc == 0, log
    expected = {"a_lo": 40.0, "b_lo": -20.0, "a_hi": 20.0, "b_hi": 40.0}
    for loop, pm in expected.items():
        assert f["pm_%s_deg" % loop] == pytest.approx(pm, abs=1.0)
        assert f["left_%s_deg" % loop] == f["pm_%s_deg" % loop]
    assert f["ugf_a_lo_khz"] == pytest.approx(466.3, rel=0.01)
    assert f["t0_a_lo_db"] == pytest.approx(95.04, abs=0.1)
    assert f["pm_min_lo_deg"] == f["pm_b_lo_deg"]
    assert f["pm_min_hi_deg"] == f["pm_a_hi_deg"]
    assert f["pm_sub_lo_deg"] == f["pm_b_lo_deg"]
    assert f["pm_sub_hi_deg"] == f["pm_b_hi_deg"]
    for untagged in ("pm_a_deg", "pm_b_deg", "pm_min_deg", "pm_sub_deg"):
        assert untagged not in f


# ---- cases that must fail -----------------------------------------------------------------------

@pytest.mark.parametrize("case, absent, says", [
    ("loop_pm_negative.sp", "pm_a_deg", "not positive"),
    ("loop_pm_nocross.sp", "pm_a_deg", "never falls through 1"),
    ("loop_pm_noprobe.sp", "pm_c_deg", "gave no margin"),
])
def test_bad_loop_fails(tmp_path, case, absent, says):
    rc, f, log = run_case(case, tmp_path)
    assert rc != 0, log
    assert says in log
    assert absent not in f
    assert "pm_min_deg" not in f


# ---- the wrapper against the product and the frame ----------------------------------------------

def spice_lines(path):
    """Element and dot lines of a SPICE file, comments and blank lines dropped."""
    out = []
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line and not line.startswith("*"):
                out.append(line)
    return out


def subckt(lines, name):
    body, on = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            on = True
            body.append(words)
        elif on:
            body.append(words)
            if words[0].lower() == ".ends":
                return body
    raise AssertionError("no .subckt %s" % name)


# Driving port of each loop: instance and 1-based port position (the cells' symbols): rw_i0gen vo,
# rw_gm da and db, rw_core i3 (d3), rw_tia lbd, rw_mirror gd.
DRIVERS = {"xp_i0": ("xi0", 13), "xp_gmia": ("xgmi", 12), "xp_gmib": ("xgmi", 14),
           "xp_gmva": ("xgmv", 12), "xp_gmvb": ("xgmv", 14), "xp_s3": ("xcore", 5),
           "xp_tia": ("xtia", 12), "xp_mir": ("xmir", 10)}


def test_wrapper_is_the_product_with_probes():
    product = subckt(spice_lines(os.path.join(ROOT, "rhowatt.spice")), "rhowatt")
    wrapper = subckt(spice_lines(os.path.join(BENCHES, "loops_wrap.sp")), "rhowatt_loops")
    assert wrapper[0][2:] == product[0][2:], "pins differ"
    cells = {w[0]: w for w in product[1:-1]}
    probes = {w[0]: w for w in wrapper[1:-1] if w[-1] == "loop_probe"}
    copies = {w[0]: w for w in wrapper[1:-1] if w[-1] != "loop_probe"}
    assert sorted(copies) == sorted(cells), "instances differ"
    assert sorted(probes) == sorted(DRIVERS), "probes differ"

    # joining each probe's two nets must give the product's connectivity exactly
    same = {}
    for p in probes.values():
        assert len(p) == 4, p
        drv, rcv = p[1], p[2]
        assert drv not in same and rcv not in same, ("net on two probes", p)
        same[drv] = same[rcv] = rcv
    for name, words in cells.items():
        copy = copies[name]
        assert len(copy) == len(words), name
        for mine, theirs in zip(copy, words):
            assert same.get(mine, mine) == same.get(theirs, theirs), (name, mine, theirs)

    # each probe's + side is the cell's driving port, and every loop is really opened
    for probe, (inst, pos) in DRIVERS.items():
        drv, rcv = probes[probe][1], probes[probe][2]
        assert copies[inst][pos] == drv, (probe, copies[inst][pos], drv)
        assert drv != rcv, probe


def test_wrapper_frame_is_the_frame():
    frame = spice_lines(os.path.join(BENCHES, "frame.sp"))
    wrap = spice_lines(os.path.join(BENCHES, "loops_wrap.sp"))
    outside = []
    on = False
    for line in wrap:
        if line.lower().startswith(".subckt"):
            on = True
        elif line.lower().startswith(".ends"):
            on = False
        elif not on:
            outside.append(line)
    expected = []
    for line in frame:
        if line.lower().split() == [".include", "../rhowatt.spice"]:
            continue
        if line.split()[0].lower() == "xdut":
            line = re.sub(r"\brhowatt$", "rhowatt_loops", line)
        expected.append(line)
    assert outside == expected
    assert [".include", "application.sp"] in [line.lower().split() for line in outside]
