#!/usr/bin/env python3
# ==================================================================================================
# thd.py: THD of the model and static THD of the transistors
# ==================================================================================================
"""Usage: python3 benches/thd.py    (a signoff command bench, run from the project's root)"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fft  # noqa: E402

K       = 15.04             # 1/V
F_SINE  = 10e3              # Hz
PERIOD  = 1.0 / F_SINE
SAMPLES = 256               # a period, transient record
PERIODS = 4                 # recorded
SETTLE  = 2                 # periods before the record
PHASES  = 64                # one period, static decks

# ---- cases: sine input, its amplitude, the DC input and its full scale ---------------------------
INPUTS = {
    "i": ("xin", 0.08, "yin", 0.2),
    "v": ("yin", 0.16, "xin", 0.1),
}
SIGNS = {"pos": 1.0, "neg": -1.0}
CASES = [f"{name}_{sign}" for name in INPUTS for sign in SIGNS]
SOURCE_NAME = {"xin": "Vx", "yin": "Vy"}

INPUT_TOL    = 1e-2         # % THD of the driven input
INPUT_GAIN   = 1e-3         # its amplitude, relative
DC_TOL       = 1e-6         # V, the held input
OUTPUT_RANGE = (0.5, 1.5)   # fundamental over K*amplitude*FS
RUN_LIMIT    = 1800         # s, one ngspice run

FAILED = re.compile(r"^\s*error|fatal|simulation\(s\) aborted|singular matrix|timestep too small|"
                    r"unable to open|no such command|not a valid", re.I | re.M)


class BenchError(Exception):
    """A run or a record of the bench failed."""


# ---- model -------------------------------------------------------------------------------------------
def model(where):
    """Characterise the blocks at this corner: the model's include and its OSDI module."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    try:
        import characterise
    except ImportError as e:
        raise BenchError(f"model/characterise.py cannot be imported: {e}") from None
    try:
        include = characterise.characterise(where)
    except characterise.CharError as e:
        raise BenchError(f"characterisation: {e}") from None
    osdi = os.path.join(ROOT, "build", "model", "rhowatt.osdi")
    for path in (include, osdi):
        if not path or not os.path.isfile(path):
            raise BenchError(f"{path}: the model is not built")
    return os.path.abspath(include), osdi


def application():
    """benches/application.sp without the wire loads, which hang on the transistor channel's nodes."""
    path = os.path.join(ROOT, "benches", "application.sp")
    with open(path) as f:
        lines = f.read().splitlines()
    kept = [ln for ln in lines if not re.match(r"^\.include\s+wires\.sp\s*$", ln, re.I)]
    if len(kept) != len(lines) - 1:
        raise BenchError(f"{path}: no single '.include wires.sp' line to leave out")
    return "\n".join(kept)


