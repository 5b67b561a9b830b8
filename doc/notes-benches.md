# Step, same-sign overrange and peaking benches

These benches measure the dynamics of the subtraction on the drawn channel: full-scale steps inside the
range, returns from overrange to the same sign, and gain peaking at the grid corners. The figures below
come from the channel at commit 7d6723c (the ac bench at f96121d, which changes only its header
comment) with the core and the mirror extracted, as `signoff sim` runs them. They fail their rows, as
the architecture's analysis of the mirror's lag and of s3 predicts.

## 1. Step bench

benches/step.sp steps either input by 1.6 FS (from +80 % FS to -80 % FS and back, edges of 0.1 us) with
the other input at +FS and at -FS, one transient of 120 us with a fixed schedule. The y steps start at
-80 % FS, so that only the held input changes sign between cases (30 us and 90 us) or both inputs move
by 20 % FS (60 us). The schedule is given in the following table.

| edge (us) | x | y | step |
|---|---|---|---|
| 10 | +80 % to -80 % | +FS | x_down_yp |
| 20 | -80 % to +80 % | +FS | x_up_yp |
| 40 | +80 % to -80 % | -FS | x_down_yn |
| 50 | -80 % to +80 % | -FS | x_up_yn |
| 70 | +FS | -80 % to +80 % | y_up_xp |
| 80 | +FS | +80 % to -80 % | y_down_xp |
| 100 | -FS | -80 % to +80 % | y_up_xn |
| 110 | -FS | +80 % to -80 % | y_down_xn |

benches/step.py reads the record (step.dat) and measures each step in its 10 us window. The value
before the edge and the final value are time-weighted means over the last 1 us before the edge and
before the next edge. The step's direction is that of the ideal output K*(x1*y1 - x0*y0), not that of
the record. Figures in % FS are of the output's full scale, 300.8 mV, as in the grid fit.

- The excursion against the step is the largest move away from the value before the edge until out is
  halfway to its final value.
- The overshoot is the largest excursion past the final value from that halfway point on.
- The settling time runs from the input's edge until out last enters a band of 1 % FS around its final
  value, read linearly between samples.

A step that is still outside the band in the last 2 us of its window, or whose output does not move at
least half the ideal step in the right direction, reads 1e6 us. Such a step cannot pass step_settle,
so a dead or inverted channel never reads as fast. The rows step_overshoot (at most 10 % FS),
step_against (at most 5 % FS) and step_settle (at most 3 us) take the worst of the eight steps.

tests/test_step.py checks step.py on records written by tests/cases/make_step_cases.py: clean
first-order steps, a ringing step whose first extremum falls on a sample, a step that first goes the
wrong way by 43 % FS, unequal cases in both orders, a step that never settles, an output that does not
follow, a channel of the wrong sign, and records that must fail (a missing vector, an unparsed line, a
short or sparse record, inputs off the schedule, no file).

## 2. Overrange, same-sign returns

benches/overrange.sp keeps its four cases (0 to 240 us) and adds four more from 240 us. In each, the
driven input holds 5 us at 2FS of one sign and 10 us at 50 % FS of that sign, then the same on the other
sign, with the other input at +FS or -FS. Each case starts with the sign that changes the product's sign
at most once on its first edge, because a sign change inside an edge of both inputs would open a
stretch that no output could reach. benches/overrange.inc prints, for each of the eight returns, its
recovery and its worst excursion against the product's sign (recover_same_*_us, wrong_same_*_pct). A
same-sign return does not change the product's sign, so every excursion after it counts in
wrong_sign_pct. A return whose window is too short or too sparse stops the run with an error. The
transient grows from 240 us to 360 us.

The known-answer decks (tests/cases/overrange_*.sp) follow the longer stimulus. Each existing deck
follows the returns at once, so its figures are unchanged. overrange_nosign_end.sp now holds its
open stretch in the last return, and four new decks cover the returns: wrong sign and recovery in both
orders, a return that does not settle, and a record that ends before the returns at x = +FS.

## 3. Peaking

benches/ac.sp keeps its four sweeps and their bandwidth figures. benches/peaking.inc adds one sp
analysis at each grid corner (x, y = +-100 mV, +-200 mV), which gives the responses from x and from y
from a single operating point, so the four corners cost four operating points rather than eight. Vx and
Vy carry port numbers (their 50 ohm port impedance drives an open input), and a probe that loads
nothing buffers out - vref onto port 3. The peaking of a response is its largest gain at or above 1 kHz
less its gain at 1 kHz. ac.peaking_db is the largest of the four sweeps and the eight corner responses,
and feeds the row ac_peaking (at most 1 dB). ngspice numbers the sp plots on from the ac plots, so the
include names each by the plot it made, and it clears each vector before it is read because a failed
let keeps its old value.

