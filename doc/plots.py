#!/usr/bin/env python3
# ======================================================================================================
# plots.py: datasheet curves from the typical-corner runs
# ======================================================================================================
"""Usage: python3 doc/plots.py [--runs DIR] [--out DIR]"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402

# ---- runs and figures --------------------------------------------------------------------------------
CORNER       = "typ"
CORNER_TEXT  = "tt, 3.3 V, 27 C"
CONFIG       = "signoff/rhowatt.toml"
GRID_FILE    = "rhowatt.sim.grid/spec/grid/typ/grid.dat"
AC_FILE      = "rhowatt.sim.ac/spec/ac/typ/ac.dat"
WAKE_FILE    = "rhowatt.sim.wake/spec/wake/typ/wake.dat"
AC_COLUMNS   = ("frequency", "db_x_yp", "db_x_yn", "db_y_xp", "db_y_xn")
WAKE_COLUMNS = ("time", "out_v", "vref_v", "final_v")

# ---- wake bench's stimulus (benches/wake.sp) ---------------------------------------------------------
RAMP_US       = 10.0      # supply ramp from 0 to vdd
PD_HIGH_US    = 200.0
PD_RELEASE_US = 300.0
WAKE_END_US   = 600.0
BAND          = 0.01 * fit.FS_OUT

# ---- picture size ------------------------------------------------------------------------------------
WIDTH_IN  = 7.0
HEIGHT_IN = 4.5
DPI       = 100


class PlotError(Exception):
    """A data file is missing or does not hold what its bench writes."""


def caption(bench):
    return (f"Data: signoff sim {CONFIG} {bench} --corner {CORNER} ({CORNER_TEXT}).\n"
            f"rw_core and rw_mirror extracted, the other blocks schematic with estimated wire loads.")


# ---- reading -----------------------------------------------------------------------------------------
def read_columns(path, names):
    """An ngspice wrdata file (single scale, vector names) holding at least the columns NAMES."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such data file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip() and not ln.startswith("#")]
    if len(lines) < 2:
        raise PlotError(f"{path}: no data")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise PlotError(f"{path}: missing columns {missing} (header: {header})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            rows.append([float(v) for v in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed line: {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite values")
    return {n: data[:, header.index(n)] for n in names}


def read_grid(path):
    try:
        cols = fit.read_wrdata(path)
    except fit.FitError as e:
        raise PlotError(str(e)) from None
    xs, ys = np.unique(np.round(cols["xin"], 9)), np.unique(np.round(cols["yin"], 9))
    if len(cols["vo"]) != 81 or len(xs) != 9 or len(ys) != 9:
        raise PlotError(f"{path}: {len(cols['vo'])} points on {len(xs)} x and {len(ys)} y values, not 9x9")
    return cols


def read_ac(path):
    cols = read_columns(path, AC_COLUMNS)
    f = cols["frequency"]
    if len(f) < 40 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise PlotError(f"{path}: the frequency column is not a rising sweep of 40 points or more")
    return cols


def read_wake(path):
    cols = read_columns(path, WAKE_COLUMNS)
    t = cols["time"]
    if np.any(np.diff(t) <= 0) or t[-1] < 0.99 * WAKE_END_US * 1e-6:
        raise PlotError(f"{path}: the time column does not rise to {WAKE_END_US:g} us")
    return cols


# ---- derived curves ----------------------------------------------------------------------------------
def residual_pct(cols):
    """Residual of the best-fit surface at each grid point, in % of the output full scale."""
    res = fit.fit_surface(cols["xin"], cols["yin"], cols["vo"])[4]
    return 100.0 * res / fit.FS_OUT


def curves_by_x(cols, values):
    """(x, y sorted, values sorted by y) for each x of the grid."""
    x = np.round(cols["xin"], 9)
    out = []
    for xv in np.unique(x):
        on = x == xv
        order = np.argsort(cols["yin"][on])
        out.append((xv, cols["yin"][on][order], np.asarray(values)[on][order]))
    return out


def minus_3db_hz(freq, db):
    """First fall of the response through its first point less 3 dB (log-interpolated), or None."""
    rel = db - db[0]
    below = np.nonzero(rel < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    k = below[0]
    w = (-3.0 - rel[k - 1]) / (rel[k] - rel[k - 1])
    return float(10 ** (np.log10(freq[k - 1]) + w * (np.log10(freq[k]) - np.log10(freq[k - 1]))))


def settle_us(t_us, dev, start_us, end_us):
    """Time after START_US at which |dev| last enters the band within the window (interpolated)."""
    on = (t_us >= start_us) & (t_us <= end_us)
    outside = np.nonzero(on & (np.abs(dev) > BAND))[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(t_us) or not on[k + 1]:
        return None
    a, b = abs(dev[k]), abs(dev[k + 1])
    return float(t_us[k] + (a - BAND) / (a - b) * (t_us[k + 1] - t_us[k]) - start_us)


# ---- drawing -----------------------------------------------------------------------------------------
def figure(plt, bench):
    fig = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    fig.text(0.01, 0.015, caption(bench), fontsize=7, color="0.3")
    return fig


def save(fig, path):
    from PIL import Image

    # a 64-colour palette keeps each picture to a few tens of kB
    fig.canvas.draw()
    rgb = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba()).convert("RGB")
    rgb.quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path}")


