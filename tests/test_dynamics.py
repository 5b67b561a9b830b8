# ==================================================================================================
# test_dynamics.py: doc/dynamics.py on synthetic lags with known answers
# ==================================================================================================
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import dynamics  # noqa: E402

F = np.logspace(3, 8, 51)
S = 2j * math.pi * F


@pytest.fixture
def ideal_corner(monkeypatch):
    """A corner whose common lags are negligible, so each answer is the terms' own."""
    monkeypatch.setitem(dynamics.COMMON, "ideal", {"gm_x": 1e15, "gm_y": 1e15, "tia": 1e15})
    return "ideal"


def write_lag_file(path, h4, hm, hg=None):
    hg = -1e5 + 0 * F if hg is None else hg
    with open(path, "w") as handle:
        handle.write(" frequency r4 x4 rm xm rg xg\n")
        for f, a, b, c in zip(F, h4, hm, hg):
            handle.write(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e} {c.real:.8e} {c.imag:.8e}\n")


# ---- lags --------------------------------------------------------------------------------------------

def test_lag_of_first_order_response():
    assert dynamics.lag(F, 1.8 / (1 + S * 250e-9)) == pytest.approx(250e-9, rel=1e-3)


def test_lag_of_lead_is_negative():
    assert dynamics.lag(F, -1.0 * (1 + S * 100e-9)) == pytest.approx(-100e-9, rel=1e-3)


# ---- peaking -----------------------------------------------------------------------------------------

def test_equal_lags_do_not_peak(ideal_corner):
    assert dynamics.peaking_fitted([(1.8, 300e-9), (-1.0, 300e-9)], "x", ideal_corner) == pytest.approx(0, abs=1e-6)


def test_slow_cancelling_term_peaks(ideal_corner):
    # 1.8/(1+s t1) - 1/(1+s t2) tends to its high-frequency ratio when t2 >> t1: |1.8 - 0| / 0.8
    pk = dynamics.peaking_fitted([(1.8, 1e-9), (-1.0, 1e-3)], "x", ideal_corner)
    assert pk == pytest.approx(20 * math.log10(1.8 / 0.8), abs=0.05)


def test_zero_net_gain_has_no_peaking(ideal_corner):
    assert dynamics.peaking_fitted([(1.0, 1e-9), (-1.0, 1e-6)], "x", ideal_corner) is None


def test_measured_peaking_reads_the_sum(ideal_corner):
    resp = (F, 1.8 / (1 + S * 1e-9), -1.0 / (1 + S * 1e-6), 0 * F - 1e5)
    assert dynamics.peaking_measured(resp, "x", ideal_corner) == pytest.approx(20 * math.log10(1.8 / 0.8), abs=0.05)


# ---- steps ---------------------------------------------------------------------------------------------

def test_clean_step(ideal_corner):
    resp = (F, 1.8 / (1 + S * 200e-9), -1.0 / (1 + S * 200e-9), 0 * F - 1e5)
    over, against = dynamics.step_figures(resp, 1.0, ideal_corner, "x")
    assert over == pytest.approx(0, abs=0.01)
    assert against == pytest.approx(0, abs=0.01)


def test_step_against_with_unlagged_cancelling_term(ideal_corner):
    # y path: 1.8 (1 - exp(-t/tau)) - 1 starts at -1 against a final +0.8
    resp = (F, 1.8 / (1 + S * 200e-9), 0 * F + 0j, 0 * F - 1e5)
    over, against = dynamics.step_figures(resp, 1.0, ideal_corner, "y")
    assert against == pytest.approx(100 * 1.0 / dynamics.FS_NET, rel=0.01)
    assert over == pytest.approx(0, abs=0.01)


def test_step_against_gone_when_i2_follows_g2(ideal_corner):
    # I4 lags only through g2; giving I2' the same lag leaves a clean step
    hg = -1e5 / (1 + S * 200e-9)
    resp = (F, 1.8 / (1 + S * 200e-9), 0 * F + 0j, hg)
    over, against = dynamics.step_figures(resp, 1.0, ideal_corner, "y", i2_follows_g2=True)
    assert against == pytest.approx(0, abs=0.01)
    assert over == pytest.approx(0, abs=0.01)


def test_step_overshoot_with_slow_cancelling_term(ideal_corner):
    # 1.8 (1 - exp(-t/t1)) - (1 - exp(-t/t2)), t1 << t2: peaks at 1.8 against a final 0.8
    resp = (F, 1.8 / (1 + S * 1e-9), -1.0 / (1 + S * 1e-6), 0 * F - 1e5)
    over, _ = dynamics.step_figures(resp, 1.0, ideal_corner, "x")
    assert over == pytest.approx(100 * 1.0 / dynamics.FS_NET, rel=0.02)


def test_step_down_mirrors_step_up(ideal_corner):
    resp = (F, 1.8 / (1 + S * 1e-9), -1.0 / (1 + S * 1e-6), 0 * F - 1e5)
    up = dynamics.step_figures(resp, 1.0, ideal_corner, "x")
    down = dynamics.step_figures(resp, -1.0, ideal_corner, "x")
    assert down == pytest.approx(up, rel=1e-9)


# ---- files ---------------------------------------------------------------------------------------------

def test_reads_a_written_file(tmp_path):
    path = tmp_path / "lags_i1_1_1.dat"
    write_lag_file(path, 1.8 / (1 + S * 250e-9), -1.0 / (1 + S * 500e-9))
    f, h4, hm, _ = dynamics.read_response(str(path))
    assert dynamics.lag(f, h4) == pytest.approx(250e-9, rel=1e-3)
    assert dynamics.lag(f, hm) == pytest.approx(500e-9, rel=1e-3)


def test_garbled_file_fails():
    with pytest.raises(dynamics.LagFileError):
        dynamics.read_response(os.path.join(ROOT, "tests", "cases", "lags_garbled.dat"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(dynamics.LagFileError):
        dynamics.read_response(str(tmp_path / "lags_i1_0.2_0.2.dat"))


def test_corner_with_one_file_missing_fails(tmp_path):
    for drive in ("i1", "i2"):
        for l1 in dynamics.LEVELS:
            for l2 in dynamics.LEVELS:
                write_lag_file(tmp_path / f"lags_{drive}_{l1}_{l2}.dat", 1 + 0 * S, -1 + 0 * S)
    dynamics.read_corner(str(tmp_path))
    os.remove(tmp_path / "lags_i2_1.8_0.2.dat")
    with pytest.raises(dynamics.LagFileError):
        dynamics.read_corner(str(tmp_path))


def test_unknown_corner_is_refused(tmp_path):
    assert dynamics.main([f"nokit={tmp_path}"]) == 2
