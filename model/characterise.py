#!/usr/bin/env python3
# ======================================================================================================
# characterise.py: block runs and fits for the rhowatt model
# ======================================================================================================
"""Usage: python3 model/characterise.py DIR   (SIGNOFF_HEADER and SIGNOFF_NETLIST set; writes DIR/model.inc)"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS       = os.path.join(ROOT, "model")
OSDI        = os.path.join(ROOT, "build", "model", "rhowatt.osdi")
TOP         = os.path.join(ROOT, "rhowatt.spice")

# ---- channel
XFS         = 0.1                  # x full scale (V)
YFS         = 0.2                  # y full scale (V)
V_N         = 0.6                  # N, held at vref
C_N         = "0.3p"               # N's load: estimate of the blocks' outputs and wiring
FS_OUT      = 470e3 * 0.64e-6      # output full scale (V)

# ---- block runs
SPAN        = 1.1                  # share of full scale
CORE_POINTS = 13                   # core surface, points a side
GM_STEP     = 0.05                 # share of full scale
GM_DEGREE   = 7
I6_RANGE    = (0.1, 1.9, 0.05)     # mirror input over I0
TIA_RANGE   = (-0.8, 0.8, 0.05)    # current into N over I0

# ---- worst residual accepted (currents over I0, TIA over FS)
LIMIT_GM    = 2e-4
LIMIT_CORE  = 5e-4
LIMIT_MIR   = 2e-4
LIMIT_TIA   = 5e-4

# ---- poles against current: ac runs at I0 and at I0 -+ POLE_SHARE*I0 (+-80% FS), power law each side
POLE_SHARE  = 0.64
POLE_POINTS = {"lo": 1.0 - POLE_SHARE, "mid": 1.0, "hi": 1.0 + POLE_SHARE}
POLE_U      = POLE_SHARE / 0.8     # GM input over full scale for the same currents
RATIO_FLOOR = 0.05                 # current over I0 below which a pole stops falling
AC_SWEEP    = "ac dec 10 10k 100meg"
CORE_POINTS_AC = {f"i{n}{tag}": (ratio, 1.0) if n == 1 else (1.0, ratio)      # (I1, I2) over I0
                  for n in (1, 2) for tag, ratio in POLE_POINTS.items()}

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class CharError(Exception):
    """A block run or a fit failed: no model can be written from it."""


# ---- data files

def read_table(path, columns, rows=None):
    """ngspice wrdata file (single scale, vector names) as a dict of columns."""
    if not os.path.isfile(path):
        raise CharError(f"{path}: no such data file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip() and not ln.startswith("#")]
    if len(lines) < 2:
        raise CharError(f"{path}: no data")
    names = lines[0].split()
    data = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise CharError(f"{path}:{n}: {len(parts)} fields where the header names {len(names)}")
        try:
            data.append([float(p) for p in parts])
        except ValueError:
            raise CharError(f"{path}:{n}: unparsed line: {ln.strip()!r}") from None
    data = np.array(data, dtype=float)
    if not np.all(np.isfinite(data)):
        raise CharError(f"{path}: non-finite values")
    if rows is not None and len(data) != rows:
        raise CharError(f"{path}: {len(data)} rows, not {rows}")
    table = {}
    for i, name in enumerate(names):
        table.setdefault(name, data[:, i])
    missing = [c for c in columns if c not in table]
    if missing:
        raise CharError(f"{path}: missing columns {missing} (header: {names})")
    return {c: table[c] for c in columns}


# ---- fits

def fit_poly(x, y, degree):
    """Least-squares polynomial, lowest coefficient first, and its residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) <= degree:
        raise CharError(f"{len(x)} points cannot fit a polynomial of degree {degree}")
    basis = np.vander(x, degree + 1, increasing=True)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coef, y - basis @ coef


def fit_cubic_surface(p, q, z):
    """Least-squares sum of c[a][b]*p^a*q^b, a and b up to 3, and its residual."""
    p, q, z = (np.asarray(v, dtype=float) for v in (p, q, z))
    basis = np.column_stack([p ** a * q ** b for b in range(4) for a in range(4)])
    if len(z) < 16 or np.linalg.matrix_rank(basis) < 16:
        raise CharError(f"{len(z)} points do not determine a cubic surface")
    coef, *_ = np.linalg.lstsq(basis, z, rcond=None)
    return coef.reshape(4, 4).T, z - basis @ coef


