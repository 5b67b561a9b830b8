# rhowatt

rhowatt is a bidirectional power-sense multiplier for the charger path of a battery power-management chip
on IHP SG13G2 (sg13_hv devices, 3.3 V rail, 0 to 85 C). It multiplies the charger's differential current
sense x (+-100 mV) by its differential bus-voltage sense y (+-200 mV), both centred on 0.4 V, and gives
instantaneous power as a single-ended voltage, out = vref + K*x*y with K = 15.04 1/V (0.6 V +-300 mV
into 2 pF), whose sign follows the current. Inside is a four-quadrant subthreshold MOS translinear
multiplier with two overlapping PMOS loops: every input carries the same bias I0 = vref/R0 = 1 uA, and
I0 and the signal terms are subtracted at the output node, so Iout = -i1*i2/I0. Every resistor is rhigh,
so the gain is a ratio of like resistors. A power-down pin (pd high) turns every current off and pulls
out to vss.

Every row of the specification is built and run at the three corners, with the core and the output
mirror drawn and simulated from their extraction, the other blocks as schematic transistors with
estimated wire loads, and the THD rows on a Verilog-A model whose parameters come from block runs at
the same corner. The datasheet, doc/datasheet.md, gives the design, its figures per corner with the run
that made each, its curves and layouts. What is not met yet stands on signoff/pending.

## Results

The table gives the rows a user reads first. Every figure comes from a `signoff sim
signoff/rhowatt.toml BENCH --corner CORNER` run on the circuit of 571d1d7 (run A; its TIA switch MSW, open outside the start-up, was taken out after,
and the wake rows were run without it on the present circuit) or, where noted, of d58db8e (run C, with
the core capacitor CS since taken out). Every channel bench simulates rw_core and
rw_mirror from their extraction and the other blocks as schematic transistors with estimated wire loads;
the THD rows judge the Verilog-A model. The whole sign-off run of 571d1d7 did not finish inside CI's
30 minutes, because MSW made its loops bench's operating points fall back to transient ones; MSW was
then taken out, and the present commit has not had a whole sign-off run. Unmet rows stand on signoff/pending.

| row | limit | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| nonlinearity (% FS) | <= 2 | 0.130 | | | C |
| bandwidth from x (kHz) | >= 200 | 1010 | 842 | 1174 (C) | A |
| bandwidth from y (kHz) | >= 200 | 685 | 560 | 639 (C) | A |
| ac peaking (dB) | <= 1 | 0.63 | 0.65 | 0.05 (C) | A |
| THD, sine on y, x at +-FS, model (%) | <= 1 | | 0.52 | | A (thd bench) |
| supply current (uA) | <= 80 at typ | 63.8 | | | C |
| least phase margin, every loop (deg) | >= 45 | 51.2 | 52.0 | 50.6 | C |
| start-up from pd / from the supply ramp (us) | <= 100 | 17.4 / 19.0 | 19.5 / 21.3 | 18.1 / 19.6 | A |
| highest out through both wakes (V) | <= 1.05 | 1.58 | 1.71 | 1.31 | A, unmet |
| step overshoot (% FS) | <= 10 | 41.3 | 36.9 | 40.5 | A, unmet |
| step excursion against its direction (% FS) | <= 5 | 0.016 | 0.024 | 0.016 | A |
| step settling to 1 % FS (us) | <= 3 | 2.34 | 2.79 | 1.96 | A |
| overrange, opposite sign (% FS) | <= 5 | 4.21 | 2.92 | 0 | A |
| overrange recovery (us) | <= 5 | 3.24 | 3.85 | 2.72 | A |
| I6 on a 2 I0 step of I2, bare core (I0) | <= 0.03 | 0.512 | 0.506 | 0.463 | A, unmet |
| model against transistors, 9x9 grid (% FS) | <= 0.5 | 0.041 | | | C |

