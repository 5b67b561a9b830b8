#!/usr/bin/env python3
# ======================================================================================================
# budget.py: error-budget arithmetic of the datasheet
# ======================================================================================================
"""Usage: python3 doc/budget.py"""
import math

import numpy as np

I0 = 1e-6
FS_I = 0.8 * I0                 # full-scale signal current, both inputs
RF = 470e3
FS_OUT = RF * FS_I ** 2 / I0    # 0.3008 V
PCT_PER_I0 = 100 * I0 / (FS_I ** 2 / I0)   # % FS per unit error current of one I0: 156.25
PCT_SLOPE = 100 * FS_I / (FS_I ** 2 / I0)  # % FS per unit slope error at one input at FS: 125
NVT = 0.040                     # n*VT at 27 C (PMOS slope 92 mV/dec)

# ---- loop A's inversion error [R2] ----------------------------------------------------------------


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

# ---- poles [R3] -----------------------------------------------------------------------------------


def pole_hz(ic, l_um, ispec_sq=0.2e-6, nvt=0.040, cox=1.75e-3, cov=0.35e-9):
    """Pole of a loop node loaded by two gates of length L (architecture, Budgets, Bandwidth [R3]).
    cox in F/m^2 (1.75 fF/um^2), cov in F/m (0.35 fF/um)."""
    L = l_um * 1e-6
    return ic * ispec_sq / (2 * math.pi * nvt * 2 * L * (cox * L + 2 * cov))


def chain_hz(poles_hz):
    """-3 dB of a chain of real poles, by the sum of inverse squares (good to a few % for such chains)."""
    return 1 / math.sqrt(sum(1 / p ** 2 for p in poles_hz))

# ---- mismatch [R4] --------------------------------------------------------------------------------
# Kit figures (sg13_hv): sigma(dVth) = A_VT/sqrt(WL), sigma(dbeta/beta) = A_B/sqrt(WL), sigma(L) = sigma(W)
# = 3 nm per instance.
A_VT = {"p": 4.5e-3, "n": 7e-3}      # V*um
A_B = {"p": 0.004, "n": 0.005}      # 1*um
S_LW = 3e-3                         # um


class Dev:
    """One device of a matched pair: type, unit W and L (um), instances, gm/Id (1/V)."""

    def __init__(self, name, typ, w, l, n, gmid):
        self.name, self.typ, self.w, self.l, self.n, self.gmid = name, typ, w, l, n, gmid

    @property
    def area(self):
        return self.w * self.l * self.n

    def sigma_i(self):
        """sigma of the device's relative current error at a fixed gate voltage."""
        root = math.sqrt(self.area)
        vt = self.gmid * A_VT[self.typ] / root
        beta = A_B[self.typ] / root
        geo = math.sqrt((S_LW / self.l) ** 2 + (S_LW / self.w) ** 2) / math.sqrt(self.n)
        return math.sqrt(vt ** 2 + beta ** 2 + geo ** 2)

    def sigma_vt_mv(self):
        return 1e3 * A_VT[self.typ] / math.sqrt(self.area)


# gm/Id at the typical operating point of the channel (benches/frame.sp, x = y = 0, typ); loop devices
# in weak inversion take 1/(n*VT).
GMID = {"loop": 1 / NVT, "vbp_unit": 5.1, "vbn_unit": 6.2, "gm_shunt": 9.2, "gm_in": 10.0,
        "mirror": 16.1, "tia_in": 19.1, "tia_load": 10.0}

PUNIT = (4, 8)                  # vbp precision unit (w, l um): 4x the first cut's 2/4 at the same W/L
NUNIT = (4, 16)                 # vbn precision unit: 16x the first cut's 1/4 at the same W/L
SHUNT = (8, 12)                 # GM shunt, its copies and the shunt line's units
LOOP_UNITS = 40                 # units of w=30u l=0.5u per loop device
MIRROR = (64, 10.5)              # MA, MB

