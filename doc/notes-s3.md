# rhowatt design notes: I6 on a y step, the charge of i2

Entries in the form of doc/design-notes.md (what failed, its cause, its fix) for the core's I6 on a step
of I2. "Schematic" is scripts/run_block.sh on build/spice/rw_core.spice; "extracted" is
`signoff run signoff/rw_core.toml` on the drawn core. Every core figure is the core bench's
i6_step_dev_i0 (largest move of I6 from its settled value after a 2 I0 step of I2, 0.1 us edges, in I0)
unless named otherwise. The design review's budget is 0.03 I0 at fast_hot.

## 1. What failed

With GM_V's op copy pulled from s3 (six PS units, the shunt at 2 I0 at every y), the core bench read
0.460 / 0.510 / 0.504 I0 at fast_hot / typ / slow_cold (extracted, project at 07814bf). In the channel
the step bench's y step from +80 % to -80 % FS and back at x = -FS overshot by 29.4 % FS at fast_hot
(run /work/runs/s3/ch/base_step_ff, project at 8205b41), most of it the dip of I6.

## 2. Cause

The waveforms of the schematic core at fast_hot, I1 = 1.8 I0, I2 stepped from 0 to 2 I0 (run folder
/work/runs/s3/tr_base_fast_hot), show two phases:

1. For the first 0.14 us the copy has already fallen by 2 I0 while M2 is still off: the sink takes its
   current out of the capacitance of i2 (which moves 0.74 V from I2 = 0) and of g2 (0.35 V). s3 rises
   by 16 mV and s1 falls by 15 mV (M4's gate charge comes from s1), so s3 - g1 rises by 15.5 mV, g5
   follows through M5 and I6 dips by 0.47 I0.
2. The s3 loop has by then charged d3, so when M2 and M4 turn on it pulls s3 down past its place while
   s1 falls a further 40 mV (ML carries the new I4). s3 - g1 ends 12.5 mV low and I6 overshoots by
   0.47 I0.

The second phase is the loop's answer to the first, so the charge of i2 and g2 is the thing to move. A
step that starts from I2 = 0.36 I0, where M2 is on, still reads 0.37 I0 (run tr_ka36_fast_hot), so the
turn-on of M2 from zero is not the main part.

Holding I6 within 0.03 I0 at I6 = 1.8 I0 asks s3 - g1 and s1 - g5 to stay within about 0.7 mV through
the edge.

## 3. Fix

CS, a 2 pF MIM (36.5 um square) from i2 to s3, was added in rw_core. The charge that the sink draws out
of i2 now comes from s3, as the copy's change does, so s3 sees far less of the mismatch between the
copy and M2's current. CS sits over the s3 well, its bottom plate on Metal5 to the s3 vertical and its
top plate on TopMetal1 up to the i2 shift's gate tap. The ports are unchanged.

CS slows g2 and i2, so I4 now lags I2 by more, and GM_V's CL, which gives I2' the same lag, had to
grow with it. A larger CL holds the step bench's in-range y step but lengthens the tail of I2' when I2
goes to zero, which the overrange bench's y step from +2FS to -2FS at x = -FS shows as a dip of the
wrong sign. CL was set to 2.8 pF (43.2 um square), below the overrange cliff at typ; section 4 gives
the sweep.

The core bench moved to Gear integration: the extracted core with CS stopped at the start of a step
transient ("timestep too small") under the trapezoidal rule at typ and slow_cold (run /work/runs/s3/so).
Gear at typ reads 0.0563 I0 at I1 = 0.2 I0 against 0.0564 I0 under the trapezoidal rule, and nl_pct
0.151726 against 0.151736.

## 4. Figures

Core bench, extracted, after the fix (signoff run signoff/rw_core.toml, run /work/runs/s3/so2), with
the extracted figures before it (07814bf, from section 1):

| corner | i6_step_dev_i0 before | after | I1 = 0.2 I0 up / down | I1 = 1.8 I0 up / down | bw_y (kHz) before / after | pm_s3 (deg) before / after | nl_pct |
|---|---|---|---|---|---|---|---|
| typ | 0.510 | 0.204 | 0.056 / 0.025 | 0.204 / 0.135 | 446 / 233 | 83.1 / 80.0 | 0.152 |
| slow_cold | 0.504 | 0.183 | 0.050 / 0.024 | 0.183 / 0.127 | 387 / 185 | 87.9 / 84.8 | 0.146 |
| fast_hot | 0.460 | 0.226 | 0.066 / 0.027 | 0.226 / 0.150 | 526 / 303 | 74.9 / 72.1 | 0.131 |

The same run passes DRC and LVS; `make rules` passes. The core's supply current is unchanged (13.73 uA
at fast_hot). The budget of 0.03 I0 is not met: the figure falls by 2.0 to 2.8 times and stays 6 to 7.5
times over.

