#!/usr/bin/env python3
# ======================================================================================================
# dynamics.py: lag budget of the currents that cancel at N
# ======================================================================================================
"""Usage: python3 doc/dynamics.py CORNER=RUNDIR [CORNER=RUNDIR ...]

Each RUNDIR holds the lags_i1_L1_L2.dat and lags_i2_L1_L2.dat files of
scripts/run_block.sh benches/blocks/rw_lags.sp CORNER RUNDIR.
"""
import math
import os
import sys

import numpy as np

LEVELS = ("0.2", "0.36", "1", "1.64", "1.8")   # I1, I2 in units of I0
FS_I = 0.8                                      # full-scale input current, units of I0
FS_NET = FS_I * FS_I                            # net current at N for out = FS, units of I0
F_LAG = 10e3                                    # the lags are read from the phase here
COLUMNS = ["frequency", "r4", "x4", "rm", "xm", "rg", "xg"]

# common lags, per corner: GM output (x, y) and TIA closed loop, -3 dB in Hz
# (scripts/run_block.sh benches/blocks/rw_gm.sp and rw_tia.sp at each corner)
COMMON = {
    "typ":       {"gm_x": 0.55e6, "gm_y": 0.77e6, "tia": 2.08e6},
    "slow_cold": {"gm_x": 0.53e6, "gm_y": 0.72e6, "tia": 1.42e6},
    "fast_hot":  {"gm_x": 0.54e6, "gm_y": 0.79e6, "tia": 3.41e6},
}

# the step rows: the driven input from +80 % to -80 % FS, the other at +FS or -FS
STEP_FROM, STEP_TO = 0.8, -0.8
DT = 1e-9
T_END = 8e-6

# ---- reading the lag deck ---------------------------------------------------------------------------


class LagFileError(RuntimeError):
    pass


def read_response(path):
    """Frequency and the complex responses of I4, of the mirror's output and of the driven loop gate."""
    if not os.path.isfile(path):
        raise LagFileError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise LagFileError(f"{path}: header {header} is not {' '.join(COLUMNS)}")
        try:
            data = np.array([[float(v) for v in line.split()] for line in handle if line.strip()])
        except ValueError as err:
            raise LagFileError(f"{path}: unparsed line ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 10:
        raise LagFileError(f"{path}: expected {len(COLUMNS)} columns and ten or more rows")
    if not (data[0, 0] <= F_LAG <= data[-1, 0]):
        raise LagFileError(f"{path}: sweep does not cover {F_LAG:g} Hz")
    return (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4],
            data[:, 5] + 1j * data[:, 6])


def read_corner(rundir):
    """{(drive, I1, I2): (f, H4, Hm)} for both drives and every pair of levels."""
    out = {}
    for drive in ("i1", "i2"):
        for l1 in LEVELS:
            for l2 in LEVELS:
                path = os.path.join(rundir, f"lags_{drive}_{l1}_{l2}.dat")
                out[(drive, float(l1), float(l2))] = read_response(path)
    return out

# ---- lags -------------------------------------------------------------------------------------------


def lag(f, h, f0=F_LAG):
    """First-order time constant from the phase at f0, the sweep's first point taken as DC (negative: a lead)."""
    hf = np.interp(f0, f, h.real) + 1j * np.interp(f0, f, h.imag)
    return -math.tan(np.angle(hf * math.copysign(1.0, h[0].real))) / (2 * math.pi * f0)


def pole(s, tau):
    """First-order lag, or for a negative tau a first-order lead."""
    return 1 / (1 + s * tau) if tau >= 0 else 1 + s * (-tau)


def common(corner, path, s):
    c = COMMON[corner]
    gm = c["gm_x"] if path == "x" else c["gm_y"]
    return 1 / (1 + s / (2 * math.pi * gm)) / (1 + s / (2 * math.pi * c["tia"]))

# ---- chain ------------------------------------------------------------------------------------------


