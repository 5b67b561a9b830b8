#!/usr/bin/env python3
# ======================================================================================================
# model.py: model against transistors over the grid and edges
# ======================================================================================================
"""Usage: python3 benches/model.py [DIR]   (a signoff command bench; DIR defaults to $SIGNOFF_DIR)"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402
import fit  # noqa: E402

OSDI = ch.OSDI
SOURCE = os.path.join(ROOT, "model", "rhowatt.va")
FS_OUT = fit.FS_OUT
COLUMNS = ("xin", "yin", "vo")

# ---- sweeps: (file, analysis, points)
SWEEPS = (
    ("grid",   "dc Vx -0.08 0.08 0.02 Vy -0.16 0.16 0.04", 81),
    ("edge_x", "dc Vy -0.2 0.2 0.05 Vx -0.1 0.1 0.2",      18),
    ("edge_y", "dc Vx -0.1 0.1 0.025 Vy -0.2 0.2 0.4",     18),
)

# ---- small-signal cases, as benches/ac.sp: (curve, driven source, held source, held value)
AC_CASES = (
    ("x_yp", "Vx", "Vy", 0.16),
    ("x_yn", "Vx", "Vy", -0.16),
    ("y_xp", "Vy", "Vx", 0.08),
    ("y_xn", "Vy", "Vx", -0.08),
)
AC_SWEEP = "ac dec 40 100 100meg"

DRIVE = """\
Bisp isp_s 0 V = 0.4 + v(xin)/2
Bisn isn_s 0 V = 0.4 - v(xin)/2
Risp isp_s isp 1k
Risn isn_s isn 1k
Bvsp vsp_s 0 V = 0.4 + v(yin)/2
Bvsn vsn_s 0 V = 0.4 - v(yin)/2
Rvsp vsp_s vsp 20k
Rvsn vsn_s vsn 20k
Vref vref_s 0 0.6
Rref vref_s vref 1k
Cload out 0 2p
"""


class CompareError(Exception):
    """The two runs cannot be compared point by point."""


# ---- decks

def control(tag):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, analysis, _ in SWEEPS:
        lines += [analysis, "let vo = v(out) - v(vref)", "let xin = v(xin)", "let yin = v(yin)",
                  f"wrdata {tag}_{name}.dat xin yin vo"]
    return "\n".join(lines + [".endc", ".end", ""])


def ac_control(tag):
    """.ac from each input with the other held: a wrdata of the gain in dB for each case."""
    lines = []
    for name, driven, held, value in AC_CASES:
        other = "Vy" if driven == "Vx" else "Vx"
        lines += [f"alter {driven} dc = 0", f"alter {held} dc = {value}", f"alter @{driven}[acmag] = 1",
                  f"alter @{other}[acmag] = 0", AC_SWEEP, "let db = vdb(out)", f"wrdata {tag}_ac_{name}.dat db"]
    return lines


def model_deck(inc):
    text = "\n".join([
        "model bench: rhowatt_va over the grid and the full-scale edges, and its bandwidth",
        f".include {inc}",
        DRIVE,
        "xdut isp isn vsp vsn vref out rhowatt_va",
        "Vx xin 0 dc 0 ac 0",
        "Vy yin 0 dc 0 ac 0",
        control("model")])
    return text.replace(".endc\n", "\n".join(ac_control("model")) + "\n.endc\n")


def channel_deck(header, netlist):
    benches = os.path.join(ROOT, "benches")
    return "\n".join([
        "model bench: the transistor channel over the grid and the full-scale edges",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'rhowatt.spice')}",
        f".include {os.path.join(benches, 'application.sp')}",
        "xdut vdd 0 isp isn vsp vsn vref out pd rhowatt",
        "Vsup vdd 0 {vdd}",
        "Vpd pd 0 0",
        "Vx xin 0 0",
        "Vy yin 0 0",
        ".option gmin=1e-15",
        control("channel")])


# ---- comparison

def read_sweep(path, points):
    cols = ch.read_table(path, COLUMNS, rows=points)
    return {c: cols[c] for c in COLUMNS}


def worst_error(model, channel):
    """Largest |model - channel| in % FS and the (x, y) where it falls; the points must be the same."""
    for c in ("xin", "yin"):
        if len(model[c]) != len(channel[c]) or len(model[c]) == 0:
            raise CompareError(f"{len(model[c])} model points against {len(channel[c])} transistor points")
        if np.max(np.abs(model[c] - channel[c])) > 1e-9:
            raise CompareError(f"the two runs do not share their {c} points")
    diff = np.abs(np.asarray(model["vo"]) - np.asarray(channel["vo"]))
    k = int(np.argmax(diff))
    return 100.0 * float(diff[k]) / FS_OUT, float(model["xin"][k]), float(model["yin"][k])


def bandwidth_hz(freq, db):
    """First fall through 3 dB below the lowest frequency's gain, linear in frequency as .meas reads."""
    freq, db = np.asarray(freq, dtype=float), np.asarray(db, dtype=float)
    if len(freq) < 2 or len(freq) != len(db) or not np.all(np.isfinite(db)):
        raise CompareError("no response to read a bandwidth from")
    level = db[0] - 3.0
    for k in range(1, len(db)):
        if db[k - 1] >= level > db[k]:
            return float(freq[k - 1] + (db[k - 1] - level) / (db[k - 1] - db[k]) * (freq[k] - freq[k - 1]))
    raise CompareError("the response never falls 3 dB inside the sweep")


