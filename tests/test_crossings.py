# ==================================================================================================
# test_crossings.py: scripts/crossings.py on canned bench output
# ==================================================================================================
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402

TIA_TEXT = """Circuit: rw_tia block bench
gain_err_pct = -0.006676
nl_pct = 0.0002817
vos_mv = -0.1988
pm_min_deg = 60.38
bw_cl_khz_cn0p5 = 2080
out_max_v = 1.117
"""
TIA_ROW = "-0.006676 | 0.0002817 | -0.1988 | 60.38 | 2080 | 1.117"


def table(monkeypatch, capsys, runner, bench="rw_tia"):
    monkeypatch.setattr(crossings, "run", runner)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--jobs", "1", "--only", bench])
    status = crossings.main()
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] in crossings.CORNERS:
            rows[cells[0]] = " | ".join(cells[1:])
    return status, rows


# ---- reading a figure ----------------------------------------------------------------------------
def test_figure_at_line_start():
    assert crossings.figure(TIA_TEXT, "nl_pct") == pytest.approx(0.0002817)
    assert crossings.figure(TIA_TEXT, "bw_cl_khz_cn0p5") == pytest.approx(2080)


def test_figure_inside_a_line():
    assert crossings.figure("loop s3: pm_s3_deg = 74.28 at 1.2 MHz\n", "pm_s3_deg") == pytest.approx(74.28)


def test_longer_name_is_not_the_figure():
    assert crossings.figure("gm_i_nl_pct = 0.9\n", "nl_pct") is None
    assert crossings.figure(TIA_TEXT, "no_such_figure") is None


def test_line_start_wins_over_an_earlier_mention():
    text = "core nl_pct = 9.9 (first cut)\nnl_pct = 0.15\n"
    assert crossings.figure(text, "nl_pct") == pytest.approx(0.15)


@pytest.mark.parametrize("text", ["gmia_pm_deg = 70.9\ngmib_pm_deg = 72.4\n",
                                  "gmib_pm_deg = 72.4\ngmia_pm_deg = 70.9\n"])
def test_least_of_a_group_in_both_orders(text):
    assert crossings.figure(text, "min:_pm_deg") == pytest.approx(70.9)


def test_least_of_an_absent_group():
    assert crossings.figure(TIA_TEXT, "min:_loop_gain_db") is None


# ---- the tables ----------------------------------------------------------------------------------
def test_every_corner_gives_a_row(monkeypatch, capsys):
    status, rows = table(monkeypatch, capsys, lambda b, c: (b, c, 0, TIA_TEXT))
    assert status == 0
    assert sorted(rows) == sorted(crossings.CORNERS)
    assert set(rows.values()) == {TIA_ROW}


def test_missing_figure_shows_and_fails(monkeypatch, capsys):
    def runner(bench, corner):
        text = TIA_TEXT if corner != "ff_cold" else TIA_TEXT.replace("vos_mv", "vos")
        return bench, corner, 0, text

    status, rows = table(monkeypatch, capsys, runner)
    assert status == 1
    assert rows["ff_cold"] == "-0.006676 | 0.0002817 | - | 60.38 | 2080 | 1.117"
    assert rows["typ"] == TIA_ROW


def test_failed_run_shows_and_fails(monkeypatch, capsys):
    def runner(bench, corner):
        return bench, corner, (1 if corner == "slow_cold" else 0), TIA_TEXT

    status, rows = table(monkeypatch, capsys, runner)
    assert status == 1
    assert rows["slow_cold"] == "FAILED (exit 1)"
    assert rows["fast_hot"] == TIA_ROW


def test_missing_deck_fails(monkeypatch, capsys, tmp_path):
    # the project's own runner, in a tree whose block bench is gone
    (tmp_path / "scripts").mkdir()
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "scripts", "run_block.sh"), tmp_path / "scripts" / "run_block.sh")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--jobs", "2", "--only", "rw_tia"])
    assert crossings.main() == 1
    out = capsys.readouterr().out
    for corner in crossings.CORNERS:
        assert f"| {corner} | FAILED (exit 1) |" in out


# ---- options -------------------------------------------------------------------------------------
@pytest.mark.parametrize("argv", [["--only", "rw_tia", "--jobs", "1"], ["--jobs", "1", "--only", "rw_tia"]])
def test_only_stops_at_the_next_option(monkeypatch, capsys, argv):
    seen = []
    monkeypatch.setattr(crossings, "run", lambda b, c: (seen.append(b), (b, c, 0, TIA_TEXT))[1])
    monkeypatch.setattr(sys, "argv", ["crossings.py"] + argv)
    assert crossings.main() == 0
    assert set(seen) == {"rw_tia"}


def test_unknown_bench_is_refused(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run", lambda b, c: pytest.fail("nothing may run"))
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--only", "rw_nokit"])
    assert crossings.main() == 2