def terms(resp, path, i2_follows_g2=False):
    """The cancelling terms at N, each (weight, lag): I4 and the mirror for x; I4 and I2' for y.

    With i2_follows_g2, I2' is given the lag of g2 at the same I2 (a lag that follows I2)."""
    f, h4, hm, hg = resp[:4]
    if path == "x":
        return [(h4[0].real, lag(f, h4)), (hm[0].real, lag(f, hm))]
    return [(h4[0].real, lag(f, h4)), (-1.0, lag(f, hg) if i2_follows_g2 else 0.0)]


def peaking_measured(resp, path, corner):
    """Largest gain above the first point's, in dB, from the measured responses and the common lags."""
    f, h4, hm = resp[:3]
    net = h4 + hm if path == "x" else h4 + hm - 1.0
    if abs(net[0]) < 0.05:
        return None
    g = np.abs(net * common(corner, path, 2j * math.pi * f) / net[0])
    return 20 * math.log10(max(g.max(), 1.0))


def peaking_fitted(weights_lags, path, corner, f=None):
    f = np.logspace(3, 8, 501) if f is None else f
    s = 2j * math.pi * f
    net = sum(w * pole(s, t) for w, t in weights_lags) * common(corner, path, s)
    dc = sum(w for w, _ in weights_lags)
    if abs(dc) < 0.05:
        return None
    return 20 * math.log10(max(np.abs(net / dc).max(), 1.0))


def first_order_step(u, tau, dt=DT):
    """Response of 1/(1+s*tau) to the sampled input u, held exactly between samples."""
    if tau <= 0:
        return u.copy()
    a = math.exp(-dt / tau)
    y = np.empty_like(u)
    acc = 0.0
    for k, v in enumerate(u):
        acc = a * acc + (1 - a) * v
        y[k] = acc
    return y


def step_response(weights_lags, corner, path, dt=DT, t_end=T_END):
    """Net current at N after a unit step of the driven input current, through each term and the common lags."""
    n = int(round(t_end / dt))
    u = np.ones(n)
    c = COMMON[corner]
    tau_gm = 1 / (2 * math.pi * (c["gm_x"] if path == "x" else c["gm_y"]))
    tau_tia = 1 / (2 * math.pi * c["tia"])
    u = first_order_step(u, tau_gm, dt)
    net = np.zeros(n)
    for w, t in weights_lags:
        if t >= 0:
            net += w * first_order_step(u, t, dt)
        else:
            net += w * (u + (-t) * np.gradient(u, dt))
    return first_order_step(net, tau_tia, dt)


def step_figures(resp_from, step_amplitude, corner, path, i2_follows_g2=False):
    """Overshoot past the final value and excursion against the step's direction, % FS of out."""
    wl = terms(resp_from, path, i2_follows_g2)
    y = step_amplitude * step_response(wl, corner, path)
    final = step_amplitude * sum(w for w, _ in wl)
    direction = math.copysign(1.0, final)
    overshoot = max(0.0, (direction * (y - final)).max())
    against = max(0.0, (-direction * y).max())
    return 100 * overshoot / FS_NET, 100 * against / FS_NET


def mirror_lag_allowed(tau4, a4, am, corner, peak_db=1.0):
    """Largest mirror lag (s) for which the x path's fitted peaking stays within peak_db."""
    lo, hi = 0.0, 5e-6
    if (peaking_fitted([(a4, tau4), (am, lo)], "x", corner) or 0) > peak_db:
        return 0.0
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if (peaking_fitted([(a4, tau4), (am, mid)], "x", corner) or 0) > peak_db:
            hi = mid
        else:
            lo = mid
    return lo

def s3_coupling(corner, lags):
    """Largest |dI6/dI2| over frequency and operating points, with GM_V's output lag in front."""
    best, where = 0.0, None
    for l1 in LEVELS:
        for l2 in LEVELS:
            f, _, hm = lags[("i2", float(l1), float(l2))][:3]
            g = np.abs(hm / (1 + 1j * f / COMMON[corner]["gm_y"]))
            k = int(g.argmax())
            if g[k] > best:
                best, where = float(g[k]), (float(l1), float(l2), float(f[k]))
    return best, where

# ---- the budget -------------------------------------------------------------------------------------