# ---- decks -------------------------------------------------------------------------------------------
def signoff_files():
    """$SIGNOFF_HEADER and $SIGNOFF_NETLIST, which signoff writes for the corner."""
    paths = [os.environ.get(var) for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for var, path in zip(("SIGNOFF_HEADER", "SIGNOFF_NETLIST"), paths):
        if not path or not os.path.isfile(path):
            raise BenchError(f"${var} is not a file: {path!r}")
    return paths


def transistor_circuit(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {os.path.join(ROOT, 'benches', 'frame.sp')}",
            "Vsup vdd 0 {vdd}", "Vpd pd 0 0", ".option gmin=1e-15"]


def model_circuit(header, include):
    return [f".include {header}", f".include {include}", application(), "xdut isp isn vsp vsn vref out rhowatt_va"]


def record(path):
    return ["let vo = v(out) - v(vref)", "let xin = v(xin)", "let yin = v(yin)", f"wrdata {path} xin yin vo"]


def deck(kind, name, circuit, osdi=None, with_tran=False, settle=SETTLE, periods=PERIODS):
    """The sine on one input, the other at +FS then at -FS: a .dc through one period of phase and,
    with_tran, a transient at 10 kHz."""
    sine, amplitude, held, fs = INPUTS[name]
    tstep = PERIOD / SAMPLES
    tstart = settle * PERIOD
    tstop = (settle + periods) * PERIOD
    tran_stem = "tran" if kind == "model" else f"tran_{kind}"
    text = [f"thd {kind} {name}: 10 kHz sine at 80% FS on {sine}, {held} at +FS and -FS DC", *circuit,
            f"* phase: {PHASES} steps a period, swept by the .dc and ramped at 10 kHz in the transient",
            f"Vph ph 0 DC 0 PWL(0 0 {tstop:.9g} {PHASES * tstop / PERIOD:.9g})",
            f"B{sine[0]} {sine} 0 V = {amplitude}*sin(2*pi*v(ph)/{PHASES})",
            f"{SOURCE_NAME[held]} {held} 0 {fs}",
            ".control"]
    if osdi:
        text.append(f"pre_osdi {osdi}")
    text += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for sign in SIGNS:
        if sign == "neg":
            text.append(f"alter {SOURCE_NAME[held]} dc = {-fs}")
        if with_tran:
            # fixed output steps from tstart; internal steps a quarter of one keep linearize exact enough
            text += [f"tran {tstep:.9g} {tstop:.9g} {tstart:.9g} {tstep / 4:.9g}",
                     "linearize v(out) v(vref) v(xin) v(yin)",
                     *record(f"{tran_stem}_{name}_{sign}.dat")]
        text += [f"dc Vph 0 {PHASES - 1} 1", *record(f"static_{kind}_{name}_{sign}.dat")]
    text += ['echo "thd_deck_done = 1"', ".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(where, name, text):
    path = os.path.join(where, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=where, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {RUN_LIMIT} s") from None
    log = done.stdout + done.stderr
    with open(os.path.join(where, name + ".log"), "w") as f:
        f.write(log)
    bad = FAILED.search(log)
    if done.returncode != 0 or bad or "thd_deck_done = 1" not in log:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}; see {name}.log)")


# ---- figures -----------------------------------------------------------------------------------------
def measure(path, case, period):
    """THD in % of one record, once its drive, its held input and its output's size and sign are right."""
    name, sign = case.split("_")
    sine, amplitude, held, fs = INPUTS[name]
    try:
        axis, cols = fft.read_columns(path)
        drive_values, periods = fft.coherent(axis, cols[sine], period)
        values, _ = fft.coherent(axis, cols["vo"], period)
        drive, out = fft.thd(drive_values, periods), fft.thd(values, periods)
    except fft.ThdError as e:
        raise BenchError(str(e)) from None

    held_value = SIGNS[sign] * fs
    if drive["thd_pct"] > INPUT_TOL or abs(drive["fundamental"] / amplitude - 1) > INPUT_GAIN:
        raise BenchError(f"{path}: the drive on {sine} is not a {amplitude} V sine")
    if np.max(np.abs(cols[held] - held_value)) > DC_TOL:
        raise BenchError(f"{path}: {held} is not held at {held_value} V")
    ideal = K * amplitude * fs
    if not OUTPUT_RANGE[0] <= out["fundamental"] / ideal <= OUTPUT_RANGE[1]:
        raise BenchError(f"{path}: output fundamental {out['fundamental']:.4g} V where the product gives {ideal:.4g} V")

    # the output tone follows the drive with the sign of the held input
    ratio = np.fft.rfft(values)[periods] / np.fft.rfft(drive_values)[periods]
    if math.copysign(1.0, ratio.real) != SIGNS[sign]:
        raise BenchError(f"{path}: the output tone has the wrong sign")
    return out["thd_pct"]


def summarise(tran, transistor, model_static):
    """The bench's figures from the THD of each case (i_pos, i_neg, v_pos, v_neg) of the model's
    transient, the transistors' .dc and the model's .dc."""
    figures = {}
    for case in CASES:
        figures[f"thd_{case}_pct"] = tran[case]
        figures[f"thd_static_{case}_pct"] = transistor[case]
        figures[f"thd_model_static_{case}_pct"] = model_static[case]
    for name in INPUTS:
        cases = [f"{name}_{sign}" for sign in SIGNS]
        figures[f"thd_{name}_pct"] = fft.worst({c: tran[c] for c in cases})[1]
        figures[f"thd_static_{name}_pct"] = fft.worst({c: transistor[c] for c in cases})[1]
    figures["thd_tie_pct"] = fft.worst({c: abs(transistor[c] - model_static[c]) for c in CASES})[1]
    return figures


def run(where):
    header, netlist = signoff_files()
    include, osdi = model(where)
    for name in INPUTS:
        simulate(where, f"thd_model_{name}", deck("model", name, model_circuit(header, include), osdi, True))
        simulate(where, f"thd_transistor_{name}", deck("transistor", name, transistor_circuit(header, netlist)))

    def each(stem, period):
        return {c: measure(os.path.join(where, f"{stem}_{c}.dat"), c, period) for c in CASES}

    return summarise(each("tran", PERIOD), each("static_transistor", PHASES), each("static_model", PHASES))


def main():
    where = os.environ.get("SIGNOFF_DIR")
    if not where or not os.path.isdir(where):
        print("ERROR thd.py: $SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        figures = run(where)
    except (BenchError, fft.ThdError, OSError, KeyError) as e:
        print(f"ERROR thd.py: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
