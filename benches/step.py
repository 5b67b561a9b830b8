#!/usr/bin/env python3
# ==================================================================================================
# step.py: overshoot, excursion and settling of full-scale steps
# ==================================================================================================
"""Usage: python3 benches/step.py [FILE]    (post script of the step bench; FILE defaults to
$SIGNOFF_DIR/step.dat, which benches/step.sp writes)"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402

K      = fit.K_IDEAL            # 1/V
FS_OUT = fit.FS_OUT             # V

# ---- schedule of benches/step.sp: name, edge start (s), (x, y) before and after (V) --------------
STEPS = [
    ("x_down_yp",  10e-6, ( 0.08,  0.20), (-0.08,  0.20)),
    ("x_up_yp",    20e-6, (-0.08,  0.20), ( 0.08,  0.20)),
    ("x_down_yn",  40e-6, ( 0.08, -0.20), (-0.08, -0.20)),
    ("x_up_yn",    50e-6, (-0.08, -0.20), ( 0.08, -0.20)),
    ("y_up_xp",    70e-6, ( 0.10, -0.16), ( 0.10,  0.16)),
    ("y_down_xp",  80e-6, ( 0.10,  0.16), ( 0.10, -0.16)),
    ("y_up_xn",   100e-6, (-0.10, -0.16), (-0.10,  0.16)),
    ("y_down_xn", 110e-6, (-0.10,  0.16), (-0.10, -0.16)),
]
WINDOW     = 10e-6              # s, from one edge to the next
AVERAGE    = 1e-6               # s, the value before the edge and the final value
LATE       = 2e-6               # s, still outside the band this close to the next edge: unsettled
BAND       = 0.01               # of FS_OUT
TAKEN      = 0.5                # of the ideal step: a smaller move in its direction is no step
MIN_POINTS = 100                # a window
INPUT_TOL  = 1e-3               # V
UNSETTLED  = 1e6                # us, printed for a step that does not settle
COLUMNS    = ("time", "vo", "xin", "yin")


class StepError(Exception):
    """The record cannot be measured: the run that wrote it did not do its job."""


def read_record(path):
    try:
        cols = fit.read_wrdata(path)
    except fit.FitError as e:
        raise StepError(str(e)) from None
    for name in COLUMNS:
        if name not in cols:
            raise StepError(f"{path}: no column {name}")
    time = cols["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise StepError(f"{path}: time does not increase")
    return {name: cols[name] for name in COLUMNS}


def window_mean(time, value, start, end):
    """Time-weighted mean of a sampled waveform over [start, end]."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.interp(t, time, value)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def settling_time(t, error, band):
    """Time at which |error| last enters the band, linear between samples."""
    outside = np.abs(error) > band
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    e1, e2 = error[last], error[last + 1]
    edge = np.sign(e1) * band
    return float(t[last] + (e1 - edge) / (e1 - e2) * (t[last + 1] - t[last]))


def measure_step(rec, name, start, before, after):
    time, vo = rec["time"], rec["vo"]
    end = start + WINDOW
    if time[0] > start - AVERAGE or time[-1] < end:
        raise StepError(f"step {name}: the record spans {time[0]:.3g} s to {time[-1]:.3g} s")
    inside = (time >= start) & (time <= end)
    if inside.sum() < MIN_POINTS:
        raise StepError(f"step {name}: {inside.sum()} points in its window")

    # inputs against the schedule
    for label, (a, b), value in (("before", (start - AVERAGE, start), before),
                                 ("after", (end - AVERAGE, end), after)):
        x = window_mean(time, rec["xin"], a, b)
        y = window_mean(time, rec["yin"], a, b)
        if abs(x - value[0]) > INPUT_TOL or abs(y - value[1]) > INPUT_TOL:
            raise StepError(f"step {name}: inputs {label} the edge are x = {x:.4g} V, y = {y:.4g} V, "
                            f"the schedule has {value[0]:.4g} V, {value[1]:.4g} V")

    ideal = K * (after[0] * after[1] - before[0] * before[1])
    direction = np.sign(ideal)
    initial = window_mean(time, vo, start - AVERAGE, start)
    final = window_mean(time, vo, end - AVERAGE, end)
    move = direction * (final - initial)
    t = time[inside]
    v = direction * (vo[inside] - initial)

    # excursion against the step until out is halfway to its final value, overshoot after that
    halfway = np.nonzero(v >= 0.5 * move)[0] if move > 0 else np.array([], dtype=int)
    if halfway.size:
        against = max(0.0, float(np.max(-v[: halfway[0] + 1])))
        overshoot = max(0.0, float(np.max(v[halfway[0]:] - move)))
    else:
        against = max(0.0, float(np.max(-v)))
        overshoot = 0.0

    # settling into the band around the final value
    settle = UNSETTLED
    if move >= TAKEN * abs(ideal):
        error = v - move
        if not np.any(np.abs(error[t >= end - LATE]) > BAND * FS_OUT):
            settle = 1e6 * (settling_time(t, error, BAND * FS_OUT) - start)
    return {
        "overshoot": 100 * overshoot / FS_OUT,
        "against": 100 * against / FS_OUT,
        "settle": settle,
        "move": 100 * move / abs(ideal),
    }


def step_figures(rec):
    steps = {name: measure_step(rec, name, start, before, after)
             for name, start, before, after in STEPS}
    figures = {}
    for name, f in steps.items():
        figures[f"overshoot_{name}_pct"] = f["overshoot"]
        figures[f"against_{name}_pct"] = f["against"]
        figures[f"settle_{name}_us"] = f["settle"]
        figures[f"move_{name}_pct"] = f["move"]
    figures["overshoot_pct"] = max(f["overshoot"] for f in steps.values())
    figures["against_pct"] = max(f["against"] for f in steps.values())
    figures["settle_us"] = max(f["settle"] for f in steps.values())
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.dat")
    try:
        figures = step_figures(read_record(path))
    except StepError as e:
        print(f"ERROR step.py: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
