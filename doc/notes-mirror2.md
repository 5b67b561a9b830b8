# Subtraction mirror with a follower drive: design notes

These notes cover the rw_mirror rework that drives the pair's gate from a biased source follower. Each
entry gives what failed, its cause and the fix or figure. Block figures come from
`scripts/run_block.sh DECK CORNER` on the cell as committed here; channel figures from
`signoff sim signoff/rhowatt.toml BENCH --corner CORNER` with the drawn core and mirror extracted, run
folders under /work/runs/mirror2 (ch_BENCH_CORNER).

## 1. The design as built

The input cascode MCA sinks I6 plus the keep-alive I0/2 from in, and the follower MF (40u/1u, 10 I0
from MSB, ten vbn units) carries in's level down to the pair's gate. The loop in, MF, g, MA, MCA, in
has its dominant pole at in, set by the inversion capacitor MC (20u/14u, about 1.2 pF), and its second
pole at g (6 pF against MF's gm). MF sources and MSB sinks the gate at 10 I0, so the gate no longer
waits on a share of I6. MP, MS, MB2, MCC, MD, MNF and MSR are gone.

The cascodes MCA and MCB (50u/2u) have their gates on a local level vc, one VSG of the PMOS MQ (1u/2.1u,
gate and drain on vss) at I0/2 from MKQ. vbnc could not be used. With the cascodes on vbnc, xb sat at
0.43 V at fast_hot and MCB kept -22 mV of headroom at out = 0.58 V; a smaller W/L for the cascodes
lowered xb but raised their VDSAT by as much. vc sets xb between the limits of MB and MCB with a
PMOS VT against the cascodes' NMOS VT, and L = 2.1 um makes that offset nearly flat over the corners.
The vbnc port stays for the channel's wiring and drives nothing inside.

The supply current rises by 10 I0 (MSB) and I0/2 (MKQ), and MNF's 0.1 I0 goes.

The table gives the block figures of this cell. The loop and step figures come from a block loop deck
(/work/runs/mirror2/lp/loop_cell.sp, loopgain.inc around g and gd, 0.3 pF on in) and
benches/blocks/rw_mirror_step.sp.

| figure | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| ratio error over 0.2 to 1.8 I0 (%), extracted | 0.024 worst of all corners and crossings | | | `signoff run signoff/rw_mirror.toml`, /work/runs/mirror2/so |
| least headroom of the signal path (mV), extracted | 108 worst of all corners and crossings (MCB, fast_hot) | | | same run |
| MB / MCB headroom (mV) | 120 / 183 | 116 / 215 | 136 / 108 | rw_mirror_low.sp |
| block loop margin at 0.2 / 1.8 / 2 I0 (deg) | 73.0 / 58.0 / 56.7 | 73.6 / 58.8 / 57.6 | 72.2 / 57.0 / 55.8 | loop_cell.sp, c_a_CORNER |
| step 0 to 1.8 I0, output within 1 % (us) | 0.30 | 0.34 | 0.26 | rw_mirror_step.sp, c_a_CORNER |
| step 1.8 I0 to 0, output within 1 % (us) | 0.47 | 0.55 | 0.40 | same |
| the cell before, rise / fall (us) | 0.62 / 4.75 | 0.68 / 5.57 | 0.55 / 3.88 | doc/notes-mirror.md |

On the rising step the output peaks 3.6 % (typ), 3.0 % (slow_cold) and 4.3 % (fast_hot) of the step
above its final value, once and without ringing; the falling step does not pass zero by more than
0.0001 I0 (rw_mirror_step.sp with a peak measure added, /work/runs/mirror2/ring_CORNER).

The crossings ss_hot, ff_hot_low and ff_cold read 115, 108 and 128 mV of least headroom and 0.014,
0.018 and 0.023 % of ratio error in rw_mirror_low.sp.

## 2. The channel

Every run below is on this branch's cell (the schematic and layout of commit 19ca188, with main merged
in at 3ac82b0 and the drawn wells at the next commit), run folders /work/runs/mirror2/ch_BENCH_CORNER.
The table gives the figures at typ and fast_hot, with the merged main's figures where they are known.

| figure | typ | fast_hot | before | run |
|---|---|---|---|---|
| step overshoot (% FS, limit 10) | 41.3 | 40.4 | 104 at typ with the cell before (not rerun here) | step |
| step against (% FS, limit 5) | 0.014 | 0.013 | | step |
| step settle (us, limit 3) | 2.34 | 1.97 | | step |
| overrange wrong sign (% FS, limit 5) | 9.16 | 20.1 | 17.7 / 10.7 (signoff/pending) | overrange |
| overrange recovery (us, limit 5) | 3.28 | 2.72 | | overrange |
| bw_i / bw_v (kHz, limit 200) | 1008 / 845 | 1124 / 984 | | ac |
| peaking (dB, limit 1) | 0.62 | 0.17 | | ac |
| mirror loop at x = +FS / -FS / -2FS (deg) | 70.2 / 54.4 / 51.4 | 69.4 / 53.6 / 51.0 | | loops |
| stability_all (deg, limit 45) | 51.4 | 51.0 | | loops |

