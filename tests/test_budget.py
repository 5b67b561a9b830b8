# ==================================================================================================
# test_budget.py: doc/budget.py arithmetic on known answers
# ==================================================================================================
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import budget  # noqa: E402

# 20000 draws scatter a sigma by about 0.5%
DRAW_TOL = 0.02

# PMOS, 10 x 10 um, one instance, gm/Id 25: threshold 25*4.5 mV/10, beta 0.4%/10, geometry sqrt(2)*0.3 nm/um
TEST_DEV = budget.Dev("A", "p", 10, 10, 1, 25)
TEST_SIGMA = math.sqrt(0.01125 ** 2 + 0.0004 ** 2 + 2 * 0.0003 ** 2)
# a loop device: 40 units of 30 x 0.5 um at 1/(n*VT) = 25
M1_SIGMA = math.sqrt((25 * 4.5e-3 / math.sqrt(600)) ** 2 + (0.004 / math.sqrt(600)) ** 2
                     + ((3e-3 / 0.5) ** 2 + (3e-3 / 30) ** 2) / 40)


# ---- scale and devices ---------------------------------------------------------------------------
def test_scale():
    assert budget.FS_OUT == pytest.approx(0.3008, rel=1e-12)
    assert budget.PCT_PER_I0 == pytest.approx(156.25, rel=1e-12)
    assert budget.PCT_SLOPE == pytest.approx(125.0, rel=1e-12)


def test_device_sigma():
    assert TEST_DEV.area == 100
    assert TEST_DEV.sigma_i() == pytest.approx(TEST_SIGMA, rel=1e-9)
    assert TEST_DEV.sigma_vt_mv() == pytest.approx(0.45, rel=1e-9)
    assert budget.DEVS["M1"].sigma_i() == pytest.approx(M1_SIGMA, rel=1e-9)
    assert 100 * M1_SIGMA == pytest.approx(0.47, abs=0.005)     # the budget's table


def test_form_sigma_adds_in_quadrature():
    form = {("loop devices", "M1"): 3.0, ("mirror", "MA"): -4.0}
    total = math.hypot(3 * M1_SIGMA, 4 * budget.DEVS["MA"].sigma_i())
    assert budget.sigma_of(form) == pytest.approx(total, rel=1e-9)
    assert budget.sigma_of(form, only="loop devices") == pytest.approx(3 * M1_SIGMA, rel=1e-9)


# ---- the row's statistic -------------------------------------------------------------------------
def one_device(monkeypatch, *devs):
    monkeypatch.setattr(budget, "DEVS", {d.name: d for d in devs})


def test_one_point_gives_its_own_sigma(monkeypatch):
    one_device(monkeypatch, TEST_DEV)
    stat, worst_abs = budget.row_statistic({"p": {("g", "A"): 2.0}})
    assert stat == pytest.approx(2 * TEST_SIGMA, rel=DRAW_TOL)
    assert worst_abs == pytest.approx(2 * TEST_SIGMA * math.sqrt(1 - 2 / math.pi), rel=DRAW_TOL)


def test_two_equal_independent_points(monkeypatch):
    # the signed larger of two independent normals of sigma s has sigma s*sqrt(1 + 2/pi)
    one_device(monkeypatch, TEST_DEV, budget.Dev("B", "p", 10, 10, 1, 25))
    stat, _ = budget.row_statistic({"p": {("g", "A"): 1.0}, "q": {("g", "B"): 1.0}})
    assert stat == pytest.approx(TEST_SIGMA * math.sqrt(1 + 2 / math.pi), rel=DRAW_TOL)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_larger_point_is_the_worst_in_both_orders(monkeypatch, order):
    # one device on both points: the point with the larger weight is the worst in every draw
    one_device(monkeypatch, TEST_DEV)
    weights = {"small": 1.0, "large": -3.0}
    forms = {name: {("g", "A"): weights[name]} for name in order}
    stat, worst_abs = budget.row_statistic(forms)
    assert stat == pytest.approx(3 * TEST_SIGMA, rel=DRAW_TOL)
    assert worst_abs == pytest.approx(3 * TEST_SIGMA * math.sqrt(1 - 2 / math.pi), rel=DRAW_TOL)


def test_cold_scales_loop_devices(monkeypatch):
    typ, _ = budget.row_statistic({"p": {("loop devices", "M1"): 1.0}}, corner="typ")
    cold, _ = budget.row_statistic({"p": {("loop devices", "M1"): 1.0}}, corner="slow_cold")
    assert cold / typ == pytest.approx(300 / 273, rel=1e-9)   # same seed, same draws


# ---- the printed worst point ---------------------------------------------------------------------
@pytest.mark.parametrize("names", [("(a)", "(b)"), ("(b)", "(a)")])
def test_printed_worst_point_in_both_orders(monkeypatch, capsys, names):
    # weights in % FS per unit of the device's current error
    weights = {"(a)": 100.0, "(b)": 200.0}
    forms = {n: {("loop devices", "M1"): weights[n]} for n in names}
    monkeypatch.setattr(budget, "five_point_forms", lambda: forms)
    budget.main()
    out = capsys.readouterr().out
    assert f"worst point (b): sigma {200 * M1_SIGMA:.2f} % FS" in out
    assert f"row statistic at typ: sigma of the signed worst of the five {200 * M1_SIGMA:.2f}" in out


# ---- loop A and the poles ------------------------------------------------------------------------
def test_loop_a_error():
    assert budget.loop_a_error(0.01, 0.5, 0.0) == 0.0
    assert budget.loop_a_error(0.01, 3.0, 3.0) == pytest.approx(-0.1, rel=1e-12)


def test_exact_loop_leaves_no_residual():
    assert budget.grid_residual_pct(0.0) == pytest.approx(0.0, abs=1e-9)


def test_chain_of_equal_poles():
    assert budget.chain_hz([1e6, 1e6]) == pytest.approx(1e6 / math.sqrt(2), rel=1e-12)
    assert budget.chain_hz([1e6]) == pytest.approx(1e6, rel=1e-12)
