# ======================================================================================================
# test_model.py: known answers for the model's fits and comparison
# ======================================================================================================
"""Usage: python3 -m pytest -q tests/test_model.py   (cases from tests/cases/model_make_cases.py)"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, CASES)
import characterise as ch  # noqa: E402
import model  # noqa: E402
import model_make_cases as mc  # noqa: E402

FS = 0.3008


def case(name):
    return os.path.join(CASES, name)


def grid(name):
    return model.read_sweep(case(name), 81)


def against_channel(name):
    pair = (grid(name), grid("model_grid_channel.dat"))
    return model.figures({"grid": pair, "edge_x": pair, "edge_y": pair})


# ---- fits

def test_quintic_recovered():
    gm = ch.read_table(case("model_gm.dat"), ["u", "ci1"], rows=45)
    coef, res = ch.fit_poly(gm["u"], gm["ci1"] / mc.I0, ch.GM_DEGREE)
    assert coef[:6] == pytest.approx(mc.GM_COEF, abs=1e-9)
    assert coef[6:] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(res)) < 1e-12


def test_cubic_surface_recovered():
    core = ch.read_table(case("model_core.dat"), ["ci1", "ci2", "ci3", "ci4"], rows=169)
    p, q = core["ci1"] / mc.I0 - 1, core["ci2"] / mc.I0 - 1
    coef, res = ch.fit_cubic_surface(p, q, (core["ci4"] - core["ci1"] * core["ci2"] / core["ci3"]) / mc.I0)
    for a in range(4):
        assert coef[a] == pytest.approx(mc.C4_COEF[a], abs=1e-10)
    assert np.max(np.abs(res)) < 1e-12


def test_too_low_a_degree_is_a_bad_fit():
    gm = ch.read_table(case("model_gm.dat"), ["u", "ci1"])
    _, res = ch.fit_poly(gm["u"], gm["ci1"] / mc.I0, 1)
    with pytest.raises(ch.CharError, match="bad fit"):
        ch.check_fit("GM ci1", res, 1.0, ch.LIMIT_GM)


def test_pole_of_one_lag():
    f = np.logspace(4, 8, 41)
    assert ch.pole_hz(f, 1 / np.sqrt(1 + (f / 1.3e6) ** 2)) == pytest.approx(1.3e6, rel=0.01)
    with pytest.raises(ch.CharError):
        ch.pole_hz(f, np.ones_like(f))


def test_unset_placeholder_fails():
    with pytest.raises(ch.CharError, match="V_D3"):
        ch.fill(".include @HEADER@\nVh3 i3 0 @V_D3@\n", {"HEADER": "h.spice"})


# ---- comparison

def test_equal_model_agrees():
    f = against_channel("model_grid_equal.dat")
    assert f["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["k_model"] == pytest.approx(mc.K, rel=1e-9)
    assert f["k_diff_pct"] == pytest.approx(0.0, abs=1e-9)


def test_double_gain_is_caught():
    f = against_channel("model_grid_double.dat")
    assert f["err_pct"] == pytest.approx(100 * mc.K * 0.08 * 0.16 / FS, rel=1e-6)
    assert f["k_diff_pct"] == pytest.approx(100.0, rel=1e-6)
    assert f["err_pct"] > 0.5


def test_swapped_sign_is_caught():
    f = against_channel("model_grid_sign.dat")
    assert f["err_pct"] == pytest.approx(100 * 2 * mc.K * 0.08 * 0.16 / FS, rel=1e-6)
    assert f["err_pct"] > 0.5


@pytest.mark.parametrize("name, where", [
    ("model_grid_spikes_ab.dat", (40.0, -80.0)),
    ("model_grid_spikes_ba.dat", (-60.0, 120.0)),
])
def test_worst_of_two_errors_in_both_orders(name, where):
    f = against_channel(name)
    assert f["err_pct"] == pytest.approx(0.45, rel=1e-6)
    assert (f["err_x_mv"], f["err_y_mv"]) == pytest.approx(where, abs=1e-6)
    assert f["edge_err_pct"] == pytest.approx(0.45, rel=1e-6)


def test_points_must_match():
    shifted = grid("model_grid_equal.dat")
    shifted["xin"] = shifted["xin"] + 1e-3
    with pytest.raises(model.CompareError):
        model.worst_error(shifted, grid("model_grid_channel.dat"))


# ---- bad data

@pytest.mark.parametrize("name", ["model_grid_garbled.dat", "model_grid_short.dat", "model_no_such_file.dat"])
def test_bad_data_file_fails(name):
    with pytest.raises(ch.CharError):
        grid(name)


def test_missing_column_fails():
    with pytest.raises(ch.CharError, match="missing columns"):
        ch.read_table(case("model_gm.dat"), ["u", "ci4"])


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text("v-sweep xin yin vo\n" + "0 0 0 nan\n" * 81)
    with pytest.raises(ch.CharError):
        model.read_sweep(str(path), 81)


def test_gm_lengths_from_the_top_level(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("xgmi vdd vss a b c vdd vdd p pc n nc d d e e rw_gm lr=84.45u\n"
                   "xgmv vdd vss a b vdd c d p pc n nc d d e e rw_gm lr=169.0u\n")
    assert ch.gm_lengths(str(top)) == ("84.45u", "169.0u")
    top.write_text("xgmi vdd vss a b c vdd vdd p pc n nc d d e e rw_gm lr=84.45u\n")
    with pytest.raises(ch.CharError):
        ch.gm_lengths(str(top))


@pytest.mark.parametrize("script", ["model/characterise.py", "benches/model.py"])
def test_scripts_fail_without_signoff(script, tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, script), str(tmp_path)], env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "ERROR" in run.stderr
    assert "err_pct" not in run.stdout