def check_fit(name, residual, scale, limit):
    worst = float(np.max(np.abs(residual))) / scale
    if not np.isfinite(worst) or worst > limit:
        raise CharError(f"bad fit: {name} leaves {worst:.3g}, more than {limit:g}")
    return worst


def pole_hz(freq, mag):
    """-3 dB frequency against the lowest frequency's magnitude (log interpolation)."""
    freq, mag = np.asarray(freq, dtype=float), np.asarray(mag, dtype=float)
    if len(freq) < 3 or mag[0] <= 0.0:
        raise CharError("no transfer to read a pole from")
    level = mag[0] / np.sqrt(2.0)
    below = np.nonzero(mag < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise CharError("no -3 dB point in the sweep")
    k = below[0]
    t = (mag[k - 1] - level) / (mag[k - 1] - mag[k])
    return float(np.exp(np.log(freq[k - 1]) + t * (np.log(freq[k]) - np.log(freq[k - 1]))))


def pole_exponent(ratio, pole, pole_mid):
    """Exponent a of pole = pole_mid*ratio^a, from one point off the centre."""
    if not (ratio > 0.0 and abs(np.log(ratio)) > 1e-6):
        raise CharError(f"current ratio {ratio!r} cannot set an exponent")
    if not (pole > 0.0 and pole_mid > 0.0):
        raise CharError(f"poles {pole!r} and {pole_mid!r} must be positive")
    return float(np.log(pole / pole_mid) / np.log(ratio))


def pole_law(poles, ratios=POLE_POINTS):
    """Poles at the 'lo', 'mid' and 'hi' current ratios -> (pole at I0, exponent below, exponent above)."""
    mid = poles["mid"]
    if abs(ratios["mid"] - 1.0) > 1e-9:
        raise CharError(f"the middle point is at {ratios['mid']!r} I0, not at I0")
    return (mid, pole_exponent(ratios["lo"], poles["lo"], mid), pole_exponent(ratios["hi"], poles["hi"], mid))


def follow(ratio, a_lo, a_hi, floor=RATIO_FLOOR):
    """The model's pole factor: ratio^a, a_lo below 1 and a_hi above, ratio held at floor or more."""
    r = np.maximum(np.asarray(ratio, dtype=float), floor)
    return r ** np.where(r < 1.0, a_lo, a_hi)


# ---- runs

def spiceinit(folder, extra=()):
    """The run's start-up file: signoff's when it gave one, else the kit's models."""
    given = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.environ.get("SPICE_USERINIT_DIR") and os.path.isfile(given):
        with open(given) as f:
            lines = f.read().splitlines()
    else:
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1"] + [f"osdi {os.path.join(osdi, name)}" for name in KIT_OSDI]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines + list(extra)) + "\n")
    return folder


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text)))
    if left:
        raise CharError(f"deck template leaves {left} unset")
    return text


def run_ngspice(directory, deck, init_dir):
    """ngspice -b on DIR/deck; an error, a failed run or an abort raises."""
    log = os.path.splitext(deck)[0] + ".log"
    env = dict(os.environ, SPICE_USERINIT_DIR=init_dir)
    with open(os.path.join(directory, log), "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=out, stderr=subprocess.STDOUT,
                            env=env).returncode
    with open(os.path.join(directory, log)) as f:
        text = f.read()
    bad = re.search(r"^\s*error|fatal|simulation\(s\) aborted|singular matrix|timestep too small|"
                    r"no such vector|not found", text, re.IGNORECASE | re.MULTILINE)
    if rc != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit status {rc}"
        raise CharError(f"ngspice failed on {deck} ({why}; see {os.path.join(directory, log)})")
    return text


def read_nodeset(path):
    """Node voltages of an ascii operating-point raw file as .nodeset text."""
    if not os.path.isfile(path):
        raise CharError(f"{path}: no such raw file")
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        count = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        names = [ln.split()[1] for ln in lines[lines.index("Variables:") + 1:][:count]]
        values = [float(ln.split()[-1]) for ln in lines[lines.index("Values:") + 1:] if ln.strip()][:count]
    except (StopIteration, ValueError, IndexError):
        raise CharError(f"{path}: not an ascii operating point") from None
    if len(values) != count:
        raise CharError(f"{path}: {len(values)} values for {count} variables")
    nodes = [f"{n}={v:.9g}" for n, v in zip(names, values) if n.startswith("v(") and "#" not in n]
    if not nodes:
        raise CharError(f"{path}: no node voltages")
    return "\n+ ".join(" ".join(nodes[k:k + 6]) for k in range(0, len(nodes), 6))