DEVS = {
    **{f"M{k}": Dev(f"M{k}", "p", 30, 0.5, LOOP_UNITS, GMID["loop"]) for k in (1, 2, 3, 4, 5, 6)},
    "MA": Dev("MA", "n", *MIRROR, 1, GMID["mirror"]), "MB": Dev("MB", "n", *MIRROR, 1, GMID["mirror"]),
    # I0 generator: pass device Mp0, vbn source Mp1, vbn diode Mn1
    "Mp0": Dev("Mp0", "p", *PUNIT, 1, GMID["vbp_unit"]), "Mp1": Dev("Mp1", "p", *PUNIT, 1, GMID["vbp_unit"]),
    "Mn1": Dev("Mn1", "n", *NUNIT, 1, GMID["vbn_unit"]),
    # shunt line: replica of four GM sides (8 vbp units, 4 vbn units) into 8 shunt units at I0/2
    "RS": Dev("RS", "p", *PUNIT, 8, GMID["vbp_unit"]), "RN": Dev("RN", "n", *NUNIT, 4, GMID["vbn_unit"]),
    "RH": Dev("RH", "n", *SHUNT, 8, GMID["gm_shunt"]),
    # copies on the shunt line, two shunt units each: I3, I5, and I0 into the PMOS mirror MPD/MPO
    "S3": Dev("S3", "n", *SHUNT, 2, GMID["gm_shunt"]), "S5": Dev("S5", "n", *SHUNT, 2, GMID["gm_shunt"]),
    "S0": Dev("S0", "n", *SHUNT, 2, GMID["gm_shunt"]),
    "MPD": Dev("MPD", "p", *PUNIT, 4, GMID["vbp_unit"]), "MPO": Dev("MPO", "p", *PUNIT, 4, GMID["vbp_unit"]),
}
# the two GMs (i = GM_I, v = GM_V): per side a 2-unit vbp source, a vbn sink, the input device, the shunt,
# and the output copies (side a: op; side b: on, on2)
for g in ("i", "v"):
    for s in ("a", "b"):
        DEVS[f"{g}PS{s}0"] = Dev(f"{g}PS{s}0", "p", *PUNIT, 1, GMID["vbp_unit"])
        DEVS[f"{g}PS{s}1"] = Dev(f"{g}PS{s}1", "p", *PUNIT, 1, GMID["vbp_unit"])
        DEVS[f"{g}NS{s}"] = Dev(f"{g}NS{s}", "n", *NUNIT, 1, GMID["vbn_unit"])
        DEVS[f"{g}MI{s}"] = Dev(f"{g}MI{s}", "p", 10, 4, 1, GMID["gm_in"])
        DEVS[f"{g}MH{s}"] = Dev(f"{g}MH{s}", "n", 8, 12, 1, GMID["gm_shunt"])
    DEVS[f"{g}OP"] = Dev(f"{g}OP", "n", 8, 12, 1, GMID["gm_shunt"])
    DEVS[f"{g}ON"] = Dev(f"{g}ON", "n", 8, 12, 1, GMID["gm_shunt"])
    DEVS[f"{g}ON2"] = Dev(f"{g}ON2", "n", 8, 12, 1, GMID["gm_shunt"])
# TIA: input pair w=40u l=1u, load mirror 2 units w=4u l=4u a side
DEVS["TM1"] = Dev("TM1", "p", 40, 1, 1, GMID["tia_in"])
DEVS["TM2"] = Dev("TM2", "p", 40, 1, 1, GMID["tia_in"])
DEVS["TLA"] = Dev("TLA", "n", 4, 4, 2, GMID["tia_load"])
DEVS["TLB"] = Dev("TLB", "n", 4, 4, 2, GMID["tia_load"])

# Each random variable: a device's current error d[name] (fraction) or a threshold step t[name] (V).
# The five zero-input points as linear forms (architecture, Budgets, Mismatch [R4]); a term is
# (group, coefficient in % FS per unit of d, device). Threshold steps enter through gm/Id already.


