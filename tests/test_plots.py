# ==================================================================================================
# test_plots.py: doc/plots.py on synthetic runs of known answer
# ==================================================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
E2 = 40.0                       # x*y^2 term of grid_xy2.dat (tests/cases/make_cases.py)
FS = 470e3 * 0.64e-6            # output full scale, 300.8 mV
FC = 500e3                      # pole of the synthetic response
TAU_US = 2.0                    # time constant of the synthetic wake


# ---- synthetic runs ------------------------------------------------------------------------------
def write_ac(path, fc=FC, points=241, bad_line=None):
    freq = np.logspace(2, 8, points)
    db = -10 * np.log10(1 + (freq / fc) ** 2)
    with open(path, "w") as f:
        f.write(" ".join(plots.AC_COLUMNS) + "\n")
        for n, (fr, g) in enumerate(zip(freq, db)):
            f.write(f"{fr:.10e} {g + 7.6:.10e} {g + 7.6:.10e} {g + 1.6:.10e} {g + 1.6:.10e}\n")
            if n == bad_line:
                f.write("Warning: singular matrix\n")


def write_wake(path, end_us=600.0, step_us=0.1, columns=plots.WAKE_COLUMNS):
    t_us = np.arange(step_us, end_us + step_us / 2, step_us)
    final = 0.79
    out = np.where(t_us < plots.RAMP_US, 0.0, final - 0.1 * np.exp(-(t_us - plots.RAMP_US) / TAU_US))
    after = t_us >= plots.PD_RELEASE_US
    out = np.where((t_us >= plots.PD_HIGH_US) & ~after, 0.0, out)
    out = np.where(after, final - 0.1 * np.exp(-(t_us - plots.PD_RELEASE_US) / TAU_US), out)
    values = {"time": 1e-6 * t_us, "out_v": out, "vref_v": 0.6 + 0 * t_us, "final_v": final + 0 * t_us}
    with open(path, "w") as f:
        f.write(" ".join(columns) + "\n")
        for row in zip(*(values[c] for c in columns)):
            f.write(" ".join(f"{v:.10e}" for v in row) + "\n")


def runs(tmp_path):
    base = tmp_path / "runs"
    for name in (plots.GRID_FILE, plots.AC_FILE, plots.WAKE_FILE):
        (base / name).parent.mkdir(parents=True, exist_ok=True)
    with open(os.path.join(CASES, "grid_xy2.dat")) as f:
        (base / plots.GRID_FILE).write_text(f.read())
    write_ac(base / plots.AC_FILE)
    write_wake(base / plots.WAKE_FILE)
    return base


# ---- known residual ------------------------------------------------------------------------------
def test_residual_of_a_known_grid():
    # on the symmetric grid x*y^2 leaves E2*x*(y^2 - mean(y^2)) after the fit
    cols = plots.read_grid(os.path.join(CASES, "grid_xy2.dat"))
    mean_y2 = float(np.mean(np.linspace(-0.16, 0.16, 9) ** 2))
    expected = 100 * E2 * cols["xin"] * (cols["yin"] ** 2 - mean_y2) / FS
    assert plots.residual_pct(cols) == pytest.approx(expected, abs=1e-9)


def test_pure_product_has_no_residual():
    cols = plots.read_grid(os.path.join(CASES, "grid_pure.dat"))
    assert np.max(np.abs(plots.residual_pct(cols))) == pytest.approx(0.0, abs=1e-9)


def test_curves_are_one_per_x_in_y_order():
    cols = plots.read_grid(os.path.join(CASES, "grid_pure.dat"))
    curves = plots.curves_by_x(cols, cols["vo"])
    assert [round(1e3 * x) for x, _, _ in curves] == list(range(-80, 81, 20))
    for x, y, v in curves:
        assert np.all(np.diff(y) > 0)
        assert v == pytest.approx(15.04 * x * y, abs=1e-12)


# ---- known corner and settling -------------------------------------------------------------------
def test_single_pole_corner(tmp_path):
    write_ac(tmp_path / "ac.dat")
    cols = plots.read_ac(str(tmp_path / "ac.dat"))
    for name in plots.AC_COLUMNS[1:]:
        assert plots.minus_3db_hz(cols["frequency"], cols[name]) == pytest.approx(FC, rel=0.01)


