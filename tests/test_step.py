# ==================================================================================================
# test_step.py: overshoot, excursion and settling of the step bench
# ==================================================================================================
"""Usage: python3 -m pytest tests/test_step.py

Known-answer tests of benches/step.py on the records of tests/cases/make_step_cases.py. Each expected
figure is worked out here from the shape's constants, not by the script."""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import make_step_cases as cases  # noqa: E402
import step  # noqa: E402

CASES   = os.path.join(ROOT, "tests", "cases")
FS      = 0.3008
LOG160  = np.log(160.0)         # a step of 1.6 FS into a band of 1% FS
W       = 2 * np.pi * 1e6
SETTLE_TOL = 0.005              # us, linear reading between samples 50 ns apart
NAMES   = [name for name, _, _, _ in step.STEPS]


def figures(name):
    return step.step_figures(step.read_record(os.path.join(CASES, name)))


def ring_overshoot(peak):
    """% FS past the target at the first extremum of A exp(-a s) cos(w s), |A| = 1.6 FS, which
    falls at s = peak when a = w tan(pi - w peak)."""
    damping = W * np.tan(np.pi - W * peak)
    return 160.0 * np.exp(-damping * peak) * -np.cos(W * peak)


def ring_settle(peak):
    """us from the edge until |A exp(-a s) cos(w s)| stays within 1% FS, found on a 0.1 ns grid."""
    damping = W * np.tan(np.pi - W * peak)
    s = np.arange(0.0, 5e-6, 1e-10)
    outside = np.abs(1.6 * np.exp(-damping * s) * np.cos(W * s)) > 0.01
    return 1e6 * s[np.nonzero(outside)[0][-1]]


# ---- the plan's constants and the deck's schedule ------------------------------------------------

def test_constants():
    assert step.FS_OUT == pytest.approx(FS, rel=1e-9)
    assert step.K == pytest.approx(15.04, rel=1e-9)
    for name, start, before, after in step.STEPS:
        assert abs(step.K * (after[0] * after[1] - before[0] * before[1])) == pytest.approx(1.6 * FS)


def pwl(deck, source):
    """Corner points of a PWL source in an ngspice deck, continuation lines joined."""
    with open(deck) as f:
        text = re.sub(r"\n\+", " ", f.read())
    line = re.search(r"^%s\s.*$" % source, text, re.M | re.I).group(0)
    numbers = re.search(r"pwl\((.*)\)", line, re.I).group(1).split()
    value = [float(n.replace("u", "e-6")) for n in numbers]
    return np.array(value[0::2]), np.array(value[1::2])


def test_schedule_is_the_decks():
    deck = os.path.join(ROOT, "benches", "step.sp")
    tx, vx = pwl(deck, "Vx")
    ty, vy = pwl(deck, "Vy")
    for name, start, before, after in step.STEPS:
        for when, value in ((start, before), (start + step.WINDOW, after)):
            assert np.interp(when, tx, vx) == pytest.approx(value[0], abs=1e-12), name
            assert np.interp(when, ty, vy) == pytest.approx(value[1], abs=1e-12), name
        # edges of 0.1 us start on the schedule
        moving = [k for k, t in enumerate(tx) if start < t <= start + 0.1e-6]
        moving += [k for k, t in enumerate(ty) if start < t <= start + 0.1e-6]
        assert moving, name
    t = np.linspace(0, 120e-6, 24001)
    x, y = cases.inputs(t)
    assert np.allclose(x, np.interp(t, tx, vx), atol=1e-12)
    assert np.allclose(y, np.interp(t, ty, vy), atol=1e-12)


# ---- known answers -------------------------------------------------------------------------------

