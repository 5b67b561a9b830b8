# Subtraction mirror with a driven gate: design notes

These notes cover the rw_mirror rework that gives the pair's gate a drive with a bias of its own. Each
entry gives what failed, its cause and the fix or figure. Block figures come from
`scripts/run_block.sh benches/blocks/DECK.sp CORNER` on the cell of commit 040780c; channel figures from
`signoff sim signoff/rhowatt.toml BENCH --corner CORNER` with the drawn mirror extracted.

## 1. The design as built

A keep-alive current of I0/2 (MKA, cascoded by MKAC on vbpc) flows from vdd into in, and an equal
source (MKB, MKBC) feeds out, so the sink at out still carries I6 alone. The pair, MP and MS therefore
never carry less than I0/2, and the gate drive (MP sourcing into gd, MS sinking from it) keeps a bias
of its own when I6 is small or zero. r is set by its own follower MNF (drain on vdd, 0.1 I0 from vbn
through MSR), so no current of MNF leaves in and the former return copy MB3 is gone. MS and MB2 are
20u/21u. MCC and MD are kept as before.

The table gives the block figures, all with out at 0.58 V (ratio, headroom) or held at 0.6 V (step),
and 0.3 pF on in for the core output's drain and route in the step bench.

| figure | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| ratio error over 0.2 to 1.8 I0 (%), extracted | 0.035 worst of all corners and crossings | | | `signoff run signoff/rw_mirror.toml`, /work/runs/mirror/so |
| least headroom of the signal path (mV), extracted | 121 worst of all corners and crossings | | | same run |
| keep-alive sources' headroom (mV) | 143 | 173 | 79 | rw_mirror_low.sp, printed apart |
| step 0 to 1.8 I0, output within 1 % (us) | 0.62 | 0.68 | 0.55 | rw_mirror_step.sp |
| step 1.8 I0 to 0, output within 1 % (us) | 4.75 | 5.57 | 3.88 | rw_mirror_step.sp |
| the cell before, same bench, rise / fall (us) | 3.23 / >10 | 4.65 / >10 | 2.11 / >10 | its output still held 0.010 to 0.013 I0 after 10 us |
| pair gm/Id at I0 / 1.8 I0 (1/V) | 18.8 / 16.0 | 21.1 / 18.1 | 15.1 / 12.8 | rw_mirror_gmid.sp |

The keep-alive adds I0 of supply current (two sources of I0/2), and MNF adds 0.1 I0.

## 2. The channel with the drawn mirror

Every run below is `signoff sim signoff/rhowatt.toml BENCH --corner CORNER` on commit 040780c with the
drawn core and mirror extracted, run folders under /work/runs/mirror (ch_BENCH_CORNER).

| figure | now | the cell before | run |
|---|---|---|---|
| overrange wrong sign, typ (% FS, limit 5) | 8.78 | 17.7 | overrange, typ (ch_overrange_typ2) |
| overrange recovery, typ (us, limit 5) | 2.37 | 4.13 | same run |
| overrange wrong sign / recovery, fast_hot | 10.0 % FS / 1.98 us | 10.7 % FS | overrange, fast_hot |
| overrange wrong sign / recovery, slow_cold | 0 % FS / 2.61 us | 0 % FS / 4.97 us | overrange, slow_cold |
| supply ripple stretch, typ (% FS, limit 0.5) | 12.1 | 13.2 | ripple, typ |
| wake rows, typ | all met (pd current 0.0016 uA, start-up 4.8 us) | | wake, typ |
| supply current, typ (uA, limit 80) | 52.6 (51.5 at zero input) | 51.5 at zero input | idd, typ |
| model agreement / on the edges, typ (% FS) | 0.036 / 0.068 | | model, typ (the mirror characterised through model/mirror.sp) |
| mirror loop at x = +FS / -FS / -2FS (deg), typ | 83.3 / 84.1 / 84.2 | read at one point only | loops, typ (ch_loops_typ2) |
| same, slow_cold | 82.8 / 83.7 / 83.8 | | loops, slow_cold |
| same, fast_hot | 83.9 / 84.5 / 84.5 | | loops, fast_hot |
| stability_all, typ / slow_cold / fast_hot (deg) | 69.2 / 68.6 / 61.9 | | loops (the GM and TIA loops set it) |
| bw_i / bw_v, typ (kHz, limit 200) | 825 / 438 | 945 / 460 | ac, typ |
| nonlinearity / gain error, typ | 0.125 % FS / -0.10 % | 0.124 % FS | grid, typ |

The wrong sign halves but stays over its 5 % FS limit at typ. The current bandwidth falls by 13 %, so
part of the margin of bandwidth_current pays for the keep-alive drive; both bandwidth rows keep more
than twice their limit at typ.

## 3. Inversion level of the pair

