# rhowatt design notes: s3 on a y step, and the output through the wakes

Entries in the form of doc/design-notes.md (what failed, its cause, its fix), for the core's s3 node on a
step of y and for the output during start-up. Figures name the bench, the corner and the run that made
them. "Schematic" is scripts/run_block.sh on build/spice/rw_core.spice; "extracted" is signoff on the
drawn core.

## 1. s3 on a step of y

### 1.1 What failed

The core bench now steps I2 from 0 to 2 I0 and back (0.1 us edges) with I1 at 0.2 I0 and at 1.8 I0 and
prints the largest move of I6 from the value it settles to after each edge, in units of I0
(core.i6_step_dev_i0). I6 = I1*I5/I3 does not depend on I2, so every move is an error. Before the
change (schematic, project at 36a20ab) it read:

| corner | I1 = 0.2 I0, up / down | I1 = 1.8 I0, up / down | i6_step_dev_i0 | largest move of s3 (mV) |
|---|---|---|---|---|
| typ | 0.135 / 0.157 | 0.893 / 0.733 | 0.893 | 325 |
| slow_cold | 0.124 / 0.185 | 0.785 / 0.718 | 0.785 | 398 |
| fast_hot | 0.182 / 0.094 | 1.044 / 0.759 | 1.044 | 177 |

In the channel the same event, y from +2FS to -2FS at x = -FS, was the worst overrange event at
fast_hot (overrange_sign 10.7 % FS, signoff sim overrange --corner fast_hot at 36a20ab).

### 1.2 Cause

The current that leaves s3 through M2 is I2, so the shunt MN carried 3 I0 - I2 and had to swing by 2 I0
on the step. Its gate is d3, which moves only as fast as the s3 loop (about 1.3 MHz), so s3 rose or fell
by tens of mV before the loop answered; g5 follows s3 through M5, and I6 moved with it. Two terms
remain after a fix at s3 alone. The level shift ML carries I1 + I4 + I6, which doubles when I2 goes
from 0 to 2 I0, so s1 moves by about 58 mV at fast_hot and s3 must follow it through the loop. And
M2's current lags the sink while g2 slews (about 0.3 us from I2 = 0, where M2 is off), so a
feed-forward current that arrives with the sink is early by that much. Attempts 4 and 5 below show that
the second term is the larger.

### 1.3 Fix

GM_V's op output, a cascoded copy of its inp-side shunt (I0 - i2 = 2 I0 - I2), was tied to vdd. It is
now pulled from s3 (new core port s3), so the current that leaves s3 through M2 and the copy is 2 I0 at
every y. The s3 source grows from 5 to 6 vbp units, so MN carries 2 I0 at every input, the current it
carried at y = 0 before. The channel's supply current is unchanged at y = 0: the copy's I0 now reaches
s3 through PS instead of straight from vdd. The layout gains the sixth PS unit and the s3 pin
(layout/rw_core.py).

After the change (core bench, extracted, signoff run signoff/rw_core.toml at 07814bf):

| corner | I1 = 0.2 I0, up / down | I1 = 1.8 I0, up / down | i6_step_dev_i0 | s3 move (mV) | nl_pct | pm_s3_deg |
|---|---|---|---|---|---|---|
| typ | 0.158 / 0.058 | 0.510 / 0.276 | 0.510 | 59 | 0.152 | 83.1 |
| slow_cold | 0.153 / 0.061 | 0.504 / 0.279 | 0.504 | 53 | 0.146 | 87.9 |
| fast_hot | 0.133 / 0.055 | 0.460 / 0.280 | 0.460 | 71 | 0.131 | 74.9 |

The budget of 0.03 I0 is not met: the figure halves at fast_hot but stays 15 times over. The channel
figures are in section 1.5.

### 1.4 Attempts toward 0.03 I0

Each was run on the schematic core at fast_hot with I1 = 1.8 I0 (the worse case), from a copy of the
core bench's netlist edited by hand for each case (not kept in the project); up / down in I0.