The supply current at typ reads 63.8 uA (62.1 uA at zero input) against its 80 uA row (idd, typ), up
from 52.6 uA with the cell before (doc/notes-mirror.md).

At slow_cold the loops bench reads 70.9 / 55.2 / 52.2 deg for the mirror loop and 52.2 deg for
stability_all. The mirror loop sets stability_all at every corner and keeps 6 deg over its 45 deg row,
short of the 55 deg aimed at. The worst step is x from +80 % to -80 % FS at y = +FS (section 3).

The wrong sign at fast_hot doubles. The events that return to the same sign read 0 at both corners;
the figure comes from a sign-changing transition, which the bench does not break out by event. The
likely event is the y step from +2FS to -2FS at x = -FS, where s3 moves before its loop answers and I6
dips, since a faster mirror passes that dip to N. This was not confirmed by a run of its own.

## 3. Failures and attempts

- **Cascodes on vbnc.** The sketch put MCA and MCB (25u/1u) on vbnc. MCB kept -22 mV of headroom at
  fast_hot and 39 mV at typ (rw_mirror_low.sp). 10u/4u and 6u/4u cascodes moved xb down but left MCB
  14 and 30 mV at fast_hot, because their VDSAT rose. Fix: the local level vc.
- **An NMOS diode for vc.** A 1u/10u NMOS diode at I0/2 gave MCB 79 mV at fast_hot and MB 106 mV at
  slow_cold. Its overdrive moves with mobility over the corners, so xb spread by about 60 mV. Not taken.
- **A PMOS diode for vc, first sizes.** MQ at 4u/1u left the pair in triode (MB -112 mV at fast_hot);
  1u/4u gave MCB 7 mV at fast_hot; 2u/2u and 1u/3u missed too. 1u/2u to 1u/2.5u tracks the corners
  within 15 mV. Taken at 1u/2.1u.
- **Ratio at slow_cold with 25u/1u cascodes.** 0.051 to 0.057 % (limit 0.05): xa - xb read 5 mV, since
  in sits near 1.5 V and out at 0.58 V. Fix: 50u/2u, 0.023 % worst.
- **Compensation on in.** In the block, MIM values of 1 to 2 pF with 8 to 16 units of MSB were tried:
  2p/8: 0.36 / 0.79 us, 1p/8: 0.28 / 0.38 us, 1p/12: 0.27 / 0.42 us (settle up / down, typ). 1p/8 read
  52 deg at 2 I0; 1.2 pF and 10 units read 58 deg at typ with 0.30 / 0.49 us. The MIM was replaced by
  an NMOS inversion capacitor of the same value, which the layout draws in the middle row.
- **A smaller capacitor (MC 20u/9u, about 0.8 pF).** In the channel at typ the step overshoot fell from
  41 to 30 % FS, but the mirror loop read 35 deg at -2 FS (stability_all missed). Reverted.
- **Sixteen units of MSB (16 I0 for MF).** In the channel at typ the mirror loop read 58.2 / 55.5 deg at
  -FS / -2FS (against 54.4 / 51.4) and the step overshoot 41.7 % FS (against 41.3), for 6 I0 more of
  supply and 100 um more of width (loops and step, typ, chB_loops_typ and chB_step_typ). The gate's
  pole is not what the step waits on. Reverted.
- **The step overshoot stays over its limit.** At typ, with x stepping from +80 % to -80 % FS at y =
  +FS, I4 at N rises from 0.65 to 2.95 uA within 0.25 us and the mirror output follows about 50 ns
  later; it does not overshoot its own final value by more than 4 %. That lag against I4's slope leaves
  0.31 uA at N for 0.3 us, which reads 41 % FS. 10 % FS would need a lag near 12 ns, a loop crossing
  near 13 MHz. With in's capacitor at 0.8 pF the loop already falls under 45 deg (above), and a crossing
  that high would also need the gate's pole near 25 MHz, MF at about 40 I0, which the supply row does
  not allow. The lag now sits in in's pole, not in the gate.

## 4. Layout

layout/rw_mirror.py keeps the pair row (dummy A B B A dummy) and the substrate ring with its tie line.
The middle row holds MCA, MCB, MF, MC, MQ, MKQ and the keep-alive sources, each PMOS in a well of its
own with its tap. The top row holds MSB as ten 4u/16u units with their gates on the vbn bus and their
drains on gd. The cell is 177.6 um by 62.5 um. `signoff run signoff/rw_mirror.toml` passes DRC, LVS and
every row, and `make rules` passes. scripts/wireload.py lists the drawn floating wells (vc, ka, kb).
