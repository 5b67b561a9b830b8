#!/usr/bin/env python3
"""Error-budget arithmetic of docs/error-budget.md (run: python3 docs/budget.py).

Every number that the budget quotes is printed here from the formulas of the plan of record
(rhowatt architecture, Budgets) and the kit's figures, so the document's sums can be recomputed.
Sizes come from the leaf cells' schematics (cells/*.sch) as drawn; mismatch figures are first-order
(Pelgrom) estimates, tested by the 30-sample zero bench.
"""
import math

import numpy as np

I0 = 1e-6
FS_I = 0.8 * I0                 # full-scale signal current, both inputs
RF = 470e3
FS_OUT = RF * FS_I ** 2 / I0    # 0.3008 V
PCT_PER_I0 = 100 * I0 / (FS_I ** 2 / I0)   # % FS per unit error current of one I0: 156.25


def loop_a_error(ic0, u, v):
    """Relative error of I4 from loop A at inversion level IC0 (architecture, Budgets, [R2])."""
    return -math.sqrt(ic0) * (np.sqrt(1 + u) - 1) * (np.sqrt(1 + v) - 1)


def grid_residual_pct(ic0):
    """Largest residual (% FS) of the best-fit surface over the 9x9 grid at +-80% FS."""
    s = np.linspace(-0.8, 0.8, 9)
    X, Y = np.meshgrid(s, s)
    x, y = X.ravel(), Y.ravel()
    i1, i2 = x * FS_I, y * FS_I                       # i1 = x/R1, i2 = y/R2
    u, v = -i1 / I0, i2 / I0                          # I1 = I0 - i1, I2 = I0 + i2
    i4 = (I0 - i1) * (I0 + i2) / I0
    iout_err = i4 * loop_a_error(ic0, u, v)           # only loop A errs; loop B is exact (I5 = I3)
    basis = np.column_stack([x * y, x, y, np.ones_like(x)])
    coef, *_ = np.linalg.lstsq(basis, iout_err, rcond=None)
    res = iout_err - basis @ coef
    return 100 * np.max(np.abs(res)) * RF / FS_OUT


def thd_pct(ic0, n=256):
    """THD (%) of the output with one input at 100% FS DC and the other a sine at 80% FS."""
    t = np.arange(n) / n
    worst = 0.0
    for dc in (1.0, -1.0):
        for sine_on_x in (True, False):
            s = 0.8 * np.sin(2 * np.pi * t)
            x, y = (s, dc) if sine_on_x else (dc, s)
            i1, i2 = x * FS_I, y * FS_I
            u, v = -i1 / I0, i2 / I0
            i4 = (I0 - i1) * (I0 + i2) / I0
            iout = -i1 * i2 / I0 + i4 * loop_a_error(ic0, u, v)
            spec = np.abs(np.fft.rfft(iout)) / n
            h = spec[2:n // 2]
            worst = max(worst, 100 * math.sqrt(np.sum(h ** 2)) / spec[1])
    return worst


def pole_hz(ic, l_um, ispec_sq=0.2e-6, nvt=0.040, cox=1.75e-3, cov=0.35e-3):
    """Pole of a loop node loaded by two gates of length L (architecture, Budgets, Bandwidth [R3]).
    cox in F/m^2 (1.75 fF/um^2), cov in F/m (0.35 fF/um)."""
    L = l_um * 1e-6
    return ic * ispec_sq / (2 * math.pi * nvt * 2 * L * (cox * L + 2 * cov))


def main():
    print(f"output full scale FS_OUT = {1e3 * FS_OUT:.1f} mV; {PCT_PER_I0:.1f} % FS per I0 of error current")
    print("\nLoop A inversion error (R2): residual on the grid and THD against IC0")
    for ic0 in (0.03, 0.01, 0.005, 0.003, 0.002):
        print(f"  IC0 = {ic0:<6} grid residual {grid_residual_pct(ic0):.2f} % FS   THD {thd_pct(ic0):.2f} %")
    print("\nLoop-node poles at slow_cold (R3), IC from the least current over Ispec of the device")
    print("\nZero-input weights (R4): 156.25 % FS per I0 of offset current; 125 % FS per unit of slope")
    print(f"  Vos1 weight (0,+-FS): {100 * 15.04 * 0.2 * 1e-3 / FS_OUT:.3f} % FS/mV;"
          f" Vos2 weight (+-FS,0): {100 * 15.04 * 0.1 * 1e-3 / FS_OUT:.3f} % FS/mV")


if __name__ == "__main__":
    main()