def ac_runs(points, alters, measures):
    """Control text: for each point its alters, the ac sweep and a wrdata of the measures."""
    lines = []
    for tag, values in points.items():
        for step in alters(values):
            lines.append(step)
        for stimulus, file, vectors in measures:
            lines += [stimulus, AC_SWEEP, "let fr = real(frequency)"]
            lines += [f"let {name} = mag({expr})" for name, expr in vectors]
            lines.append(f"wrdata {file}_{tag}.dat fr " + " ".join(name for name, _ in vectors))
    return "\n".join(lines)


def run_block(directory, name, values, init_dir):
    with open(os.path.join(DECKS, name + ".sp")) as f:
        template = f.read()
    deck = f"char_{name}.sp"
    with open(os.path.join(directory, deck), "w") as f:
        f.write(fill(template, values))
    run_ngspice(directory, deck, init_dir)


def gm_lengths(path=TOP):
    """lr of GM_I and GM_V as rhowatt.spice instantiates them."""
    with open(path) as f:
        text = f.read()
    found = {}
    for name in ("xgmi", "xgmv"):
        m = re.search(rf"^{name}\s.*\brw_gm\b.*\blr=(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not m:
            raise CharError(f"{path}: no {name} rw_gm line with lr")
        found[name] = m.group(1)
    return found["xgmi"], found["xgmv"]


# ---- characterisation

def fit_blocks(i0gen, core, gm, gm_ac, core_ac, mirror, mirror_ac, tia, tia_ac):
    """Model parameters from the block tables; also returns each fit's worst residual."""
    i0 = float(i0gen["ci3"][0])
    if not 0.3e-6 < i0 < 3e-6:
        raise CharError(f"I3 of the I0 generator is {i0:.3g} A: the bias is not running")
    par = {"i0": i0, "xfs": XFS, "yfs": YFS,
           "i3": i0, "i5": float(i0gen["ci5"][0]), "i0p": float(i0gen["ci0p"][0])}
    worst = {}

    # transconductors
    for tag, col in (("gi", "ci1"), ("gv", "ci2"), ("gw", "ci2p")):
        coef, res = fit_poly(gm["u"], gm[col] / i0, GM_DEGREE)
        worst[tag] = check_fit(f"GM {col}", res, 1.0, LIMIT_GM)
        for k, c in enumerate(coef):
            par[f"{tag}{k}"] = float(c)

    # core: products of the I0 generator's I3 and I5, the inversion terms take the rest
    i1, i2 = core["ci1"], core["ci2"]
    p, q = i1 / i0 - 1.0, i2 / i0 - 1.0
    for tag, col, ideal in (("c4", "ci4", i1 * i2 / par["i3"]), ("c6", "ci6", i1 * par["i5"] / par["i3"])):
        coef, res = fit_cubic_surface(p, q, (core[col] - ideal) / i0)
        worst[tag] = check_fit(f"core {col}", res, 1.0, LIMIT_CORE)
        for a in range(4):
            for b in range(4):
                par[f"{tag}_{a}{b}"] = float(coef[a][b])
    # I3 in place must be the I0 generator's, else the node voltages were not the channel's
    shift = float(np.max(np.abs(core["ci3"] / i0 - 1.0)))
    if shift > 2e-3:
        raise CharError(f"I3 in the core run departs {100 * shift:.3g}% from the I0 generator's run")

    # mirror
    ratio = mirror["cmo"] / mirror["ci6"]
    coef, res = fit_poly(mirror["ci6"] / i0 - 1.0, ratio, 3)
    worst["mirror"] = check_fit("mirror ratio", res * mirror["ci6"] / i0, 1.0, LIMIT_MIR)
    for k, c in enumerate(coef):
        par[f"m{k}"] = float(c)

    # TIA: vo = vos - rt*Iout*(1 + tq*j + tc*j^2), j = Iout/i0
    j = tia["ciout"] / i0
    coef, res = fit_poly(j, tia["vo"], 3)
    worst["tia"] = check_fit("TIA transfer", res, FS_OUT, LIMIT_TIA)
    rt = -float(coef[1]) / i0
    if not 1e5 < rt < 2e6:
        raise CharError(f"TIA transresistance {rt:.3g} ohm: no transfer")
    par.update(vos=float(coef[0]), rt=rt, tq=-float(coef[2]) / (rt * i0), tc=-float(coef[3]) / (rt * i0))

    # poles, each following the current of its block: power law each side of I0
    def law(tables, column, ratios=POLE_POINTS):
        return pole_law({tag: pole_hz(tables[tag]["fr"], tables[tag][column]) for tag in ratios}, ratios)

    def store(name, suffix, values):
        par[name], par[f"{name}_lo{suffix}"], par[f"{name}_hi{suffix}"] = values

    u = {"lo": -POLE_U, "mid": 0.0, "hi": POLE_U}
    for name, column, tag in (("fgi", "m1", "gi"), ("fgv", "m2", "gv"), ("fgw", "m2p", "gw")):
        level = {k: float(np.polyval([par[f"{tag}{n}"] for n in range(GM_DEGREE, -1, -1)], v)) for k, v in u.items()}
        low, high = sorted(("lo", "hi"), key=lambda k: level[k])
        tables = {"lo": gm_ac[low], "mid": gm_ac["mid"], "hi": gm_ac[high]}
        ratios = {"lo": level[low] / level["mid"], "mid": 1.0, "hi": level[high] / level["mid"]}
        store(name, "", law(tables, column, ratios))
    for name, file, column in (("f4x", "ac1", "m4"), ("f6x", "ac1", "m6"), ("f4y", "ac2", "m4")):
        for n in (1, 2):
            tables = {k: core_ac[(file, CORE_POINTS_AC[f"i{n}{k}"])] for k in POLE_POINTS}
            par[name], par[f"{name}_lo{n}"], par[f"{name}_hi{n}"] = law(tables, column)
    store("fmir", "", law(mirror_ac, "mm"))
    par["ftia"] = pole_hz(tia_ac["fr"], tia_ac["mo"])
    par["imin"] = RATIO_FLOOR
    return par, worst


def write_inc(path, par, corner):
    names = list(par)
    lines = ["* " + "=" * 100,
             f"* model.inc: the rhowatt model's parameters at corner {corner}",
             "* " + "=" * 100,
             "* Generated by model/characterise.py from block runs; do not edit.",
             ".model rhowatt_va_card rhowatt_model",
             ".subckt rhowatt_va isp isn vsp vsn vref out",
             "N1 isp isn vsp vsn vref out rhowatt_va_card"]
    for k in range(0, len(names), 4):
        lines.append("+ " + " ".join(f"{n}={par[n]:.12g}" for n in names[k:k + 4]))
    lines += [".ends rhowatt_va", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))
    return path