def test_clean_steps():
    f = figures("step_clean.dat")
    for name in NAMES:
        assert f[f"overshoot_{name}_pct"] == pytest.approx(0, abs=1e-6)
        assert f[f"against_{name}_pct"] == pytest.approx(0, abs=1e-6)
        assert f[f"settle_{name}_us"] == pytest.approx(0.3 * LOG160, abs=SETTLE_TOL)
        assert f[f"move_{name}_pct"] == pytest.approx(100, abs=1e-3)
    assert f["settle_us"] == pytest.approx(0.3 * LOG160, abs=SETTLE_TOL)
    assert f["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert f["against_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("record, big, small", [
    ("step_order_ab.dat", "x_down_yp", "y_down_xn"),
    ("step_order_ba.dat", "y_down_xn", "x_down_yp"),
])
def test_ringing_step(record, big, small):
    f = figures(record)
    assert ring_overshoot(0.40e-6) == pytest.approx(20.85, abs=0.01)
    assert ring_overshoot(0.35e-6) == pytest.approx(4.558, abs=0.01)
    assert f[f"overshoot_{big}_pct"] == pytest.approx(ring_overshoot(0.40e-6), abs=0.01)
    assert f[f"overshoot_{small}_pct"] == pytest.approx(ring_overshoot(0.35e-6), abs=0.01)
    assert f[f"settle_{big}_us"] == pytest.approx(ring_settle(0.40e-6), abs=SETTLE_TOL)
    assert f[f"settle_{small}_us"] == pytest.approx(ring_settle(0.35e-6), abs=SETTLE_TOL)
    for name in (big, small):
        assert f[f"against_{name}_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("record, big, small", [
    ("step_order_ab.dat", "x_up_yp", "y_up_xn"),
    ("step_order_ba.dat", "y_up_xn", "x_up_yp"),
])
def test_step_that_first_goes_the_wrong_way(record, big, small):
    f = figures(record)
    assert f[f"against_{big}_pct"] == pytest.approx(43, abs=1e-3)
    assert f[f"against_{small}_pct"] == pytest.approx(20, abs=1e-3)
    for name in (big, small):
        assert f[f"overshoot_{name}_pct"] == pytest.approx(0, abs=1e-6)
        assert f[f"settle_{name}_us"] == pytest.approx(0.6 + 0.2 * LOG160, abs=SETTLE_TOL)


@pytest.mark.parametrize("record, slow, mid", [
    ("step_order_ab.dat", "x_down_yn", "y_up_xp"),
    ("step_order_ba.dat", "y_up_xp", "x_down_yn"),
])
def test_worst_of_unequal_steps_in_both_orders(record, slow, mid):
    f = figures(record)
    assert f[f"settle_{slow}_us"] == pytest.approx(0.6 * LOG160, abs=SETTLE_TOL)
    assert f[f"settle_{mid}_us"] == pytest.approx(0.5 * LOG160, abs=SETTLE_TOL)
    assert f["settle_us"] == pytest.approx(0.6 * LOG160, abs=SETTLE_TOL)
    assert f["overshoot_pct"] == pytest.approx(ring_overshoot(0.40e-6), abs=0.01)
    assert f["against_pct"] == pytest.approx(43, abs=1e-3)


def test_step_that_never_settles():
    f = figures("step_unsettled.dat")
    assert f["settle_x_down_yn_us"] == step.UNSETTLED
    assert f["settle_us"] == step.UNSETTLED
    assert f["overshoot_x_down_yn_pct"] == pytest.approx(5, abs=1e-3)
    for name in NAMES:
        if name != "x_down_yn":
            assert f[f"settle_{name}_us"] == pytest.approx(0.3 * LOG160, abs=SETTLE_TOL)


def test_output_that_does_not_follow():
    f = figures("step_stuck.dat")
    assert f["settle_y_down_xp_us"] == step.UNSETTLED
    assert f["move_y_down_xp_pct"] == pytest.approx(0, abs=1e-3)
    assert f["settle_us"] == step.UNSETTLED


def test_output_of_the_wrong_sign():
    f = figures("step_wrongsign.dat")
    for name in NAMES:
        assert f[f"against_{name}_pct"] == pytest.approx(160, abs=1e-3)
        assert f[f"move_{name}_pct"] == pytest.approx(-100, abs=1e-3)
        assert f[f"settle_{name}_us"] == step.UNSETTLED
    assert f["against_pct"] == pytest.approx(160, abs=1e-3)
    assert f["settle_us"] == step.UNSETTLED


# ---- records that must fail ----------------------------------------------------------------------

@pytest.mark.parametrize("record, says", [
    ("step_noxin.dat", "missing columns ['xin']"),
    ("step_garbled.dat", "unparsed line"),
    ("step_short.dat", "step x_up_yp: the record spans"),
    ("step_sparse.dat", "step x_down_yp: 21 points in its window"),
    ("step_swapped.dat", "step y_up_xp: inputs before the edge"),
    ("step_nofile.dat", "no such data file"),
])
def test_bad_record_fails(record, says):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "step.py"),
                           os.path.join(CASES, record)], capture_output=True, text=True)
    assert done.returncode != 0
    assert says in done.stderr, done.stderr
    assert done.stdout == ""


def test_every_record_is_present():
    records = sorted(n for n in os.listdir(CASES) if re.match(r"step_.*\.dat$", n))
    assert len(records) == 11, records
