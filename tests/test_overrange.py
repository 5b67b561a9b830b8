# ------------------------------------------------------------------------------------------------
# test_overrange.py: overrange sign and recovery arithmetic
# ------------------------------------------------------------------------------------------------
"""Known-answer tests of benches/overrange.inc on the synthetic responses of tests/cases/overrange_*.sp,
run through ngspice, and a check that those decks drive the bench's own x and y on its time base.

The expected figures are derived in each case's comment from its PWL corners, not by the script.
"""
import os
import re

import pytest

import spice_case

ROOT = spice_case.ROOT
CASES = spice_case.CASES
BENCH = os.path.join(ROOT, "benches", "overrange.sp")
SHAPES = ("x_yp", "x_yn", "y_xp", "y_xn")
RETURNS = ("same_x_yp_neg", "same_x_yp_pos", "same_x_yn_pos", "same_x_yn_neg",
           "same_y_xp_neg", "same_y_xp_pos", "same_y_xn_pos", "same_y_xn_neg")

# A recovery ends inside the output's 1 ns final step, so it reads up to 1 ns long. 20 ns still
# tells the end of the input's step from its start, 0.1 us earlier.
RECOVERY_TOL = 0.02


def run_case(name, tmp_path):
    return spice_case.run_case(name, tmp_path, timeout=300)


def measured(name, tmp_path):
    rc, f, log = run_case(name, tmp_path)
    assert rc == 0, log
    assert "ERROR" not in log, log
    for shape in SHAPES:
        for key in ("recover_%s_us", "clip_%s_hi_mv", "clip_%s_lo_mv", "final_shift_%s_pct"):
            assert key % shape in f, (key % shape, log)
    for event in RETURNS:
        for key in ("recover_%s_us", "wrong_%s_pct"):
            assert key % event in f, (key % event, log)
    for key in ("wrong_sign_pct", "recover_us", "final_shift_pct"):
        assert key in f, (key, log)
    return f


# ---- clean response ------------------------------------------------------------------------------

CLEAN_CLIPS = {"x_yp": (380, -490), "x_yn": (495, -370), "y_xp": (525, -375), "y_xn": (365, -520)}


def test_clean_response(tmp_path):
    f = measured("overrange_clean.sp", tmp_path)
    assert f["wrong_sign_pct"] == pytest.approx(0, abs=1e-6)
    for shape, (hi, lo) in CLEAN_CLIPS.items():
        assert f["recover_%s_us" % shape] == pytest.approx(0, abs=RECOVERY_TOL)
        assert f["clip_%s_hi_mv" % shape] == pytest.approx(hi, abs=0.01)
        assert f["clip_%s_lo_mv" % shape] == pytest.approx(lo, abs=0.01)
        assert f["final_shift_%s_pct" % shape] == pytest.approx(0, abs=1e-6)
    for event in RETURNS:
        assert f["recover_%s_us" % event] == pytest.approx(0, abs=RECOVERY_TOL)
        assert f["wrong_%s_pct" % event] == pytest.approx(0, abs=1e-6)
    assert f["recover_us"] == pytest.approx(0, abs=RECOVERY_TOL)
    assert f["final_shift_pct"] == pytest.approx(0, abs=1e-6)


# ---- wrong sign ---------------------------------------------------------------------------------

def test_lag_before_the_right_sign_is_not_counted(tmp_path):
    f = measured("overrange_lag.sp", tmp_path)
    assert f["wrong_sign_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case", ["overrange_wrong_ab.sp", "overrange_wrong_ba.sp"])
def test_worst_wrong_sign_in_both_orders(tmp_path, case):
    f = measured(case, tmp_path)
    assert f["wrong_sign_pct"] == pytest.approx(7.0, abs=0.1)
    assert f["recover_us"] == pytest.approx(0, abs=RECOVERY_TOL)


@pytest.mark.parametrize("case, expected", [
    ("overrange_nosign.sp", 149.60),
    ("overrange_nosign_end.sp", 132.98),
])
def test_stretch_without_the_right_sign_counts_whole(tmp_path, case, expected):
    f = measured(case, tmp_path)
    assert f["wrong_sign_pct"] == pytest.approx(expected, abs=0.1)


# ---- recovery and final shift -------------------------------------------------------------------