def read_ac(directory, tag):
    """Frequencies and the gain in dB of each case, from its wrdata file."""
    curves, freq = {}, None
    for name, *_ in AC_CASES:
        table = ch.read_table(os.path.join(directory, f"{tag}_ac_{name}.dat"), ["frequency", "db"])
        if freq is None:
            freq = table["frequency"]
        elif len(table["frequency"]) != len(freq) or np.max(np.abs(table["frequency"] / freq - 1.0)) > 1e-9:
            raise CompareError(f"the {name} curve does not share the others' frequencies")
        curves[name] = table["db"]
    return freq, curves


def bandwidths(freq, curves):
    """bw_i_khz and bw_v_khz: the lower of each input's two cases."""
    bw = {name: bandwidth_hz(freq, curves[name]) / 1e3 for name in curves}
    return {"bw_i_khz": min(bw["x_yp"], bw["x_yn"]), "bw_v_khz": min(bw["y_xp"], bw["y_xn"])}


def figures(runs):
    """runs: {sweep: (model table, channel table)} -> the bench's figures."""
    err, x, y = worst_error(*runs["grid"])
    edges = [worst_error(*runs[name]) for name in ("edge_x", "edge_y")]
    edge, ex, ey = max(edges, key=lambda e: e[0])
    k_model = fit.fit_surface(runs["grid"][0]["xin"], runs["grid"][0]["yin"], runs["grid"][0]["vo"])[0]
    k_channel = fit.fit_surface(runs["grid"][1]["xin"], runs["grid"][1]["yin"], runs["grid"][1]["vo"])[0]
    return {
        "err_pct": err,
        "err_x_mv": 1e3 * x,
        "err_y_mv": 1e3 * y,
        "edge_err_pct": edge,
        "edge_x_mv": 1e3 * ex,
        "edge_y_mv": 1e3 * ey,
        "k_model": k_model,
        "k_transistors": k_channel,
        "k_diff_pct": 100.0 * (k_model / k_channel - 1.0),
        "gain_err_pct": 100.0 * (k_model / fit.K_IDEAL - 1.0),
    }


# ---- bench

def model_bench(directory):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not os.path.isfile(OSDI):
        raise ch.CharError(f"{OSDI} is missing: run `make model`")
    if os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        raise ch.CharError(f"{OSDI} is older than {SOURCE}: run `make model`")
    directory = os.path.abspath(directory)
    inc = ch.characterise(directory)

    with open(os.path.join(directory, "model_run.sp"), "w") as f:
        f.write(model_deck(inc))
    ch.run_ngspice(directory, "model_run.sp",
                   ch.spiceinit(os.path.join(directory, "spiceinit_model"), [f"osdi {OSDI}"]))
    with open(os.path.join(directory, "channel_run.sp"), "w") as f:
        f.write(channel_deck(os.path.abspath(header), os.path.abspath(netlist)))
    ch.run_ngspice(directory, "channel_run.sp", ch.spiceinit(os.path.join(directory, "spiceinit")))

    runs = {}
    for name, _, points in SWEEPS:
        runs[name] = tuple(read_sweep(os.path.join(directory, f"{tag}_{name}.dat"), points)
                           for tag in ("model", "channel"))
    result = figures(runs)
    result.update(bandwidths(*read_ac(directory, "model")))
    return result


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = model_bench(directory)
    except (ch.CharError, CompareError, fit.FitError) as e:
        print(f"ERROR model.py: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
