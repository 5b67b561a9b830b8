#!/usr/bin/env python3
# ======================================================================================================
# records.py: long PWM-ripple power records on the model
# ======================================================================================================
"""Usage: python3 benches/records.py RUN OUT   (RUN: a model bench's run folder; see `make records`)"""
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402
import fit  # noqa: E402
import model as bench  # noqa: E402

# ---- the charger's record ----------------------------------------------------------------------------
F_SW      = 500e3       # switching frequency
X_DC      = 0.050       # charge current, 50 % FS
X_RIPPLE  = 0.020       # inductor ripple, +-20 % FS, a triangle
Y_DC      = 0.100       # bus, 50 % FS
Y_RIPPLE  = 0.010       # bus ripple, +-5 % FS, a triangle a quarter period behind
T_SETTLE  = 20e-6       # dropped at the start of each record
T_SHORT   = 40e-6       # the record that both the model and the transistors run
T_LONG    = 2e-3        # the model alone; the current reverses at its middle
STEP      = 10e-9

K = fit.K_IDEAL
_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")
FS_OUT = fit.FS_OUT


class RecordError(Exception):
    """A record did not run or cannot be read."""


def stimulus(t_end, reverse):
    """Sources of xin and yin: triangles at F_SW, the charge current reversed at t_end / 2."""
    period = 1.0 / F_SW
    tri = f"pwl(0 -1 {period / 2:.6e} 1 {period:.6e} -1) r=0"
    sign = f"pwl(0 1 {t_end / 2:.6e} 1 {t_end / 2 + 0.1e-6:.6e} -1)" if reverse else "dc 1"
    return [
        f"Vtx tx 0 {tri}",
        f"Vty ty 0 {tri} td={period / 4:.6e}",
        f"Vsign sign 0 {sign}",
        f"Bx xin 0 V = v(sign)*({X_DC} + {X_RIPPLE}*v(tx))",
        f"By yin 0 V = {Y_DC} + {Y_RIPPLE}*v(ty)",
    ]


def power_error_pct(t, vo, x, y, t_from):
    """Mean output against the mean of K*x*y over the record after t_from, in % FS."""
    keep = t >= t_from
    if np.count_nonzero(keep) < 100:
        raise RecordError("fewer than 100 points after settling")
    tk = t[keep]
    span = tk[-1] - tk[0]
    mean_out = _trapezoid(vo[keep], tk) / span
    mean_power = _trapezoid(K * x[keep] * y[keep], tk) / span
    return 100.0 * (mean_out - mean_power) / FS_OUT


def control(tag, t_end, uic=False):
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP:.3e} {t_end:.6e} 0 {STEP:.3e}" + (" uic" if uic else ""),
        "let vo = v(out) - v(vref)", "let xin = v(xin)", "let yin = v(yin)",
        f"wrdata {tag}.dat xin yin vo", ".endc", ".end", ""])


def deck(kind, run, t_end, reverse, tag):
    drive = stimulus(t_end, reverse)
    if kind == "model":
        # The model's current-dependent lags stall the first step from their operating point
        # ('timestep too small'), so the model starts from zero and settles in T_SETTLE.
        body = [f".include {os.path.join(run, 'model.inc')}", bench.DRIVE,
                "xdut isp isn vsp vsn vref out rhowatt_va", ".option method=gear"]
    else:
        body = [f".include {os.path.join(run, 'header.spice')}",
                f".include {os.path.join(run, 'cells.spice')}",
                f".include {os.path.join(ROOT, 'rhowatt.spice')}",
                f".include {os.path.join(ROOT, 'benches', 'application.sp')}",
                "xdut vdd 0 isp isn vsp vsn vref out pd rhowatt",
                "Vsup vdd 0 {vdd}", "Vpd pd 0 0",
                ".option method=gear reltol=1e-4"]
    return "\n".join([f"records: {tag}"] + body + drive + [control(tag, t_end, uic=kind == "model")])


def run(kind, run_dir, out, t_end, reverse, tag):
    """Runs one record; returns (t, vo, x, y) and the CPU seconds of its ngspice."""
    with open(os.path.join(out, f"{tag}.sp"), "w") as f:
        f.write(deck(kind, run_dir, t_end, reverse, tag))
    extra = [f"osdi {ch.OSDI}"] if kind == "model" else []
    init = ch.spiceinit(os.path.join(out, f"spiceinit_{tag}"), extra)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        ch.run_ngspice(out, f"{tag}.sp", init)
    except ch.CharError as e:
        raise RecordError(str(e)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    cols = ch.read_table(os.path.join(out, f"{tag}.dat"), ("time", "xin", "yin", "vo"))
    return (cols["time"], cols["vo"], cols["xin"], cols["yin"]), cpu


def records(run_dir, out):
    for name in ("model.inc", "header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(run_dir, name)):
            raise RecordError(f"{run_dir}: no {name} (run the model bench there first)")
    os.makedirs(out, exist_ok=True)
    short_model, cpu_model = run("model", run_dir, out, T_SHORT, False, "short_model")
    short_channel, cpu_channel = run("channel", run_dir, out, T_SHORT, False, "short_channel")
    long_model, cpu_long = run("model", run_dir, out, T_LONG, True, "long_model")

    t_m, vo_m, x_m, y_m = short_model
    t_c, vo_c, _, _ = short_channel
    vo_c_on_m = np.interp(t_m, t_c, vo_c)
    keep = t_m >= T_SETTLE
    t_l, vo_l, x_l, y_l = long_model
    half = T_LONG / 2
    first = (t_l >= T_SETTLE) & (t_l < half)
    second = t_l >= half + T_SETTLE
    return {
        "short_power_err_model_pct": power_error_pct(t_m, vo_m, x_m, y_m, T_SETTLE),
        "short_power_err_transistors_pct": power_error_pct(t_c, vo_c, *short_channel[2:], T_SETTLE),
        "short_model_vs_transistors_pct": 100.0 * float(np.max(np.abs(vo_m[keep] - vo_c_on_m[keep]))) / FS_OUT,
        "long_power_err_charge_pct": power_error_pct(t_l[first], vo_l[first], x_l[first], y_l[first], T_SETTLE),
        "long_power_err_discharge_pct": power_error_pct(t_l[second], vo_l[second], x_l[second], y_l[second],
                                                        half + T_SETTLE),
        "cpu_short_model_s": cpu_model,
        "cpu_short_transistors_s": cpu_channel,
        "cpu_long_model_s": cpu_long,
        "run_time_ratio": cpu_channel / cpu_model if cpu_model > 0 else float("inf"),
    }


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = records(os.path.abspath(argv[1]), os.path.abspath(argv[2]))
    except (RecordError, ch.CharError, fit.FitError) as e:
        print(f"ERROR records.py: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