1. GM_V's op copy into s3, six PS units (the fix above): 0.475 / 0.303 (schematic).
2. With 1, a capacitor between s1 and s3, so that s3 follows s1's move at once: 2 pF gave 0.522 / 0.256,
   10 pF 0.453 / 0.165. s3's capacitance to the substrate and to g2 keeps the division far from 1.
3. With 1, the s3 loop's CC at half and at a quarter of its area: 0.463 / 0.288 and 0.417 / 0.267. The
   loop's second integrator (s3 itself) and the g2 and g5 poles, not CC alone, set its speed.
4. A complementary translinear pair: M2c (diode on s3, its own level shift, sunk by the op copy) and M4c
   (gate g2c, source s1, drain to vss through a cascode), 40 units each and 10 units each, so that ML
   carries I1 + 2 I1 + I6 at every y: 0.385 / 0.300 and 0.431 / 0.182. s1 no longer moves at DC, but
   M2c turns off fast while M2 turns on slowly, and both s1 and s3 see the dip of their sum.
5. ML replaced by an ideal source that holds s1 (a diagnostic, not a design): 0.492 / 0.268. Holding s1
   alone gains nothing, so what is left is the timing of M2's current against the copy's at s3.
6. With 1, an ideal capacitor from g2 to s3, so that the charge the sink draws from g2 comes out of s3
   at once: 1 pF gave 0.367 / 0.234, 2 pF 0.307 / 0.187, 4 pF 0.252 / 0.130. A drawn one would halve the
   g2 pole at 2 pF and spend the y bandwidth and the 10 kHz THD margin, for less than half the error.

What is left is the charge that the sink takes out of g2 and i2 while M2 turns on from zero current:
it comes out of those nodes' capacitance to ground and to s1, not out of s3, so s3 receives it as an
excess until M2 carries the sink's current, and the s3 loop then overshoots (d3 swings by 130 mV at
fast_hot). Holding I6 within 0.03 I0 at I6 = 1.8 I0 asks s3 to track g1 within about 0.7 mV (1.7 % of
I6, n*VT near 40 mV at fast_hot) through a 0.1 us edge, against a loop that crosses over near 1.3 MHz.
Six recorded attempts leave the figure at 0.25 I0 or more; the row is proposed with the best figure of
the design as built (0.460 I0 at fast_hot, extracted) as unmet.

### 1.5 The channel

Overrange (signoff sim signoff/rhowatt.toml overrange, drawn core and mirror extracted). The second
line is the core's change alone, with the wire estimate of section 1.6 applied to s3 only (25 fF); the
third is the estimate's change alone on the core of 36a20ab.

| build | typ | slow_cold | fast_hot |
|---|---|---|---|
| 36a20ab | 17.7 % FS | 0 | 10.7 % FS (y step +2FS to -2FS at x = -FS) |
| op copy into s3, wire rule of 36a20ab | not run | not run | 9.9 % FS (x step +FS to -FS at y = +50 % FS) |
| wire rule of section 1.6, core of 36a20ab | 9.9 % FS | not run | 11.0 % FS |
| op copy into s3 and the wire rule of 1.6 (07814bf) | 0 (recovery 4.04 us) | 0 (recovery 4.83 us) | 0 (recovery 3.22 us) |
| the same with the TIA's start-up hold (section 2, 62a5c95) | 0 (recovery 4.03 us) | 0 (recovery 4.83 us) | 0 (recovery 3.21 us) |