def test_no_corner_in_the_sweep(tmp_path):
    write_ac(tmp_path / "ac.dat", fc=1e10)
    cols = plots.read_ac(str(tmp_path / "ac.dat"))
    assert plots.minus_3db_hz(cols["frequency"], cols["db_x_yp"]) is None


@pytest.mark.parametrize("start", [0.0, plots.PD_RELEASE_US])
def test_settling_of_an_exponential(tmp_path, start):
    # 100 mV falling with TAU_US enters the 1% FS band after TAU_US*ln(0.1/band)
    write_wake(tmp_path / "wake.dat")
    cols = plots.read_wake(str(tmp_path / "wake.dat"))
    t_us = 1e6 * cols["time"]
    delay = plots.RAMP_US if start == 0.0 else 0.0
    expected = delay + TAU_US * np.log(0.1 / (0.01 * FS))
    got = plots.settle_us(t_us, cols["out_v"] - cols["final_v"], start, start + 50.0)
    assert got == pytest.approx(expected, abs=0.01)


# ---- files that cannot be read -------------------------------------------------------------------
@pytest.mark.parametrize("name", ["grid_malformed.dat", "grid_nocolumn.dat", "no_such_file.dat"])
def test_bad_grid_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_grid(os.path.join(CASES, name))


def test_short_grid_fails(tmp_path):
    lines = open(os.path.join(CASES, "grid_pure.dat")).read().splitlines()
    (tmp_path / "grid.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="not 9x9"):
        plots.read_grid(str(tmp_path / "grid.dat"))


def test_garbled_ac_fails(tmp_path):
    write_ac(tmp_path / "ac.dat", bad_line=100)
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_ac(str(tmp_path / "ac.dat"))


def test_short_ac_fails(tmp_path):
    write_ac(tmp_path / "ac.dat", points=10)
    with pytest.raises(plots.PlotError, match="rising sweep"):
        plots.read_ac(str(tmp_path / "ac.dat"))


def test_missing_ac_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such data file"):
        plots.read_ac(str(tmp_path / "ac.dat"))


def test_wake_without_a_column_fails(tmp_path):
    write_wake(tmp_path / "wake.dat", columns=("time", "out_v", "vref_v"))
    with pytest.raises(plots.PlotError, match="final_v"):
        plots.read_wake(str(tmp_path / "wake.dat"))


def test_cut_wake_fails(tmp_path):
    write_wake(tmp_path / "wake.dat", end_us=400.0)
    with pytest.raises(plots.PlotError, match="600 us"):
        plots.read_wake(str(tmp_path / "wake.dat"))


def test_non_finite_wake_fails(tmp_path):
    write_wake(tmp_path / "wake.dat")
    text = (tmp_path / "wake.dat").read_text().splitlines()
    text[50] = " ".join(["nan"] * len(plots.WAKE_COLUMNS))
    (tmp_path / "wake.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="non-finite"):
        plots.read_wake(str(tmp_path / "wake.dat"))


# ---- the script ----------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", [plots.GRID_FILE, plots.AC_FILE, plots.WAKE_FILE])
def test_a_missing_run_fails_and_draws_nothing(tmp_path, capsys, missing):
    base = runs(tmp_path)
    os.remove(base / missing)
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["plots.py", "--runs", str(base), "--out", str(out)]) == 1
    assert "ERROR" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_good_runs_draw_four_pictures(tmp_path):
    from PIL import Image

    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["plots.py", "--runs", str(runs(tmp_path)), "--out", str(out)]) == 0
    names = sorted(p.name for p in out.iterdir())
    assert names == ["plot-ac.png", "plot-residual.png", "plot-transfer.png", "plot-wake.png"]
    for name in names:
        assert Image.open(out / name).size == (700, 450)
        assert (out / name).stat().st_size < 60000


def test_caption_names_command_and_corner():
    for bench in ("grid", "ac", "wake"):
        assert f"signoff sim signoff/rhowatt.toml {bench} --corner typ" in plots.caption(bench)