The locked feedthrough, drift and THD-current rows were met in the sign-off run of 5721f35 (CS in), which
failed on thd_voltage (1.63 % at slow_cold); taking CS out brought thd_voltage to 0.52 % at slow_cold
(run A's thd bench). doc/datasheet.md gives the per-corner characteristics of the earlier full run and
the design.

## Block diagram

    isp,isn --[GM_I  rw_gm, R1 = 125 k]-- I1 = I0 - i1 ------------------------> core i1
    vsp,vsn --[GM_V  rw_gm, R2 = 250 k]-- I2 = I0 + i2 ------------------------> core i2
                                       `- I2' = I0 + i2 (sink) ------------------------.
    vref ----[I0GEN rw_i0gen, R0 = 600 k]- I3 = I5 = I0 (shunt line) -> core i3, i5   |
                                       `- I0' = I0 (source, shunt line) ------------.  |
                [CORE rw_core]  o4: I4 = I1*I2/I3 (source) -------------------------+--+--> N
                                o6: I6 = I1*I5/I3 --> [MIRROR rw_mirror] (sink at N) ---'
    N --[TIA rw_tia: two-stage Miller op-amp, Rf = 470 k || Cf to out, (+) on vref]--> out (2 pF)
    pd --> I0GEN: pdb and every bias line off; core clamps; TIA pulls out to vss

Top level: rhowatt.spice (hand-written SPICE, the nine pins vdd vss isp isn vsp vsn vref out pd). Leaf
cells: cells/*.sch (xschem), one block a file, each size argued beside its device; the port contract
is in doc/interfaces.md. The model: model/rhowatt.va, characterised by model/characterise.py. Layouts: layout/rw_core.py and layout/rw_mirror.py
(KLayout scripts with the kit's PCells, written to build/gds/ by `make layout`; pictures
doc/layout-rw_core.png and doc/layout-rw_mirror.png, redrawn by `make layout-png`).

## Documents

| document | contents |
|---|---|
| doc/datasheet.md | design, pins, figures per corner, curves, blocks, error budget, layout, model |
| doc/interfaces.md | the ports and bias lines of each block |
| doc/design_review.rst | the review findings and the test or run that covers each |
| doc/design-notes.md | each design failure met, its cause and its fix |
| doc/crossings.md | the block benches at the crossings of the specification's ranges |
| doc/wire-loads.md | the wire-load estimate against the core's extraction |

## What runs extracted

rw_core and rw_mirror have their layout keys and `netlist = ""` in signoff/rhowatt.toml, so every
channel bench simulates their extraction with capacitance (Magic, through signoff); the run's own
build/signoff/rhowatt/spec/BENCH/CORNER/cells.spice shows it. The other blocks are schematic
transistors with the wire loads of benches/wires.sp.

| rows | bench | rw_core, rw_mirror | other blocks |
|---|---|---|---|
| nonlinearity, nonlinearity_stretch, gain_error | grid | extracted | schematic + wire loads |
| feedthrough_sigma, feedthrough_sigma_cold, feedthrough_nominal | zero | extracted | schematic + wire loads |
| bandwidth_current, bandwidth_voltage, ac_peaking | ac | extracted | schematic + wire loads |
| gain_drift | drift | extracted | schematic + wire loads |
| supply_current | idd | extracted | schematic + wire loads |
| stability_* | loops | extracted | schematic + wire loads |
| startup_*, wake_final_value, startup_residual, pd_*, wake_out_max | wake | extracted | schematic + wire loads |
| overrange_sign, overrange_recovery | overrange | extracted | schematic + wire loads |
| step_overshoot, step_against, step_settle | step | extracted | schematic + wire loads |
| supply_ripple_stretch | ripple | extracted | schematic + wire loads |
| model_agreement, model_fs_agreement | model (command) | extracted, characterised and run | schematic + wire loads |
| thd_current, thd_voltage | thd (command) | model characterised from extracted | model characterised from schematic |
| thd_static_current, thd_static_voltage, thd_tie | thd (command) | extracted | schematic + wire loads |
| core_nonlinearity, s3_step_i6 | core (block) | extracted, in signoff/rhowatt.toml and in signoff/rw_core.toml | - |
| ratio_low | mirror_low (block) | extracted in signoff/rw_mirror.toml | - |

## Commands

    make grid          # runs the channel at the typical corner and prints its grid figures
    make model         # compiles the Verilog-A model (OpenVAF) into build/model/rhowatt.osdi
    make plots         # the datasheet's curves from fresh runs at typ (doc/plot-*.png)
    make records       # the long PWM-ripple records on the model, against the transistors on a short one
    make layout        # draws the core and the mirror into build/gds/
    make rules         # the kit's LU.b and wide-metal spacing rules on each drawn GDS (layout/kit_rules.py)
    make check         # the test command that CI runs: pytest, the kit rules, signoff run on each
                       # configuration in signoff/, then signoff/pending
    bash .ci/run       # CI: installs what it uses, builds everything from source, runs make check

`make` netlists the schematics into build/spice/ (xschem, works with an empty HOME); `make blocks` runs the
block benches (benches/blocks/) at the three corners outside sign-off; `python3 scripts/crossings.py`
runs them at the corners and the five crossings and prints doc/crossings.md's tables; `make test` runs the
tests of the project's scripts (grid fit, THD by FFT, drift, model fits, records, loop margins, overrange,
step and peaking measures, wire loads, error and dynamics budgets, plots, kit rules) on known-answer cases in tests/cases/.

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). Its last line is the verdict: only SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every failing item stands on signoff/pending.
- ngspice (45, with the kit's OSDI models), OpenVAF (the model), xschem, KLayout with its python3 module, Magic and Netgen
  (signoff's DRC, LVS and extraction), the IHP SG13G2 kit under $PDK_ROOT.
- python3 with numpy, matplotlib and pytest, make, GNU sed and awk, patch (.ci/run installs them).
