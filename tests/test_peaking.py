# ==================================================================================================
# test_peaking.py: gain peaking arithmetic of the ac bench
# ==================================================================================================
"""Usage: python3 -m pytest tests/test_peaking.py

Known-answer tests of benches/peaking.inc on the linear decks of tests/cases/make_peaking_cases.py,
run through ngspice. The expected peaking is the second-order response |1/(1 - u^2 + j u/Q)|, u = f/f0,
on the bench's own frequency points, worked out here from each deck's Q constants."""
import os
import re

import numpy as np
import pytest

import spice_case

ROOT  = spice_case.ROOT
CASES = spice_case.CASES
F0    = 1e6
TOL   = 2e-3                    # dB

# Q = q0 + a*x + b*y + c*x^2 of each path (make_peaking_cases.py)
Q = {
    "peaking_ab.sp": ((2.1, 0.0, 2.5, -20.0), (1.2, -4.0, -1.0, 0.0)),
    "peaking_ba.sp": ((1.6, 0.0, 2.5, -20.0), (1.9, -4.0, -1.0, 0.0)),
}

# case: driven path and DC inputs (x, y) in V
CASES_DC = {
    "x_yp": ("x", 0.0, 0.16), "x_yn": ("x", 0.0, -0.16),
    "y_xp": ("y", 0.08, 0.0), "y_xn": ("y", -0.08, 0.0),
    "x_pp": ("x", 0.1, 0.2), "y_pp": ("y", 0.1, 0.2),
    "x_pn": ("x", 0.1, -0.2), "y_pn": ("y", 0.1, -0.2),
    "x_np": ("x", -0.1, 0.2), "y_np": ("y", -0.1, 0.2),
    "x_nn": ("x", -0.1, -0.2), "y_nn": ("y", -0.1, -0.2),
}
AC_POINTS = 100.0 * 10 ** (np.arange(40, 241) / 40)    # at and above 1 kHz, point 40 first
SP_POINTS = 1e3 * 10 ** (np.arange(0, 101) / 20)


def quality(q, x, y):
    q0, a, b, c = q
    return q0 + a * x + b * y + c * x * x


def expected_peaking(deck, case):
    path, x, y = CASES_DC[case]
    q = quality(Q[deck][0 if path == "x" else 1], x, y)
    f = SP_POINTS if case[2:] in ("pp", "pn", "np", "nn") else AC_POINTS
    u = f / F0
    gain = 20 * np.log10(np.abs(1 / (1 - u * u + 1j * u / q)))
    return float(np.max(gain) - gain[0])


def run(name, tmp_path):
    return spice_case.run_case(name, tmp_path, timeout=120)


def test_closed_form_peak():
    # on a fine grid the sampled peak reaches Q/sqrt(1 - 1/(4 Q^2))
    u = np.linspace(0.5, 1.0, 200001)
    gain = np.abs(1 / (1 - u * u + 1j * u / 2.5))
    assert 20 * np.log10(gain.max()) == pytest.approx(20 * np.log10(2.5 / np.sqrt(1 - 1 / 25)), abs=1e-6)


@pytest.mark.parametrize("deck, worst", [("peaking_ab.sp", "x_yp"), ("peaking_ba.sp", "y_nn")])
def test_peaking_of_every_case_and_the_worst(tmp_path, deck, worst):
    rc, f, log = run(deck, tmp_path)
    assert rc == 0, log
    assert "ERROR" not in log, log
    for case in CASES_DC:
        assert f["peaking_%s_db" % case] == pytest.approx(expected_peaking(deck, case), abs=TOL), case
    values = {case: expected_peaking(deck, case) for case in CASES_DC}
    assert max(values, key=values.get) == worst
    assert f["peaking_db"] == pytest.approx(values[worst], abs=TOL)
    assert values[worst] > 7.5                              # the case is large enough to matter
    assert expected_peaking(deck, "x_pp") > 1.0             # as are the sp analyses'


@pytest.mark.parametrize("deck, says", [
    ("peaking_noport.sp", "ERROR ac: the sp analysis at pp s_3_1 has 1 points"),
    ("peaking_coarse.sp", "ERROR ac: sweep ac1 has 121 points"),
])
def test_bad_deck_fails(tmp_path, deck, says):
    rc, f, log = run(deck, tmp_path)
    assert rc != 0, log
    assert says in log, log
    assert "peaking_db" not in f, f


# ---- the decks against the bench -----------------------------------------------------------------

def analyses(path):
    """The alter, ac and let g lines of a deck's first .control block, in order."""
    with open(path) as f:
        text = f.read()
    block = text[text.index(".control"): text.index(".endc")]
    return [line.strip() for line in block.splitlines()
            if re.match(r"\s*(alter |ac |let g = )", line)]


@pytest.mark.parametrize("deck", sorted(Q) + ["peaking_noport.sp"])
def test_deck_runs_the_bench_sweeps(deck):
    bench = analyses(os.path.join(ROOT, "benches", "ac.sp"))
    assert len(bench) == 16
    assert analyses(os.path.join(CASES, deck)) == bench


def test_bench_and_decks_include_the_arithmetic():
    with open(os.path.join(ROOT, "benches", "ac.sp")) as f:
        assert ".include peaking.inc" in f.read()
    for deck in sorted(n for n in os.listdir(CASES) if re.match(r"peaking_.*\.sp$", n)):
        with open(os.path.join(CASES, deck)) as f:
            assert ".include ../../benches/peaking.inc" in f.read(), deck
