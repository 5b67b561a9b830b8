#!/usr/bin/env python3
# ======================================================================================================
# crossings.py: block benches at the corners and crossings
# ======================================================================================================
"""Usage: python3 scripts/crossings.py [--jobs N] [--only BENCH ...]

Runs every block bench with scripts/run_block.sh at the lock's three corners and at the five crossings
(outside CI), each in build/crossings/BENCH_CORNER, and prints one markdown table per block. A run that
fails or a figure that is not printed shows as FAILED or '-' in the table, and the exit status is 1.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow_cold", "fast_hot", "ss_hot", "ff_hot_low", "ff_cold", "ss_cold_bcs", "ff_hot_wcs"]

# ---- figures read from each bench's output --------------------------------------------------------
FIGURES = {
    "rw_core": [("nl_pct", "nl_pct"), ("k_times_i0", "k*I0"), ("pm_s3_deg", "pm s3 (deg)"),
                ("d3_headroom_v", "d3 headroom (V)"), ("bw_x_khz", "bw x (kHz)"), ("bw_y_khz", "bw y (kHz)")],
    "rw_i0gen": [("i0_ua", "I0 (uA)"), ("e3", "I3 err (%)"), ("e0p", "I0' err (%)"), ("pm_i0loop", "pm (deg)"),
                 ("vds_sink_margin", "I3 sink VDS-VDSAT (V)"), ("vds_casc_margin", "I3 cascode (V)"),
                 ("vsd_margin", "vbp unit (V)")],
    "rw_gm": [("gm_i_nl_pct", "GM_I nl (%)"), ("gm_v_nl_pct", "GM_V nl (%)"),
              ("gm_i_copy_diff_err_pct", "GM_I copy (%)"), ("gm_v_shunt_low_drain_max_v", "shunt drain max (V)"),
              ("min:_loop_gain_db", "least loop gain (dB)"), ("min:_pm_deg", "least pm (deg)")],
    "rw_tia": [("gain_err_pct", "gain err (%)"), ("nl_pct", "nl (%)"), ("vos_mv", "Vos (mV)"),
               ("pm_min_deg", "least pm (deg)"), ("bw_cl_khz_cn0p5", "bw (kHz)"), ("out_max_v", "out max (V)")],
    "rw_mirror_low": [("ratio_err_pct", "ratio err (%)"), ("in_max_v", "in max (V)"), ("headroom_ma_mv", "MA (mV)"),
                      ("headroom_mb_mv", "MB (mV)"), ("headroom_mca_mv", "MCA (mV)"), ("headroom_mcb_mv", "MCB (mV)"),
                      ("headroom_min_mv", "least of all (mV)")],
}


def run(bench, corner):
    out = ROOT / "build/crossings" / f"{bench}_{corner}"
    proc = subprocess.run([str(ROOT / "scripts/run_block.sh"), str(ROOT / f"benches/blocks/{bench}.sp"),
                           corner, str(out)], capture_output=True, text=True)
    return bench, corner, proc.returncode, proc.stdout


def figure(text, key):
    if key.startswith("min:"):
        values = [float(v) for v in re.findall(r"\S*" + re.escape(key[4:]) + r"\s*=\s*(\S+)", text)]
        return min(values) if values else None
    m = re.search(r"^\s*" + re.escape(key) + r"\s*=\s*(\S+)", text, re.M) or \
        re.search(r"\b" + re.escape(key) + r"\s*=\s*(\S+)", text)
    return float(m.group(1)) if m else None


def main():
    args = sys.argv[1:]
    jobs = 3
    if "--jobs" in args:
        jobs = int(args[args.index("--jobs") + 1])
    benches = list(FIGURES)
    if "--only" in args:
        rest = args[args.index("--only") + 1:]
        stop = next((k for k, a in enumerate(rest) if a.startswith("--")), len(rest))
        benches = rest[:stop]
        unknown = [b for b in benches if b not in FIGURES]
        if not benches or unknown:
            print(f"crossings: unknown bench {unknown or '(none)'}; known: {' '.join(FIGURES)}", file=sys.stderr)
            return 2
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda bc: run(*bc), [(b, c) for b in benches for c in CORNERS]))
    status = 0
    for bench in benches:
        print(f"\n{bench} (scripts/run_block.sh benches/blocks/{bench}.sp CORNER)\n")
        print("| corner | " + " | ".join(label for _, label in FIGURES[bench]) + " |")
        print("|---" * (len(FIGURES[bench]) + 1) + "|")
        for b, c, rc, text in results:
            if b != bench:
                continue
            if rc != 0:
                status = 1
                print(f"| {c} | FAILED (exit {rc}) |")
                continue
            cells = []
            for key, _ in FIGURES[bench]:
                v = figure(text, key)
                if v is None:
                    status = 1
                cells.append("-" if v is None else f"{v:.4g}")
            print(f"| {c} | " + " | ".join(cells) + " |")
    return status


if __name__ == "__main__":
    sys.exit(main())