def five_point_forms():
    def add(form, coef, dev, group):
        form.setdefault((group, dev), 0.0)
        form[(group, dev)] += coef

    # block terms as sums of device errors (coefficient, device)
    epsA = [(+1, "M3"), (+1, "M4"), (-1, "M1"), (-1, "M2")]
    epsB = [(+1, "M3"), (+1, "M6"), (-1, "M1"), (-1, "M5")]
    em = [(+1, "MB"), (-1, "MA")]
    ref = [(+1, "Mp1"), (-1, "Mp0"), (-1, "Mn1")]          # the vbn line's error, common to every sink
    # the shunt line carries a GM side's bias error: two vbp units less one vbn unit per I0, so ref
    # and Mp0 cancel against the GMs' b in both slopes, and the line's own error cancels in E0
    line = [(+2, "RS"), (-2, "Mp0")] + [(-c, n) for c, n in ref] + [(-1, "RN")]
    e3 = line + [(+1, "S3"), (-1, "RH")]
    e5 = line + [(+1, "S5"), (-1, "RH")]
    e0p = line + [(+1, "S0"), (-1, "RH"), (+1, "MPO"), (-1, "MPD")]

    def gm_terms(g, side):
        src = [(+1, f"{g}PS{side}0"), (+1, f"{g}PS{side}1"), (-2, "Mp0")]   # 2*(mean of the units - ref)
        sink = ref + [(+1, f"{g}NS{side}")]
        b = src + [(-c, n) for c, n in sink]                                # shunt = I0(1 + 2s - n)
        return b

    b1 = gm_terms("i", "a")
    b2 = gm_terms("v", "b")
    e1 = [(+1, "iOP"), (-1, "iMHa")]
    e2 = [(+1, "vON"), (-1, "vMHb")]
    e2p = [(+1, "vON2"), (-1, "vMHb")]

    def vos_mv(g):
        """input-pair offset in mV: threshold step of the input devices (as a current error over gm/Id)
        and the sinks' difference over the input device's gm/Id."""
        k = 1e3 / GMID["gm_in"]
        return [(+k, f"{g}MIa"), (-k, f"{g}MIb"), (+k, f"{g}NSa"), (-k, f"{g}NSb")]

    vos1, vos2 = vos_mv("i"), vos_mv("v")
    kt = 1e3 / GMID["tia_in"]
    vos_t = [(+kt, "TM1"), (-kt, "TM2"), (+1e3 / GMID["tia_in"], "TLA"), (-1e3 / GMID["tia_in"], "TLB")]
    tia_pct_per_mv = 100 * 1e-3 / FS_OUT

    def group_of(dev):
        if dev in ("M1", "M2", "M3", "M4", "M5", "M6"):
            return "loop devices"
        if dev in ("MA", "MB"):
            return "mirror"
        if dev in ("Mp0", "Mp1", "Mn1", "RS", "RN", "RH", "S3", "S5", "S0", "MPD", "MPO"):
            return "I0 copies"
        if dev.startswith(("iMI", "vMI", "TM", "TL")):
            return "input pairs and TIA"
        return "GM biases and copies"

    def lin(terms, w):
        return [(w * c, n) for c, n in terms]

    E0 = lin(epsA, 1) + lin(epsB, -1) + lin(em, -1) + lin(e2, 1) + lin(e2p, -1) + lin(e0p, 1) + lin(e5, -1)
    E0 = lin(E0, PCT_PER_I0)
    sx = lin(epsA, 1) + lin(epsB, -1) + lin(em, -1) + lin(e2, 1) + lin(b2, 1) + lin(e5, -1)
    sx = lin(sx, PCT_SLOPE) + lin(vos2, 0.5)
    sy = lin(epsA, 1) + lin(e1, 1) + lin(b1, 1) + lin(e3, -1) + lin(e2, 1) + lin(e2p, -1)
    sy = lin(sy, PCT_SLOPE) + lin(vos1, 1.0)
    tia = lin(vos_t, tia_pct_per_mv)
    points = {"(0,0)": E0 + tia, "(+FS,0)": E0 + sx + tia, "(-FS,0)": E0 + lin(sx, -1) + tia,
              "(0,+FS)": E0 + sy + tia, "(0,-FS)": E0 + lin(sy, -1) + tia}
    out = {}
    for p, terms in points.items():
        form = {}
        for c, n in terms:
            add(form, c, n, group_of(n))
        out[p] = form
    return out


# gm/Id at slow_cold against typ: weak-inversion devices follow 1/T (300 K to 273 K); the bias units,
# in moderate inversion, about 5% up
COLD_GMID = {"loop devices": 300 / 273, "mirror": 300 / 273}
COLD_GMID_OTHER = 1.05


def scale_of(dev, corner):
    if corner != "slow_cold":
        return 1.0
    for group, k in COLD_GMID.items():
        if dev in DEVS and group_of_dev(dev) == group:
            return k
    return COLD_GMID_OTHER


def group_of_dev(dev):
    if dev in ("M1", "M2", "M3", "M4", "M5", "M6"):
        return "loop devices"
    if dev in ("MA", "MB"):
        return "mirror"
    return "other"


def row_statistic(forms, corner="typ", samples=20000, seed=1):
    """The row's own statistic: sigma over samples of the signed worst of the five points (% FS)."""
    devs = sorted(DEVS)
    index = {d: i for i, d in enumerate(devs)}
    matrix = np.zeros((len(forms), len(devs)))
    for p, form in enumerate(forms.values()):
        for (group, dev), c in form.items():
            matrix[p, index[dev]] += c
    sig = np.array([DEVS[d].sigma_i() * scale_of(d, corner) for d in devs])
    draws = np.random.default_rng(seed).standard_normal((samples, len(devs))) * sig
    points = draws @ matrix.T
    worst = points[np.arange(samples), np.abs(points).argmax(axis=1)]
    return float(worst.std()), float(np.abs(points).std(axis=0).max())


