#!/usr/bin/env python3
# ======================================================================================================
# thd_transient.py: THD of the transistor channel at 10 kHz
# ======================================================================================================
"""Usage: python3 benches/thd_transient.py RUN OUT   (RUN: a thd bench's run folder; see `make thd-transient`)"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402
import fft  # noqa: E402
import thd  # noqa: E402

# One settling period and one recorded: a period of the channel takes about 40 s of CPU a case.
SETTLE  = 1
PERIODS = 1


def transient(run_dir, out):
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(run_dir, name)):
            raise thd.BenchError(f"{run_dir}: no {name} (run the thd bench there first)")
    os.makedirs(out, exist_ok=True)
    # outside signoff ngspice needs the kit's models loaded by a start-up file of its own
    os.environ["SPICE_USERINIT_DIR"] = ch.spiceinit(os.path.join(out, "spiceinit"))
    circuit = thd.transistor_circuit(os.path.join(run_dir, "header.spice"), os.path.join(run_dir, "cells.spice"))
    for name in thd.INPUTS:
        thd.simulate(out, f"tran_transistor_{name}",
                     thd.deck("transistor", name, circuit, with_tran=True, settle=SETTLE, periods=PERIODS))
    figures = {}
    for case in thd.CASES:
        figures[f"thd_tran_{case}_pct"] = thd.measure(os.path.join(out, f"tran_transistor_{case}.dat"), case,
                                                      thd.PERIOD)
    for name in thd.INPUTS:
        cases = {c: figures[f"thd_tran_{c}_pct"] for c in thd.CASES if c.startswith(name + "_")}
        figures[f"thd_tran_{name}_pct"] = fft.worst(cases)[1]
    return figures


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = transient(os.path.abspath(argv[1]), os.path.abspath(argv[2]))
    except (thd.BenchError, fft.ThdError, OSError) as e:
        print(f"ERROR thd_transient.py: {e}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