@pytest.mark.parametrize("case, x_yp, y_xn", [
    ("overrange_recover_ab.sp", (3.0, 2.0), (4.5, -3.0)),
    ("overrange_recover_ba.sp", (4.5, -3.0), (3.0, 2.0)),
])
def test_worst_recovery_in_both_orders(tmp_path, case, x_yp, y_xn):
    f = measured(case, tmp_path)
    for shape, (recovery, shift) in (("x_yp", x_yp), ("y_xn", y_xn)):
        assert f["recover_%s_us" % shape] == pytest.approx(recovery, abs=RECOVERY_TOL)
        assert f["final_shift_%s_pct" % shape] == pytest.approx(shift, abs=0.01)
    for shape in ("x_yn", "y_xp"):
        assert f["recover_%s_us" % shape] == pytest.approx(0, abs=RECOVERY_TOL)
        assert f["final_shift_%s_pct" % shape] == pytest.approx(0, abs=1e-6)
    assert f["recover_us"] == pytest.approx(4.5, abs=RECOVERY_TOL)
    assert f["final_shift_pct"] == pytest.approx(3.0, abs=0.01)
    assert f["wrong_sign_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case, x_yp_neg, y_xn_neg", [
    ("overrange_same_ab.sp", (20.0, 3.0), (10.0, 4.5)),
    ("overrange_same_ba.sp", (10.0, 4.5), (20.0, 3.0)),
])
def test_same_sign_returns_in_both_orders(tmp_path, case, x_yp_neg, y_xn_neg):
    f = measured(case, tmp_path)
    for event, (wrong, recovery) in (("same_x_yp_neg", x_yp_neg), ("same_y_xn_neg", y_xn_neg)):
        assert f["wrong_%s_pct" % event] == pytest.approx(wrong, abs=0.01)
        assert f["recover_%s_us" % event] == pytest.approx(recovery, abs=RECOVERY_TOL)
    for event in RETURNS:
        if event not in ("same_x_yp_neg", "same_y_xn_neg"):
            assert f["wrong_%s_pct" % event] == pytest.approx(0, abs=1e-6)
            assert f["recover_%s_us" % event] == pytest.approx(0, abs=RECOVERY_TOL)
    assert f["wrong_sign_pct"] == pytest.approx(20.0, abs=0.01)
    assert f["recover_us"] == pytest.approx(4.5, abs=RECOVERY_TOL)
    for shape in SHAPES:
        assert f["recover_%s_us" % shape] == pytest.approx(0, abs=RECOVERY_TOL)


def test_unsettled_return_reads_1e6(tmp_path):
    f = measured("overrange_same_unsettled.sp", tmp_path)
    assert f["recover_same_y_xp_pos_us"] == 1e6
    assert f["recover_us"] == 1e6
    for event in RETURNS:
        if event != "same_y_xp_pos":
            assert f["recover_%s_us" % event] == pytest.approx(0, abs=RECOVERY_TOL)
    assert f["wrong_sign_pct"] == pytest.approx(0, abs=1e-6)


def test_unsettled_case_reads_1e6(tmp_path):
    f = measured("overrange_unsettled.sp", tmp_path)
    assert f["recover_x_yn_us"] == 1e6
    assert f["recover_us"] == 1e6
    for shape in ("x_yp", "y_xp", "y_xn"):
        assert f["recover_%s_us" % shape] == pytest.approx(0, abs=RECOVERY_TOL)
    assert f["wrong_sign_pct"] == pytest.approx(0, abs=1e-6)


# ---- records that must fail ---------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("overrange_coarse.sp", "the transient has"),
    ("overrange_short.sp", "case y_xp has too few points"),
    ("overrange_noy.sp", "vector v(yin) has 0"),
    ("overrange_noout.sp", "vector v(out) has 0"),
    ("overrange_same_short.sp", "return same_y_xp_neg has too few points"),
])
def test_bad_record_fails(tmp_path, case, says):
    rc, f, log = run_case(case, tmp_path)
    assert rc != 0, log
    assert "ERROR overrange: " + says in log, log
    assert f == {}, f


# ---- the decks against the bench ----------------------------------------------------------------

def elements(path):
    """Each element or dot line of a SPICE file with its continuation lines joined, by first word."""
    lines = []
    with open(path) as f:
        for number, line in enumerate(f):
            line = line.strip()
            if number == 0 or not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    found = {}
    for line in lines:
        found.setdefault(line.split()[0].lower(), []).append(" ".join(line.split()))
    return found


DECKS = sorted(name for name in os.listdir(CASES) if re.match(r"overrange_.*\.sp$", name))
OWN_RECORD = {"overrange_coarse.sp", "overrange_short.sp", "overrange_noy.sp", "overrange_noout.sp",
              "overrange_same_short.sp"}


@pytest.mark.parametrize("case", DECKS)
def test_deck_runs_the_bench_stimulus(case):
    bench = elements(BENCH)
    deck = elements(os.path.join(CASES, case))
    assert deck["vx"] == bench["vx"]
    if case != "overrange_noy.sp":
        assert deck["vy"] == bench["vy"]
    if case not in OWN_RECORD:
        assert deck["save"] == bench["save"]
        assert deck["tran"] == bench["tran"]
    assert deck[".include"][-1] == ".include ../../benches/overrange.inc"
    assert not any(word.startswith(("m", "x")) for word in deck), "a deck holds no devices"


def test_bench_prints_only_through_the_include():
    bench = elements(BENCH)
    assert bench[".include"][-1] == ".include overrange.inc"
    assert "echo" not in bench and "let" not in bench


def test_every_case_is_present():
    assert len(DECKS) == 17, DECKS