def level(frac_fs, path_sign):
    """Input current in units of I0 at a fraction of FS (I1 = I0 - i1, I2 = I0 + i2)."""
    return round(1 + path_sign * FS_I * frac_fs, 2)


def budget(corner, lags):
    rows = []
    for path in ("x", "y"):
        for other in (1.0, -1.0):
            if path == "x":
                i2 = level(other, +1)
                start, end = level(STEP_FROM, -1), level(STEP_TO, -1)
                least = min(start, end)
                resp = lags[("i1", least, i2)]
                amp = end - start
            else:
                i1 = level(other, -1)
                start, end = level(STEP_FROM, +1), level(STEP_TO, +1)
                least = min(start, end)
                resp = lags[("i2", i1, least)]
                amp = end - start
            wl = terms(resp, path)
            over, against = step_figures(resp, amp, corner, path)
            back_over, back_against = step_figures(resp, -amp, corner, path)
            g2_over, g2_against = (step_figures(resp, amp, corner, path, True) if path == "y" else (None, None))
            pk_meas = max(p for p in (peaking_measured(lags[(("i1" if path == "x" else "i2"),) + k], path, corner)
                                      for k in _points(path, other)) if p is not None)
            rows.append({
                "path": path, "other": other, "tau4_ns": 1e9 * wl[0][1], "tau2_ns": 1e9 * wl[1][1],
                "peak_db": pk_meas, "overshoot_pct": max(over, back_over),
                "against_pct": max(against, back_against),
                "g2_against_pct": g2_against, "g2_overshoot_pct": g2_over,
            })
    return rows


def _points(path, other):
    """Operating points of the peaking row: the driven input at zero and at +-FS, the other at +-80 % or +-FS."""
    pts = []
    for driven in (0.0, 1.0, -1.0):
        for o in ((0.8 * other, other) if driven else (0.8 * other,)):
            if path == "x":
                pts.append((_near(level(driven, -1)), _near(level(o, +1))))
            else:
                pts.append((_near(level(o, -1)), _near(level(driven, +1))))
    return pts


def _near(v):
    return min((float(l) for l in LEVELS), key=lambda l: abs(l - v))


def main(argv):
    if not argv or any("=" not in a for a in argv):
        print(__doc__, file=sys.stderr)
        return 2
    for arg in argv:
        corner, rundir = arg.split("=", 1)
        if corner not in COMMON:
            print(f"dynamics: unknown corner {corner}", file=sys.stderr)
            return 2
        lags = read_corner(rundir)
        print(f"\n{corner}: step of the driven input +80 -> -80 % FS and back, lags at its least current")
        print("| path | other input | I4 lag (ns) | cancelling lag (ns) | peaking (dB) | overshoot (% FS) | against (% FS) |")
        print("|---|---|---|---|---|---|---|")
        for r in budget(corner, lags):
            print(f"| {r['path']} | {r['other']:+.0%} FS | {r['tau4_ns']:.0f} | {r['tau2_ns']:.0f} | "
                  f"{r['peak_db']:.2f} | {r['overshoot_pct']:.1f} | {r['against_pct']:.1f} |")
        for r in budget(corner, lags):
            if r["path"] == "y":
                print(f"y path, other input {r['other']:+.0%} FS, I2' lagged as g2: overshoot "
                      f"{r['g2_overshoot_pct']:.1f} % FS, against {r['g2_against_pct']:.1f} % FS")
        f, h4, hm = lags[("i1", 0.2, 1.8)][:3]
        allowed = mirror_lag_allowed(lag(f, h4), h4[0].real, hm[0].real, corner)
        print(f"mirror lag allowed for 1 dB at x = +FS, y = +FS: {1e9 * allowed:.0f} ns "
              f"(I4's own lag {1e9 * lag(f, h4):.0f} ns, the mirror's today {1e9 * lag(f, hm):.0f} ns)")
        coupling, where = s3_coupling(corner, lags)
        print(f"I6 from I2 through s3, behind GM_V's lag, largest: {coupling:.3f} at {where[2] / 1e3:.0f} kHz, "
              f"I1 = {where[0]:g} I0, I2 = {where[1]:g} I0 (the core bench bounds its step answer)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
