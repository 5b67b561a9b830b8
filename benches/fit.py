#!/usr/bin/env python3
"""Surface fit of the rhowatt transfer, the post script of the grid and drift benches.

The channel's output against the vref pin is modelled as the best-fit surface

    vo(x, y) = k*x*y + a*x + b*y + c

by least squares over a DC grid; the residual is the nonlinearity (rhowatt specification, Binding rows).
Figures, as the locked rows name them (signoff/rhowatt.limits.toml):

    nl_pct        largest |vo - fit| over the grid, in % of the output full scale FS_OUT
    gain_err_pct  (k / K_IDEAL - 1) * 100, k with its sign (review R1: a wrong sign is a -200% error)
    drift_pct     (k at the run's temperature / k at 27 C - 1) * 100

Data files are ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`: a header
line of vector names and one row of numbers per point, with columns named xin, yin and vo (lines that
start with '#' are comments). Anything
else (a missing file or column, an unparsed line, a non-finite number, too few points) is an error that
ends the script with a non-zero status, so that a run that produced no good data never passes.
"""
import os
import sys

import numpy as np

R0, RF, R1, R2, VREF = 600e3, 470e3, 125e3, 250e3, 0.6
I0 = VREF / R0
K_IDEAL = R0 * RF / (R1 * R2 * VREF)          # 15.04 1/V
FS_OUT = RF * (0.8 * I0) ** 2 / I0            # 0.3008 V: output full scale
COLUMNS = ("xin", "yin", "vo")


class FitError(Exception):
    """The data cannot be fitted: the run that wrote it did not do its job."""


def read_wrdata(path):
    """Read an ngspice wrdata file (single scale, vector names) into a dict of numpy columns."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such data file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines:
        raise FitError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise FitError(f"{path}:{n}: {len(parts)} fields where the header names {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise FitError(f"{path}:{n}: unparsed line: {ln.strip()!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite values")
    cols = {}
    for i, name in enumerate(names):
        cols.setdefault(name, data[:, i])
    missing = [c for c in COLUMNS if c not in cols]
    if missing:
        raise FitError(f"{path}: missing columns {missing} (header: {names})")
    return cols


def fit_surface(x, y, vo):
    """Least-squares fit of vo = k*x*y + a*x + b*y + c. Returns (k, a, b, c, residuals)."""
    x, y, vo = (np.asarray(v, dtype=float) for v in (x, y, vo))
    if not (x.shape == y.shape == vo.shape) or x.ndim != 1:
        raise FitError("x, y and vo must be vectors of one length")
    basis = np.column_stack([x * y, x, y, np.ones_like(x)])
    if len(x) < 9 or np.linalg.matrix_rank(basis) < 4:
        raise FitError(f"{len(x)} points do not determine the four coefficients")
    coef, *_ = np.linalg.lstsq(basis, vo, rcond=None)
    res = vo - basis @ coef
    k, a, b, c = (float(v) for v in coef)
    return k, a, b, c, res


def grid_figures(cols):
    k, a, b, c, res = fit_surface(cols["xin"], cols["yin"], cols["vo"])
    worst = int(np.argmax(np.abs(res)))
    return {
        "nl_pct": 100.0 * float(np.max(np.abs(res))) / FS_OUT,
        "gain_err_pct": 100.0 * (k / K_IDEAL - 1.0),
        "k": k,
        "a": a,
        "b": b,
        "c": c,
        "nl_x_mv": 1e3 * float(cols["xin"][worst]),
        "nl_y_mv": 1e3 * float(cols["yin"][worst]),
    }


def drift_figures(cols_t, cols_27):
    k_t = fit_surface(cols_t["xin"], cols_t["yin"], cols_t["vo"])[0]
    k_27 = fit_surface(cols_27["xin"], cols_27["yin"], cols_27["vo"])[0]
    if k_27 == 0.0:
        raise FitError("the 27 C gain is zero: the channel does not multiply")
    return {"drift_pct": 100.0 * (k_t / k_27 - 1.0), "k_t": k_t, "k_27": k_27}


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    where = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) < 2 or argv[1] not in ("grid", "drift"):
        print("usage: fit.py grid [FILE] | fit.py drift [FILE_T FILE_27]", file=sys.stderr)
        return 2
    try:
        if argv[1] == "grid":
            path = argv[2] if len(argv) > 2 else os.path.join(where, "grid.dat")
            emit(grid_figures(read_wrdata(path)))
        else:
            pt = argv[2] if len(argv) > 2 else os.path.join(where, "drift_t.dat")
            p27 = argv[3] if len(argv) > 3 else os.path.join(where, "drift_27.dat")
            emit(drift_figures(read_wrdata(pt), read_wrdata(p27)))
    except FitError as e:
        print(f"ERROR fit.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