CS and CL against the step and overrange benches (signoff sim on the drawn core, % FS; the step
figures are the y steps' own, the overrange figure is the y step from +2FS to -2FS at x = -FS where it
is the worst event, otherwise the bench's worst, which is then an x event). Run folders are under
/work/runs/s3/ch; "base" is 8205b41.

| build | step, y up at x = -FS: overshoot / against, fast_hot | same, typ | overrange_sign fast_hot | overrange_sign typ |
|---|---|---|---|---|
| base | 29.4 / 0.01 | not run | 28.8 (x event) | 31.3 (x event) |
| CS, CL 1.4 pF | 0.02 / 43.8 (y down: 17.0 against) | not run | 23.2 (x event) | 25.8 (x event) |
| CS, CL 2.5 pF | 0.04 / 11.5 | 0.001 / 12.4 | 23.3 (x event) | 25.8 (x event) |
| CS, CL 2.8 pF (kept) | 0.05 / 6.3 | 0.001 / 6.8 | 23.3 (x event) | 25.7 (x event) |
| CS, CL 3.2 pF | 0.05 / 3.1 | 0.002 / 2.9 | 23.2 (x event) | 91.3 (y event) |
| CS, CL 4 pF | 0.07 / 1.8 | 0.003 / 1.6 | 75.0 (y event) | not run |

Every other y step of the step bench stays within 1.5 % FS overshoot and 1.1 % FS against in these
runs. The step rows still fail on the x steps (108 to 111 % FS overshoot at x down with y = +FS, 4.5 us
settling at fast_hot and 6.4 us at typ), which are the mirror's and did not move. Overrange recovery
is 3.2 to 3.3 us at fast_hot and 6.38 to 6.40 us at typ in every build, the base included (the same
return, y from -2FS to -50 % FS at x = +FS).

At slow_cold with CL 2.8 pF (runs ch/cl28_step_sc, ch/cl28_ov_sc, base ch/base_ov_sc): the y step at
x = -FS goes 7.1 % FS against the step (overshoot 0.001 % FS); overrange_sign reads 18.7 % FS (x
event; base 24.4); overrange recovery reads 1e6 us in both builds (the return from y = -2FS to -50 %
FS at x = +FS never settles within its 10 us), and the return from y = -2FS to -50 % FS at x = -FS
takes 4.73 us against 2.97 us in the base, because M2 now turns on from zero against CS as well.

The y event of the overrange bench is a dip: out crosses to the new sign 0.25 us after the edge, then
I4 turns off faster than I2', whose cascode source keeps discharging CL, and out returns to the old
sign by 75 % FS (CL 4 pF, fast_hot, waveform in /work/runs/s3/ovw) and 91 % FS (CL 3.2 pF, typ,
/work/runs/s3/ovw_typ). The lag that CL gives follows a different law from the core's when the current
goes to zero, so no single CL holds both benches at every corner: at typ the step's 5 % FS row needs
more than 2.8 pF and the overrange less than 3.2 pF, and the overrange figure jumps from 26 to 91 % FS
across that gap. CL is kept at 2.8 pF, below the jump. The cost is the step_against row, met at
0.014 % FS before (fast_hot, base) and now missed at 6.3 % FS (fast_hot) and 6.8 % FS (typ), while the
same y step's overshoot falls from 29.4 % FS to 0.05 % FS.

The other channel rows read with CS and CL at 2.8 pF are given in the table below (run folders
ch/cl28_ac_typ, ch/cl28_ac_ff, ch/cl28_loops_typ, ch/cl28_loops_sc, ch/cl28_loops_ff, ch/cl28_idd_typ).
Peaking from x (4.7 to 5.0 dB) is the mirror's and fails ac_peaking as before. The only ac run at
slow_cold had CL at 1.4 pF (ch/cs_ac_sc): bw_v 861 kHz, bw_i 831 kHz, peaking from y 0.46 dB.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| bw_v (kHz), limit 200 | 556 | not run | 713 |
| bw_i (kHz), limit 200 | 974 | not run | 1097 |
| largest peaking from y (dB) | 0.03 | not run | 0.02 |
| pm_s3 (deg) | 69.5 | 73.2 | 64.1 |
| pm_min (deg), limit 45 | 69.2 | 68.6 | 64.1 |
| supply current, worst point / zero input (uA), limit 80 | 52.1 / 50.5 | not run | not run |

pm_s3 at fast_hot in the channel was recorded as 67.1 deg for the op copy alone.

## 5. Attempts toward 0.03 I0

Each was run on the schematic core at fast_hot with ideal elements added to a copy of the core bench
(run folder /work/runs/s3, decks in decks/), I1 = 1.8 I0 up / down in I0, with the core bench's bw_y and
pm_s3. The schematic core before any of them reads 0.474 / 0.303, bw_y 441 kHz, pm_s3 66.4 deg.

| attempt | up / down | bw_y (kHz) | pm_s3 (deg) |
|---|---|---|---|
| 2 pF g2 to s3 | 0.307 / 0.187 | 290 | 62.7 |
| 1 pF i2 to s3 | 0.329 / 0.215 | 344 | 64.6 |
| 2 pF i2 to s3 | 0.230 / 0.173 | 267 | 64.1 |
| 3 pF i2 to s3 | 0.164 / 0.145 | 214 | 63.9 |
| 1 pF g2 to s3 and 2 pF i2 to s3 | 0.182 / 0.152 | 234 | 62.8 |
| 2 pF g2 to s3 and 1 pF i2 to s3 | 0.191 / 0.159 | 247 | 62.0 |
| 4 pF g2 to s3 and 2 pF i2 to s3 | 0.095 / 0.111 | 170 | 60.7 |
| 2 pF g2 and 1 pF i2 to s3, 5 pF s1 to s3 | 0.238 / 0.125 | 247 | 33.7 |
| copy through 300 k and 0.5 pF to vss (a lag on the copy) | 0.272 / 0.402 | 604 | 62.7 |
| 0.01 I0 kept in I2 at its low end (M2 never off) | 0.449 / 0.294 | 441 | 66.4 |
| 0.03 I0 kept in I2 | 0.433 / 0.276 | 441 | 66.4 |
| 2 pF g5 to s1 (g5 follows s1's fast moves) | 0.355 / 0.197 | 455, bw_x 1066 against 1478 | 62.7 |
| 3 pF g1 to g5 (g5 follows g1) | 0.389 / 0.223 | 421, bw_x 1051 | 64.9 |
| 10 pF g1 to g5 | 0.347 / 0.191 | 410, bw_x 936 | 73.7 |
| replica of M2 (10 units) returned into s3 by an NMOS 1:1 and a PMOS 1:5 mirror, the copy replaced by 2 I0 | 1.409 / 0.614 | 1086 | 62.4 |

Capacitance from i2 or g2 to s3 is the only route that moved the figure by more than a third, and it
spends the y bandwidth at a steady rate: over these points the figure falls roughly as bw_y to the
power 1.5, so 0.03 I0 would need a core bw_y near 70 kHz. A lag on the copy is linear in the step while
the charge of g2 and i2 follows the log of the current ratio, so it helps one edge and hurts the other.
Keeping M2 on removes only the turn-on from zero, which is the smaller part. Giving g5 a fast path to
s1 or g1 leaves M3's own error and slows g1 and the x path. The M2 replica's return mirror adds its
own lag and a second path into s3, and it rang.

A copy that follows M2's source current exactly (an ideal diagnostic, the source current of M2 measured
inside a copy of the core and returned into s3) does not help either: I6 then rises by 0.90 I0, because
the charge of M2's gate to its well still comes from s3 and M4's gate charge pulls s1 down by 40 mV
while g2 slews (run tr_ffperfect_fast_hot). What is left after CS is the charge on the loop devices'
own gates, which are large (40 units of 30u/0.5u each for M2 and M4) because of matching.

## 6. Not yet run

With CS and CL at 2.8 pF: zero, drift, grid, ripple, wake, the thd bench, the 10 kHz transient THD
(make thd-transient), ac at slow_cold and idd at slow_cold and fast_hot. The 10 kHz THD from y passes the new, larger lag of g2 and i2 and has not been read.
