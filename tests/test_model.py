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


# ---- poles against current

def test_power_law_recovered_each_side():
    ratios = {"lo": 0.36, "mid": 1.0, "hi": 1.64}
    poles = {"lo": 3e6 * 0.36 ** 1.5, "mid": 3e6, "hi": 3e6 * 1.64 ** 0.9}
    mid, lo, hi = ch.pole_law(poles, ratios)
    assert (mid, lo, hi) == pytest.approx((3e6, 1.5, 0.9), rel=1e-12)
    r = np.array([0.2, 0.5, 1.0, 1.3, 1.8])
    expected = np.where(r < 1, r ** 1.5, r ** 0.9)
    assert ch.follow(r, lo, hi) == pytest.approx(expected, rel=1e-12)


def test_falling_pole_gives_negative_exponent():
    assert ch.pole_exponent(0.36, 4.96e6 * 1.0, 3.02e6) < 0
    assert ch.pole_exponent(1.64, 3.02e6 * 1.64 ** -0.3, 3.02e6) == pytest.approx(-0.3, rel=1e-12)


def test_floor_holds():
    r = np.array([-1.0, 0.0, 0.01, ch.RATIO_FLOOR])
    factor = ch.follow(r, 1.5, 0.9)
    assert factor == pytest.approx(np.full(4, ch.RATIO_FLOOR ** 1.5), rel=1e-12)
    assert np.all(factor > 0)


@pytest.mark.parametrize("ratio, pole, mid", [(1.0, 2e6, 2e6), (0.36, 0.0, 2e6), (1.64, 2e6, -1.0)])
def test_exponent_needs_an_off_centre_point_and_positive_poles(ratio, pole, mid):
    with pytest.raises(ch.CharError):
        ch.pole_exponent(ratio, pole, mid)


def test_middle_point_must_be_the_centre():
    with pytest.raises(ch.CharError, match="middle"):
        ch.pole_law({"lo": 1e6, "mid": 2e6, "hi": 3e6}, {"lo": 0.36, "mid": 1.1, "hi": 1.64})


def test_nodeset_from_an_operating_point(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\n"
                   "Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(xcore.g1)\tvoltage\n\t2\ti(vm3)\tcurrent\n"
                   "Values:\n 0\t1.25\n\t0.5\n\t1e-06\n")
    assert ch.read_nodeset(str(raw)) == "v(a)=1.25 v(xcore.g1)=0.5"
    raw.write_text("Title: t\nNo. Variables: 3\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t1.25\n")
    with pytest.raises(ch.CharError):
        ch.read_nodeset(str(raw))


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


# ---- bandwidth

def lag_db(freq, *poles):
    return -10 * np.log10(np.prod([1 + (freq / p) ** 2 for p in poles], axis=0))


def test_bandwidth_of_one_lag():
    f = np.logspace(2, 8, 241)
    assert model.bandwidth_hz(f, 7.6 + lag_db(f, 9.5e5)) == pytest.approx(9.5e5, rel=5e-3)


def test_bandwidth_after_a_peak():
    f = np.logspace(2, 8, 241)
    s = 2j * np.pi * f
    w0, q = 2 * np.pi * 1e6, 2.0
    db = 20 * np.log10(np.abs(w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)))
    bw = model.bandwidth_hz(f, db)
    assert db.max() > 5.0
    assert bw > 1e6
    assert np.interp(bw, f, db) == pytest.approx(-3.0, abs=0.05)


def test_no_fall_fails():
    f = np.logspace(2, 8, 241)
    with pytest.raises(model.CompareError):
        model.bandwidth_hz(f, np.zeros_like(f))


@pytest.mark.parametrize("first, second", [(4.0e5, 9.0e5), (9.0e5, 4.0e5)])
def test_lower_of_two_cases_in_both_orders(first, second):
    f = np.logspace(2, 8, 241)
    curves = {"x_yp": lag_db(f, first), "x_yn": lag_db(f, second),
              "y_xp": lag_db(f, 2 * second), "y_xn": lag_db(f, 2 * first)}
    bw = model.bandwidths(f, curves)
    assert bw["bw_i_khz"] == pytest.approx(400.0, rel=5e-3)
    assert bw["bw_v_khz"] == pytest.approx(800.0, rel=5e-3)


def test_ac_deck_holds_each_case():
    text = "\n".join(model.ac_control("model"))
    for name, driven, held, value in model.AC_CASES:
        assert f"alter {held} dc = {value}" in text
        assert f"wrdata model_ac_{name}.dat db" in text
    assert text.count(model.AC_SWEEP) == 4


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