At fast_hot the y step is no longer the worst event once the copy feeds s3; what is left there is the
x step, which rings through the mirror and moves by several % FS with small changes elsewhere (the
pending row's own note). The last row meets the 5 % FS row at all three corners, but it holds only
with both changes, and the mirror being rebuilt will move it again. Recovery at slow_cold (4.83 us
against 5 us) is close to its row; it read 4.97 us at 36a20ab.

Other channel figures with both changes (signoff sim, drawn core and mirror extracted; fast_hot loops
at 07814bf, every other figure at 62a5c95 with the TIA's start-up hold, which is off once awake):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| s3 loop margin, pm_s3_deg (deg) | 73.0 | 76.8 | 67.1 (66.2 at 36a20ab) |
| least loop margin, pm_min_deg (deg) | 69.2 | 68.6 | 62.9 |
| supply current, idd_ua (uA), limit 80 | 52.1 | not run | not run |
| nonlinearity, nl_pct (% FS) | not run | not run | 0.112 |
| gain error, gain_err_pct (%) | not run | not run | 0.77 |
| nominal feedthrough, ft_pct (% FS) | -0.35 | -0.19 | not run |

The bandwidth from y at slow_cold rose from 415 kHz to 1204 kHz (ac bench, slow_cold; 36a20ab
against this design, bw_v_khz, x at +-80 % FS), with no peaking from y (largest gain above its
low-frequency value 0.07 dB, against 0.32 dB at 36a20ab, read from the same decks). The y path's
slowest lag was the s3 loop, which had to swing the shunt with every change of y; the x path is as
before (778 kHz against 807 kHz, with its 4.8 dB of peaking from the mirror).

The transistor channel's THD at 10 kHz follows. The table gives benches/thd_transient.py on the run
folder of signoff sim signoff/rhowatt.toml thd --corner C (one settling and one recorded period), with
b087a8b's figures (datasheet, section 10.4) in brackets, and the model's thd_voltage of the same thd
run, all at 62a5c95.

| THD at 10 kHz (%) | typ | slow_cold | fast_hot |
|---|---|---|---|
| transistors, sine on y, x at +FS / -FS | 0.110 / 0.699 (0.061 / 1.238) | 0.122 / 0.813 (0.061 / 1.487) | 0.109 / 0.589 (0.075 / 1.019) |
| transistors, sine on x, y at +FS / -FS | 0.206 / 0.551 (0.205 / 0.555) | 0.217 / 0.639 (0.215 / 0.644) | 0.168 / 0.476 (0.167 / 0.478) |
| model, thd_voltage (locked row, limit 1) | 0.677 | 0.802 | 0.557 |

The y signal no longer passes through the s3 loop's lag, which moved with I2 over the sine. Every thd
row was met in these runs.

The supply current rises by about 0.6 I0 at the grid points with y = +80 %, where the op copy drew only
0.36 I0 from vdd and now the sixth PS unit draws I0. The nominal feedthrough was read from the zero
deck without its mismatch sections (the 30-sample run was not made: signoff runs its samples eight at
a time); the shunt's current enters no ratio of the loops, so the mismatch figures are not expected to
move.

### 1.6 The wire estimate counted a drawn cell's terminals twice

With s3 a port of the core, scripts/wireload.py gave the net joining GM_V's op to s3 406 fF: 20 fF of
route and 3 fF for each of the 128 device terminals on s3 inside the drawn core, whose extraction
already carries that wiring. That capacitance slowed the s3 loop so much that the x step at y = +50 % FS
rang to 41.9 % FS of wrong sign at fast_hot (overrange bench; 9.9 % FS with 25 fF there). Fix: on a
net between blocks, a drawn cell's terminals count nothing. The other nets that reach the core or the
mirror lose 3 to 27 fF each (i1, i2, i3 and i5 34-37 to 25 fF, n 49 to 37, o6 49 to 22, pdb 52 to 43,
vbp 154 to 139); tests/test_wireload.py holds the rule on both a drawn and an undrawn case.

## 2. The output through the wakes

### 2.1 What failed

After the pd release out rose to 2.93 V for about 0.3 us, and during the 10 us supply ramp to 2.03 V
(wake bench, typ, with the core of section 1; 3.06 V and 2.0 V at 36a20ab). A stage that reads out sees
its rail. The wake bench now prints out_max_v, the highest out through both wakes (0-199 us from the
ramp and 300-600 us from the pd release), and out_max_supply_v and out_max_pd_v for each.

### 2.2 Cause

Two things, one after the other. In pd, MSD held d1, the gate of the TIA's driver MD, at vss. When the
bias came back, the 10 I0 load MP sourced into out before the first stage could lift d1, so out ran to
the rail. Then the I0 start-up overshoots: its injectors pull vbp down until the detector sees I0, and
I0 reaches 7 I0 (typ, 0.1 us after the pd release) and takes about 5 us to settle through the 2 pF on
vbp. While every bias current is several times its value, the currents at N do not balance, n swings to
2 V, and the first stage's mirror, at up to 7 times its tail current, pulls d1 down again. The
excursions happen before and during the overshoot, so releasing a clamp when I0 first flows (the
start-up detector's own signal) is too early: out then rose to 1.44 V (typ) on the release itself,
with d1 still held at vss.

### 2.3 Fix

The TIA holds its own output low until the bias has settled, and lets the loop bring it up from below:
- rw_i0gen's live (the start-up detector's inverter, low while the injectors pull) is a new port; while
  it is low MR2 charges the hold capacitor CT (40u x 40u MIM) to vdd.
- MK1 and MK2 (0.45u/150u in series, gates on pdb, about 0.4 uA) empty CT once I0 flows; MR0 empties it
  in pd, where MSO and MSD hold out and d1 at vss as before.
- While hold is high, MPU (0.45u/4u, through the inverter MHP/MHN) lifts d1, so MD keeps out near vss,
  and MAS shorts the first stage's mirror, so that no overshoot of the tail can pull d1 down. M2
  conducting backwards limits d1 near 1.3 V.
- MPU lets go at the inverter's threshold (hold near 1.5 V, about 8 us after I0 flows at typ); MAS lets
  go later, as hold passes its threshold over about 2 us, and d1 falls to its operating point under the
  loop while out rises.

The first try pulled d1 to vdd with a PMOS in pd: M2, its gate on vref, then conducted from d1 into the
tail and through the mirror, and the channel drew 299 uA in pd (wake, typ). The second held out and d1
at vss until the timer ended (1.44 V at typ on the release). The third lifted d1 without shorting the
mirror: the mirror at the overshoot outpulled MPU and out reached 2.0 and 2.34 V (typ).

### 2.4 Figures

Wake bench (signoff sim signoff/rhowatt.toml wake at 62a5c95, drawn core and mirror extracted):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| out_max_v (V), limit 1.05 | 0.887 | 0.920 | 0.799 |
| out_max_supply_v / out_max_pd_v (V) | 0.887 / 0.887 | 0.920 / 0.920 | 0.798 / 0.799 |
| startup_supply, vdd_us (us), limit 100 | 18.8 | 20.8 | 19.3 |
| startup_pd, pd_us (us), limit 100 | 17.4 | 19.2 | 18.1 |
| wake_final_value (% FS) | -0.32 | -0.25 | -0.31 |
| startup_residual (% of I0) | 3.6e-7 | 1.1e-8 | 5.0e-5 |
| pd_supply_current (uA) | 0.0016 | 0.0006 | 0.0050 |
| pd_output (mV) | 0.0004 | 0.0001 | 0.0013 |

Two crossings of the ranges were run the same way (signoff sim ... wake --corner fast_hot --at vdd=3.0,
and --corner slow_cold --at temp=85): out_max_v 0.792 V and 0.814 V, start-up 21.7 / 20.2 us and
28.0 / 27.5 us (supply ramp / pd release), every wake row met. The others (ff at 0 C and 3.6 V, the
passives against the transistors) were not run.

The highest out is now the release itself: d1 comes down from the hold a little past its operating
point and out overshoots its final 0.79 V by 95 mV at typ. The start-up times grow by the hold, from
5.7-6.9 us and 11.9-13.8 us to 17-21 us, well inside their 100 us rows. The channel draws about 7 uA
more on average over the first 20 us of a wake (MPU and MAS against the first stage), nothing in pd
and nothing once awake.
