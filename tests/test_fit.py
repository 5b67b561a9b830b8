"""Tests of benches/fit.py on synthetic products with known answers (tests/cases/, see make_cases.py).

Expected figures are derived here by hand from the constants of make_cases.py, not by the fit itself.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
K, E2, K2, A, B, C = 15.04, 40.0, -14.0, 0.02, -0.01, 0.003
FS = 470e3 * 0.64e-6


def case(name):
    return fit.read_wrdata(os.path.join(CASES, name))


def test_constants_are_the_plan():
    assert fit.K_IDEAL == pytest.approx(15.04, rel=1e-9)
    assert fit.FS_OUT == pytest.approx(0.3008, rel=1e-9)


def test_pure_product():
    f = fit.grid_figures(case("grid_pure.dat"))
    assert f["nl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["k"] == pytest.approx(K, rel=1e-9)
    for c in ("a", "b", "c"):
        assert f[c] == pytest.approx(0.0, abs=1e-12)


def test_product_with_x_y2_term():
    # On a symmetric grid x*y^2 is orthogonal to x*y, y and 1; its projection on x is E2*mean(y^2)*x,
    # so the residual is E2*x*(y^2 - mean(y^2)), largest at |x| = 80 mV.
    ys = np.linspace(-0.16, 0.16, 9)
    m = float(np.mean(ys ** 2))
    worst = E2 * 0.08 * max(abs(0.16 ** 2 - m), m)
    f = fit.grid_figures(case("grid_xy2.dat"))
    assert f["k"] == pytest.approx(K, rel=1e-9)
    assert f["a"] == pytest.approx(E2 * m, rel=1e-9)
    assert f["nl_pct"] == pytest.approx(100 * worst / FS, rel=1e-6)
    assert f["nl_pct"] > 0.5  # the case is large enough to matter


def test_offset_and_feedthrough_and_negative_gain():
    f = fit.grid_figures(case("grid_offset.dat"))
    assert f["nl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["k"] == pytest.approx(K2, rel=1e-9)
    assert f["gain_err_pct"] == pytest.approx(100 * (K2 / K - 1), rel=1e-9)  # sign kept (review R1)
    assert (f["a"], f["b"], f["c"]) == pytest.approx((A, B, C), rel=1e-9)


def test_drift_of_a_scaled_gain():
    cols = case("grid_pure.dat")
    hot = dict(cols, vo=cols["vo"] * 1.025)
    assert fit.drift_figures(hot, cols)["drift_pct"] == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("name", ["grid_malformed.dat", "grid_nocolumn.dat", "no_such_file.dat"])
def test_bad_data_fails_loudly(name):
    with pytest.raises(fit.FitError):
        case(name)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "fit.py"), "grid",
                          os.path.join(CASES, name)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "ERROR" in run.stderr
    assert "nl_pct" not in run.stdout


def test_too_few_points_fail():
    with pytest.raises(fit.FitError):
        fit.fit_surface([0.1, -0.1, 0.1], [0.1, 0.1, -0.1], [0.0, 0.0, 0.0])


def test_nan_fails(tmp_path):
    p = tmp_path / "nan.dat"
    p.write_text("v-sweep xin yin vo\n" + "0 0 0 nan\n" * 9)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(str(p))


def test_wrong_sign_gain_is_minus_200_percent():
    f = fit.grid_figures(case("grid_wrongsign.dat"))
    assert f["k"] == pytest.approx(-K, rel=1e-9)
    assert f["gain_err_pct"] == pytest.approx(-200.0, rel=1e-9)
    assert fit.drift_figures(case("grid_wrongsign.dat"), case("grid_pure.dat"))["drift_pct"] == \
        pytest.approx(-200.0, rel=1e-9)


@pytest.mark.parametrize("at_t, at_27, drift", [("grid_gain103.dat", "grid_pure.dat", 3.0),
                                                ("grid_pure.dat", "grid_gain103.dat", 100 * (1 / 1.03 - 1))])
def test_drift_between_unequal_gains_in_both_orders(at_t, at_27, drift):
    # the first file is the run's temperature, the second 27 C: drift = k_t / k_27 - 1
    assert fit.drift_figures(case(at_t), case(at_27))["drift_pct"] == pytest.approx(drift, rel=1e-9)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "fit.py"), "drift",
                          os.path.join(CASES, at_t), os.path.join(CASES, at_27)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["drift_pct"]) == pytest.approx(drift, rel=1e-5)