The bandwidth figures are those of the earlier runs to six digits (bw_i_khz 945.312 against 945.313 at
typ; 807.44 and 414.62 kHz at slow_cold, as in the datasheet). tests/test_peaking.py runs the include
on linear decks (tests/cases/make_peaking_cases.py) whose two second-order paths take their Q from the
DC inputs, so each case has its own known peaking. In one deck the worst case is the first sweep, and in
the other it is the last corner. Two decks must fail (no output port, sweeps without the 1 kHz point).

## 4. Figures

The table gives each new figure at the three corners (`signoff sim signoff/rhowatt.toml BENCH --corner
CORNER`, run folders /work/runs/benches/final_BENCH_CORNER).

| figure | limit | typ | slow_cold | fast_hot | worst case |
|---|---|---|---|---|---|
| step.overshoot_pct (% FS) | <= 10 | 115.2 | 113.6 | 112.0 | x_down_yp: out runs to the rail |
| step.against_pct (% FS) | <= 5 | 23.6 | 21.3 | 24.9 | y_up_xn |
| step.settle_us (us) | <= 3 | 6.57 | 7.95 | 5.18 | x_up_yp |
| overrange.wrong_sign_pct (% FS) | <= 5 | 39.4 | 32.4 | 22.4 | same_x_yp_pos |
| overrange.recover_us (us) | <= 5 | 6.12 | 1e6 | 3.32 | same_y_xp_neg; x_yp at fast_hot |
| ac.peaking_db (dB) | <= 1 | 5.31 | 5.50 | 4.99 | x at (+FS, +FS); y at (-FS, +FS) at fast_hot |

Before the same-sign returns the overrange bench read 17.7 % FS and 4.13 us at typ. The first four
cases read the same figures as before. At slow_cold the return of y from -2FS to -50 % FS at x = +FS
wanders by up to 7 mV around its final value for 8 us and never enters the 1 % FS band inside its 10 us
window, so it reads 1e6.

## 5. Cost

The table gives the wall time of each bench for one corner on this machine (one ngspice thread, runs
two at a time).

| bench | typ | slow_cold | fast_hot | before |
|---|---|---|---|---|
| step | 64 s | 53 s | 59 s | new |
| overrange | 160 s | 127 s | 124 s | 112 s at typ |
| ac | 97 s | 98 s | 71 s | 67 s at typ |

The same benches took 61, 144 and 109 s at typ in earlier runs of the same decks, so the load of the
machine moves these times by 10 to 15 %.

The ac bench's time is mostly operating points of about 11 s each; a sweep's points cost a few seconds.
The grid corners could also be read by eight ac sweeps, which would cost four more operating points.

## 6. Failures met

The four channel failures below were measured, not probed: their causes are those that the
architecture's section on the dynamics of the subtraction gives, and no node of the channel was read
to confirm them here. Their fixes are the mirror's gate drive and the s3 loop, designed outside these
benches.

- **Step of x at y = +FS runs to the rail.** x_down_yp overshoots by 115 % FS at typ and x_up_yp takes
  6.6 us to settle (7.95 us at slow_cold). Cause: the x path's terms at N arrive at different times,
  I4 through the core and I6 through the mirror, whose gate is charged by a share of I6 alone.
- **Step of y at x = -FS starts the wrong way.** y_up_xn moves 23.6 % FS against the step at typ
  (24.9 % FS at fast_hot) and then overshoots by 49 % FS. Cause: at x = -FS the y signal reaches N as
  the difference of I4 (1.8 i2, through the core's output pole) and I2' (design review D4).
- **Same-sign return shows the wrong sign.** After x returns from +2FS to +50 % FS at y = +FS, out
  swings below zero by 39 % FS at typ and 32 % FS at slow_cold before it settles. In the slow_cold wave
  (the overrange deck of that run with its record written out, /work/runs/benches/or_wave_slow_cold)
  out holds its overrange level for about 1 us after the return and then dives through zero. Cause: the
  mirror's lag, as for the steps.
- **Peaking at the grid corners.** The response from x peaks 5.3 dB above its 1 kHz gain at typ, both
  at x = 0 with y = +80 % FS and at the corner (+FS, +FS); from y it peaks 4.7 dB at (-FS, +FS). Cause:
  the mirror's lag against the direct path through I4.
- **Plot names of sp analyses.** The first peaking deck read the sp results as sp1 to sp4 and stopped
  with "RHS invalid", because ngspice numbered the sp plots on from the four ac plots (sp5 and up). Fix:
  each sp analysis's plot is taken from $curplot.
- **A parameter named z0.** A test deck's `.param z0` broke every port line (`portnum 1 z0 50`), as
  ngspice substituted the parameter into the port's keyword. Fix: the parameter is named zc.