rw_mirror_gmid.sp sweeps one device of the pair's geometry (64u/10.5u, drain at xa's 0.33 V) and reads
gm/Id where it carries k*I0. At k = 0.2 / 0.5 / 1 / 1.5 / 1.8 / 2 it reads 25.0 / 21.8 / 18.8 / 16.9 /
16.0 / 15.5 at typ, 27.8 / 24.4 / 21.1 / 19.0 / 18.1 / 17.5 at slow_cold and 20.4 / 17.6 / 15.1 /
13.5 / 12.8 / 12.4 at fast_hot. The pair is in moderate inversion. In the mirror it carries about 87 %
of I6 plus I0/2.

Headroom at out = 0.58 V, 1.8 I0, fast_hot: xb sits at 0.33 V, so MB has 330 mV of VDS and MCB 250 mV,
and the rows ask for VDSAT + 100 mV on each. The extracted run reads 166 mV of margin on MB and 121 mV
on MCB. A pair in strong inversion at I0 (overdrive near 0.2 V, so about 0.27 V at 1.8 I0) needs about
0.37 V on MB and as much again on MCB, about 0.6 V against the 0.58 V that out leaves, before any
margin. The pair stays as strongly inverted as the rows allow.

## 4. Failures and attempts

- **A unity class-AB buffer from MS's node to the pair oscillated.** A PMOS follower into an NMOS
  flipped-voltage follower with a parallel follower (about 3.5 I0) drove g from the MS/MP node.
  The mirror's loop read -3.5 deg at 0.2 I0 and -32 deg at 1.8 I0 (typ, block loop bench with 0.3 pF
  on in). Cause: the split between MS and the pair gives the loop a gain of W(MA)/W(MS), about 6.4,
  and once the pair's 6 pF leaves MS's node, the poles at in (gm of MP over C(in)) and at MS's node
  are close together. A dominant pole that restores the margin puts about 2 x 6.4 x C(in), 4 pF, back
  on that node, which is the cell as it was. Not taken.
- **Keep-alive alone.** I0/2 into in and out (first without cascodes) moved the step's rise from 2 to
  0.5 us, and the mirror loop read 59 to 62 deg. Without cascodes MKA and MKB left a ratio error of
  0.11 to 0.15 % at 0.2 I0 (different VDS at in and out). Fix: MKAC and MKBC on vbpc.
- **A pull-down on a collapse of xa latched, then overshot.** A PMOS MZ compared xa with a replica of
  in's level (a PMOS follower from r) and drove a 16x NMOS mirror (MKD) on gd. The first version held
  g at zero for good, because r followed g through MSR (its gate on gd) and MD clamped in to gd.
  Fix: r's sink from vbn, MNF's drain on vdd, MD left out. The block fall then took 1.1 to 1.6 us,
  but the pull-down ran on until in had recharged and drove the output 0.4 I0 past zero. In the
  channel the overrange bench read 24.6 % FS at typ (19.0 % FS with MKD at a quarter), against
  11.2 % FS without it. Removed.
- **Ratio error with the keep-alive.** MS at gd and MB2 at out see different VDS, and the keep-alive
  raises their current: 0.046 % at slow_cold and 0.054 % at fast_hot at 0.2 I0 with 10u/10.5u (limit
  0.05). Cascoding MS and MB2 with their gates on in fixed the ratio (0.046 % worst) but left MS's
  cascode 13 to 46 mV of headroom at 0.2 I0, fast_hot, where g is only 0.46 V. Halving MS's share
  dropped the loop margin to 47 deg. Fix: MS and MB2 at 20u/21u, 0.035 % worst. This costs fall time,
  because gd carries more gate.
- **MCC and MD.** With the keep-alive drive and no pull-down, the overrange bench read 11.2 % FS
  without MCC and MD and 8.3 % FS with them (edits of the extracted mirror in copies of the typ deck).
  Kept.
- **The step from 1.8 I0 to zero takes 3.9 to 5.6 us, not 0.2 us.** Cause: the gate must fall from
  VGS at 2.3 I0 to VGS at 0.5 I0, and only MS's share of the mirror current discharges its 6 pF. A
  faster small-signal loop is bounded by in's pole (gm of MP over C(in)): MP carries 13 % of the
  current, so extra drive on g runs out of phase margin. The rise meets about 0.6 us. The row-level
  target stays open.

## 5. Layout

layout/rw_mirror.py places MA and MB as dummy A B B A dummy, MS and MB2 as MS MB2 MB2 MS in the top
row, and the cascodes, MP, MCC, MD, the keep-alive sources and r's follower in the middle row. Each PMOS
has a well of its own with its tap, and a substrate ring encloses the cell with a tie line across it.
`signoff run signoff/rw_mirror.toml` passes DRC, LVS and every row. `make rules` (layout/kit_rules.py)
passes. The cell is 122.0 um by 68.5 um.