def sigma_of(form, only=None):
    """sigma (% FS) of a linear form over independent device errors; only: one group."""
    tot = 0.0
    for (group, dev), c in form.items():
        if only and group != only:
            continue
        tot += (c * DEVS[dev].sigma_i()) ** 2
    return math.sqrt(tot)


ALLOC = {"loop devices": 3.6, "GM biases and copies": 3.0, "I0 copies": 2.5, "mirror": 2.0,
         "input pairs and TIA": 1.5}

PAIRS = [("loop devices M1-M6 (40 units w30 l0.5)", "M1"), ("mirror MA/MB (w64 l10.5)", "MA"),
         ("vbp units Mp0/Mp1, GM sources (w4 l8)", "Mp0"), ("vbn units Mn1, GM sinks (w4 l16)", "Mn1"),
         ("shunt-line copies S3/S5/S0 (2 units w8 l12)", "S3"), ("shunt-line diode RH (8 units w8 l12)", "RH"),
         ("I0' mirror MPD/MPO (4 units w4 l8)", "MPD"), ("GM shunt and copies (w8 l12)", "iMHa"),
         ("GM input pair (w10 l4)", "iMIa"), ("TIA input pair (w40 l1)", "TM1"),
         ("TIA load (2 units w4 l4 a side)", "TLA")]


def main():
    print(f"output full scale FS_OUT = {1e3 * FS_OUT:.1f} mV; {PCT_PER_I0:.2f} % FS per I0 of error current;"
          f" {PCT_SLOPE:.0f} % FS per unit slope error")
    print("\nLoop A inversion error (R2): residual on the grid and THD against IC0")
    for ic0 in (0.03, 0.01, 0.005, 0.003, 0.002):
        print(f"  IC0 = {ic0:<6} grid residual {grid_residual_pct(ic0):.2f} % FS   THD {thd_pct(ic0):.2f} %")
    wl = 30 / 0.5 * LOOP_UNITS
    print(f"\nLoop-node pole by the plan's equation (R3): L = 0.5 um, W/L = {wl:.0f} ({LOOP_UNITS} units of 30/0.5)")
    for name, i in (("slow_cold, 0.36 I0 (0.27 uA)", 0.27e-6), ("typ, I0", 1e-6)):
        ic = i / (0.2e-6 * wl)
        print(f"  {name}: IC = {ic:.2e}, pole {pole_hz(ic, 0.5) / 1e3:.0f} kHz")
    print("\nZero-input points (R4): sigma of each point, % FS, by group")
    forms = five_point_forms()
    groups = list(ALLOC)
    print("  point     " + "  ".join(f"{g[:12]:>12}" for g in groups) + "      total")
    worst = None
    for p, f in forms.items():
        tot = sigma_of(f)
        if worst is None or tot > worst[1]:
            worst = (p, tot)
        print(f"  {p:9} " + "  ".join(f"{sigma_of(f, g):12.2f}" for g in groups) + f"  {tot:9.2f}")
    print(f"  worst point {worst[0]}: sigma {worst[1]:.2f} % FS")
    for corner in ("typ", "slow_cold"):
        stat, _ = row_statistic(forms, corner)
        print(f"  row statistic at {corner}: sigma of the signed worst of the five {stat:.2f} % FS"
              f" (design target 6.3 at slow_cold, limit 8; 20000 samples, seed 1)")
    print("\nMatched pairs: area per device, sigma(dVth), sigma(dI/I), share at the worst point")
    f = forms[worst[0]]
    for label, dev in PAIRS:
        d = DEVS[dev]
        print(f"  {label:40} {d.area:7.1f} um2  {d.sigma_vt_mv():5.2f} mV  {100 * d.sigma_i():5.2f} %")
    print("\nGroup shares at the worst point against the plan's allocation (% FS)")
    for g in groups:
        print(f"  {g:22} {sigma_of(f, g):5.2f}  (allocation {ALLOC[g]})")
    rss = math.sqrt(sum(v ** 2 for v in ALLOC.values()))
    print(f"  allocation RSS {rss:.2f}")


if __name__ == "__main__":
    main()