def plot_transfer(plt, cols, path):
    fig = figure(plt, "grid")
    ax = fig.add_axes([0.12, 0.17, 0.65, 0.74])
    vo = 1e3 * cols["vo"]
    for xv, y, v in curves_by_x(cols, vo):
        ax.plot(1e3 * y, v, marker="o", markersize=3, label=f"x = {1e3 * xv:+.0f} mV")
    ax.set_xlabel("y = vsp - vsn (mV)")
    ax.set_ylabel("out - vref (mV)")
    ax.set_title("DC transfer over the 9x9 grid")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    save(fig, path)
    plt.close(fig)


def plot_residual(plt, cols, path):
    res = residual_pct(cols)
    k, a, b, c, _ = fit.fit_surface(cols["xin"], cols["yin"], cols["vo"])
    fig = figure(plt, "grid")
    ax = fig.add_axes([0.12, 0.17, 0.65, 0.74])
    for xv, y, r in curves_by_x(cols, res):
        ax.plot(1e3 * y, r, marker="o", markersize=3, label=f"x = {1e3 * xv:+.0f} mV")
    ax.set_xlabel("y = vsp - vsn (mV)")
    ax.set_ylabel("residual (% FS)")
    ax.set_title(f"Residual from k*x*y + a*x + b*y + c (k = {k:.3f} 1/V), largest "
                 f"{np.max(np.abs(res)):.3f} % FS", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    save(fig, path)
    plt.close(fig)


def plot_ac(plt, cols, path):
    fig = figure(plt, "ac")
    ax = fig.add_axes([0.11, 0.17, 0.62, 0.74])
    freq = cols["frequency"]
    labels = {"db_x_yp": "from x, y = +160 mV", "db_x_yn": "from x, y = -160 mV",
              "db_y_xp": "from y, x = +80 mV", "db_y_xn": "from y, x = -80 mV"}
    for name, label in labels.items():
        db = cols[name]
        corner = minus_3db_hz(freq, db)
        text = "no -3 dB point" if corner is None else f"-3 dB at {corner / 1e3:.0f} kHz"
        ax.semilogx(freq, db - db[0], label=f"{label}\n{10 ** (db[0] / 20):.3f} V/V, {text}")
    ax.axhline(-3.0, color="0.5", linestyle="--", linewidth=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain against its 100 Hz value (dB)")
    ax.set_title("Small-signal response from each input")
    ax.set_ylim(-30, 6)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)
    save(fig, path)
    plt.close(fig)


def plot_wake(plt, cols, path):
    fig = figure(plt, "wake")
    t_us = 1e6 * cols["time"]
    out, final = cols["out_v"], cols["final_v"]
    dev = out - final
    top = 1.05 * max(float(np.max(out)), 1.0)
    panels = [("after the supply ramp starts", 0.0, (0.0, RAMP_US), "supply ramp"),
              ("after the pd release", PD_RELEASE_US, (PD_HIGH_US - PD_RELEASE_US, 0.0), "pd high")]
    for n, (title, start, span, shade) in enumerate(panels):
        ax = fig.add_axes([0.09 + 0.46 * n, 0.18, 0.39, 0.71])
        on = (t_us >= start - 2.0) & (t_us <= start + 50.0)
        ax.axvspan(*span, color="0.88", label=shade)
        ax.plot(t_us[on] - start, out[on], label="out")
        ax.plot(t_us[on] - start, cols["vref_v"][on], label="vref pin", linewidth=0.8)
        ax.axhline(final[0], color="tab:green", linewidth=0.8, label=f"final value {final[0]:.3f} V")
        settle = settle_us(t_us, dev, start, start + 50.0)
        if settle is not None:
            ax.axvline(settle, color="tab:red", linestyle="--", linewidth=0.8)
            ax.text(settle, 0.93 * top, f" within 1% FS\n after {settle:.1f} us", color="tab:red",
                    fontsize=8, va="top")
        ax.set_xlim(-2.0, 50.0)
        ax.set_ylim(-0.05, top)
        ax.set_xlabel(f"time {title} (us)", fontsize=9)
        if n == 0:
            ax.set_ylabel("voltage (V)")
        ax.grid(True, alpha=0.3)
        ax.legend(loc="lower right", fontsize=7)
    fig.suptitle("Start-up at x = +80 mV, y = +160 mV", fontsize=11)
    save(fig, path)
    plt.close(fig)


# ---- main --------------------------------------------------------------------------------------------
def main(argv):
    runs = os.path.join(ROOT, "build", "signoff")
    out = os.path.join(ROOT, "doc")
    args = list(argv[1:])
    while args:
        key = args.pop(0)
        if key in ("--runs", "--out") and args:
            if key == "--runs":
                runs = args.pop(0)
            else:
                out = args.pop(0)
        else:
            print(__doc__, file=sys.stderr)
            return 2
    try:
        grid = read_grid(os.path.join(runs, GRID_FILE))
        ac = read_ac(os.path.join(runs, AC_FILE))
        wake = read_wake(os.path.join(runs, WAKE_FILE))
    except PlotError as e:
        print(f"ERROR plots.py: {e}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot_transfer(plt, grid, os.path.join(out, "plot-transfer.png"))
    plot_residual(plt, grid, os.path.join(out, "plot-residual.png"))
    plot_ac(plt, ac, os.path.join(out, "plot-ac.png"))
    plot_wake(plt, wake, os.path.join(out, "plot-wake.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
