#!/usr/bin/env python3
# ==================================================================================================
# fft.py: THD by FFT of a coherently sampled record
# ==================================================================================================
"""Usage: fft.py FILE PERIOD [COLUMN]    (PERIOD in the unit of the first column; COLUMN vo if not given)"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

HARMONICS = range(2, 11)
LEAK_TOL  = 1e-4        # neighbour bin over fundamental
AXIS_TOL  = 1e-6        # whole periods and samples, relative


class ThdError(Exception):
    """The record cannot give a THD figure."""


# ---- record -----------------------------------------------------------------------------------------
def read_columns(path):
    """The scale (first column) and the named columns of an ngspice wrdata file."""
    try:
        cols = fit.read_wrdata(path)
    except fit.FitError as e:
        raise ThdError(str(e)) from None
    names = list(cols)
    if names[0] in fit.COLUMNS:
        raise ThdError(f"{path}: the first column is {names[0]!r}, not a scale")
    return cols[names[0]], {name: cols[name] for name in names[1:]}


def read_record(path, column="vo"):
    """The scale and one column of an ngspice wrdata file."""
    axis, cols = read_columns(path)
    if column not in cols:
        raise ThdError(f"{path}: no column {column!r} beside the scale (columns: {list(cols)})")
    return axis, cols[column]


def whole(value):
    return abs(value - round(value)) <= AXIS_TOL * max(1.0, abs(value))


def coherent(axis, values, period):
    """Trim a record to whole periods of its scale. Returns (values, periods)."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.shape != values.shape or len(axis) < 3:
        raise ThdError(f"a record needs one scale and one column of equal length, not {axis.shape} and {values.shape}")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise ThdError("non-finite values in the record")
    steps = np.diff(axis)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > AXIS_TOL * step:
        raise ThdError("the scale is not equally spaced and rising")
    if not whole(period / step):
        raise ThdError(f"the period holds {period / step:.6g} samples, not a whole number")

    # the record may end on the first sample of the next period
    n = len(axis)
    if whole(n * step / period):
        periods = round(n * step / period)
    elif whole((n - 1) * step / period):
        periods, values = round((n - 1) * step / period), values[:-1]
    else:
        raise ThdError(f"the record spans {n * step / period:.6g} periods, not a whole number")
    if periods < 1:
        raise ThdError("the record is shorter than one period")
    return values, periods


# ---- spectrum ---------------------------------------------------------------------------------------
def thd(values, periods, leak_tol=LEAK_TOL):
    """THD of a record of whole periods: fundamental at bin PERIODS, harmonics 2..10 at their multiples."""
    values = np.asarray(values, dtype=float)
    n = len(values)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ThdError("the record is not a finite vector")
    if periods < 1 or n % periods:
        raise ThdError(f"{n} samples are not a whole number of samples in each of {periods} periods")
    if max(HARMONICS) * periods >= n / 2:
        raise ThdError(f"{n // periods} samples a period cannot hold harmonic {max(HARMONICS)}")

    amplitude = 2.0 * np.abs(np.fft.rfft(values)) / n
    fundamental = float(amplitude[periods])
    others = np.delete(amplitude[1:], periods - 1)
    if fundamental == 0.0 or np.max(others) >= fundamental:
        raise ThdError("the fundamental is not the largest line: the record holds no tone at the period given")

    # a coherent tone leaves its neighbours empty
    neighbours = [b for b in (periods - 1, periods + 1) if b >= 1 and b % periods]
    leak = max((float(amplitude[b]) / fundamental for b in neighbours), default=0.0)
    if leak > leak_tol:
        raise ThdError(f"leakage {leak:.3g} of the fundamental into its neighbours: the record is not coherent")

    lines = np.array([amplitude[k * periods] for k in HARMONICS]) / fundamental
    return {
        "thd_pct": 100.0 * math.sqrt(float(np.sum(lines ** 2))),
        "fundamental": fundamental,
        "hd_pct": [100.0 * float(h) for h in lines],
        "leak": leak,
    }


def record_thd(path, period, column="vo"):
    axis, values = read_record(path, column)
    values, periods = coherent(axis, values, period)
    return thd(values, periods)


def worst(figures):
    """The (name, value) of the highest figure of a dict."""
    if not figures:
        raise ThdError("no cases to compare")
    name = max(figures, key=lambda k: figures[k])
    return name, figures[name]


# ---- command line -----------------------------------------------------------------------------------
def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        result = record_thd(argv[1], float(argv[2]), argv[3] if len(argv) > 3 else "vo")
    except (ThdError, ValueError) as e:
        print(f"ERROR fft.py: {e}", file=sys.stderr)
        return 1
    print(f"thd_pct = {result['thd_pct']:.6g}")
    for k, h in zip(HARMONICS, result["hd_pct"]):
        print(f"hd{k}_pct = {h:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