def characterise(directory):
    """Runs the block decks in DIR and writes DIR/model.inc; returns its path."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise CharError(f"{name} is not set to a file ({path!r})")
    directory = os.path.abspath(directory)
    os.makedirs(directory, exist_ok=True)
    init_dir = spiceinit(os.path.join(directory, "spiceinit"))
    lr_i, lr_v = gm_lengths()
    base = {"HEADER": os.path.abspath(header), "NETLIST": os.path.abspath(netlist), "V_N": V_N}
    path = lambda name: os.path.join(directory, name)  # noqa: E731

    # core first: it sets the node voltages that the other blocks see
    run_block(directory, "core", dict(base, SPAN=SPAN * 0.8, POINTS=CORE_POINTS), init_dir)
    op = read_table(path("core_op.dat"), ["vi1", "vi2", "vd3", "vi5", "vo6", "ci3"], rows=1)
    core = read_table(path("core.dat"), ["ci1", "ci2", "ci3", "ci5", "ci4", "ci6"], rows=CORE_POINTS ** 2)
    held = dict(base, V_D3=f"{op['vd3'][0]:.6g}", V_I5=f"{op['vi5'][0]:.6g}")

    # core poles at the centre and with either input current off it
    i3 = float(op["ci3"][0])
    points = {f"{r1:g}_{r2:g}": (r1, r2) for r1, r2 in CORE_POINTS_AC.values()}
    alters = lambda r: (f"alter Ii1 dc = {r[0] * i3:.9g}", f"alter Ii2 dc = {r[1] * i3:.9g}")  # noqa: E731
    runs = ac_runs(points, alters, (
        ("alter @Ii1[acmag] = 1\nalter @Ii2[acmag] = 0", "core_ac1", (("m4", "i(vo4)"), ("m6", "i(vm6)"))),
        ("alter @Ii1[acmag] = 0\nalter @Ii2[acmag] = 1", "core_ac2", (("m4", "i(vo4)"),))))
    run_block(directory, "core_ac", dict(base, NODESET=read_nodeset(path("core_nodes.raw")), RUNS=runs), init_dir)
    core_ac = {}
    for tag, point in points.items():
        core_ac[("ac1", point)] = read_table(path(f"core_ac1_{tag}.dat"), ["fr", "m4", "m6"])
        core_ac[("ac2", point)] = read_table(path(f"core_ac2_{tag}.dat"), ["fr", "m4"])

    run_block(directory, "i0gen", held, init_dir)
    i0gen = read_table(path("i0gen.dat"), ["ci3", "ci5", "ci0p"], rows=1)
    i0 = float(i0gen["ci3"][0])

    steps = int(round(2 * SPAN / GM_STEP)) + 1
    points = {"lo": -POLE_U, "mid": 0.0, "hi": POLE_U}
    runs = ac_runs(points, lambda u: (f"alter Vu dc = {u:.6g}",), (
        ("", "gm_ac", (("m1", "i(vh1)"), ("m2", "i(vh2)"), ("m2p", "i(vh2p)"))),))
    run_block(directory, "gm", dict(held, XFS=XFS, YFS=YFS, LR_I=lr_i, LR_V=lr_v, SPAN=SPAN,
                                    SPAN_END=SPAN + GM_STEP / 2, STEP=GM_STEP, POLE_U=f"{POLE_U:g}", RUNS=runs,
                                    V_I1=f"{op['vi1'][0]:.6g}", V_I2=f"{op['vi2'][0]:.6g}"), init_dir)
    gm = read_table(path("gm.dat"), ["u", "ci1", "ci2", "ci2p"], rows=steps)
    gm_ac = {tag: read_table(path(f"gm_ac_{tag}.dat"), ["fr", "m1", "m2", "m2p"]) for tag in points}

    lo, hi, st = I6_RANGE
    runs = ac_runs(POLE_POINTS, lambda r: (f"alter Ii6 dc = {r * i0:.9g}",), (("", "mirror_ac", (("mm", "i(vmo)"),)),))
    run_block(directory, "mirror", dict(held, I0=f"{i0:.6g}", LO=f"{lo * i0:.6g}", HI=f"{(hi + st / 2) * i0:.6g}",
                                        STEP=f"{st * i0:.6g}", POLE_SHARE=f"{POLE_SHARE:g}", RUNS=runs), init_dir)
    mirror = read_table(path("mirror.dat"), ["ci6", "cmo", "vin"], rows=int(round((hi - lo) / st)) + 1)
    mirror_ac = {tag: read_table(path(f"mirror_ac_{tag}.dat"), ["fr", "mm"]) for tag in POLE_POINTS}

    lo, hi, st = TIA_RANGE
    run_block(directory, "tia", dict(held, C_N=C_N, LO=f"{lo * i0:.6g}", HI=f"{(hi + st / 2) * i0:.6g}",
                                     STEP=f"{st * i0:.6g}"), init_dir)
    tia = read_table(path("tia.dat"), ["ciout", "vo", "vn"], rows=int(round((hi - lo) / st)) + 1)
    tia_ac = read_table(path("tia_ac.dat"), ["fr", "mo"])

    par, worst = fit_blocks(i0gen, core, gm, gm_ac, core_ac, mirror, mirror_ac, tia, tia_ac)
    for name, value in worst.items():
        print(f"fit_{name}_pct = {100 * value:.4g}")
    return write_inc(path("model.inc"), par, os.environ.get("SIGNOFF_CORNER", "unnamed"))


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(f"model.inc written: {characterise(argv[1])}")
    except CharError as e:
        print(f"ERROR characterise.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
