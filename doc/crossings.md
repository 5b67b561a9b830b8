# rhowatt crossings

## 1. What was run

The lock's three corners run in CI. The specification's ranges also allow crossings that no corner
names, and each block's bench ran once at each of them, outside CI, before the corners were taken as
closed: ss at 85 C; ff at 3.0 V and 85 C; ff at 3.6 V and 0 C; and the passives against the transistors,
ss at 3.0 V and 0 C with rhigh and MIM bcs, ff at 3.6 V and 85 C with rhigh and MIM wcs. scripts/run_block.sh
names them ss_hot, ff_hot_low, ff_cold, ss_cold_bcs and ff_hot_wcs, and `python3 scripts/crossings.py`
runs every block bench at the corners and the crossings and prints the tables below. Each figure in a
table comes from `scripts/run_block.sh benches/blocks/BENCH.sp CORNER` on this tree; the three corners
are repeated for comparison.

The channel's loops bench also ran at the three crossings that signoff can reach with `at`:
`signoff sim signoff/rhowatt.toml loops --corner fast_hot --at vdd=3.0` (ff, 3.0 V, 85 C),
`--corner slow_cold --at temp=85` (ss, 85 C) and `--corner fast_hot --at temp=0` (ff, 3.6 V, 0 C).

## 2. Results

No block stops working at a crossing, and no row of the specification is missed there, so no crossing
is kept as a project row. The notes below the tables list the figures that sit nearest a budget.

rw_core (`scripts/run_block.sh benches/blocks/rw_core.sp CORNER`):

| corner | nl_pct | k*I0 | pm s3 (deg) | d3 headroom (V) | bw x (kHz) | bw y (kHz) |
|---|---|---|---|---|---|---|
| typ (tt, 3.3 V, 27 C) | 0.1485 | -1.001 | 74.28 | 0.8253 | 1252 | 423.2 |
| slow_cold (ss, 3.0 V, 0 C, wcs) | 0.1428 | -1 | 79.62 | 0.8485 | 1041 | 350.8 |
| fast_hot (ff, 3.6 V, 85 C, bcs) | 0.1259 | -1.003 | 65.8 | 0.8178 | 1527 | 523.6 |
| ss, 3.0 V, 85 C (wcs) | 0.07244 | -1.004 | 72.22 | 0.8323 | 904 | 312.5 |
| ff, 3.0 V, 85 C (bcs) | 0.1253 | -1.003 | 65.71 | 0.8197 | 1529 | 524.5 |
| ff, 3.6 V, 0 C (bcs) | 0.283 | -0.999 | 73.33 | 0.8182 | 1773 | 591.6 |
| ss, 3.0 V, 0 C, rhigh and MIM bcs | 0.3084 | -0.9977 | 74.49 | 0.9319 | 1761 | 598.4 |
| ff, 3.6 V, 85 C, rhigh and MIM wcs | 0.07974 | -1.006 | 71.05 | 0.7202 | 913.6 | 308.3 |

rw_i0gen (`scripts/run_block.sh benches/blocks/rw_i0gen.sp CORNER`):

| corner | I0 (uA) | I3 err (%) | I0' err (%) | pm (deg) | I3 sink VDS-VDSAT (V) | I3 cascode (V) | vbp unit (V) |
|---|---|---|---|---|---|---|---|
| typ (tt, 3.3 V, 27 C) | 0.9997 | -0.1615 | -0.1018 | 86.17 | 0.1804 | 0.1271 | 0.2804 |
| slow_cold (ss, 3.0 V, 0 C, wcs) | 0.7523 | -0.08019 | -0.04278 | 85.3 | 0.1912 | 0.1488 | 0.3189 |
| fast_hot (ff, 3.6 V, 85 C, bcs) | 1.523 | -0.9392 | -0.8026 | 87.47 | 0.1587 | 0.0797 | 0.1985 |
| ss, 3.0 V, 85 C (wcs) | 0.9153 | -0.3745 | -0.3415 | 86.99 | 0.1717 | 0.09842 | 0.2543 |
| ff, 3.0 V, 85 C (bcs) | 1.524 | -0.943 | -0.9039 | 87.44 | 0.1585 | 0.07983 | 0.1972 |
| ff, 3.6 V, 0 C (bcs) | 1.253 | -0.1198 | 0.0238 | 86.08 | 0.1777 | 0.1355 | 0.2744 |
| ss, 3.0 V, 0 C, rhigh and MIM bcs | 1.253 | -0.161 | -0.123 | 86.47 | 0.1742 | 0.1334 | 0.2666 |
| ff, 3.6 V, 85 C, rhigh and MIM wcs | 0.9149 | -0.2953 | -0.1179 | 86.69 | 0.1743 | 0.1008 | 0.2617 |

rw_gm (`scripts/run_block.sh benches/blocks/rw_gm.sp CORNER`):

| corner | GM_I nl (%) | GM_V nl (%) | GM_I copy (%) | shunt drain max (V) | least loop gain (dB) | least pm (deg) |
|---|---|---|---|---|---|---|
| typ (tt, 3.3 V, 27 C) | 0.0134 | 0.01115 | 0.04114 | 0.4077 | 55.5 | 70.95 |
| slow_cold (ss, 3.0 V, 0 C, wcs) | 0.007813 | 0.005744 | 0.02963 | 0.3933 | 58.54 | 70.59 |
| fast_hot (ff, 3.6 V, 85 C, bcs) | 0.0789 | 0.09962 | 0.1467 | 0.4411 | 42.14 | 72.49 |
| ss, 3.0 V, 85 C (wcs) | 0.02213 | 0.02213 | 0.0564 | 0.4255 | 52.71 | 71.57 |
| ff, 3.0 V, 85 C (bcs) | 0.07891 | 0.09962 | 0.1467 | 0.4411 | 42.14 | 72.48 |
| ff, 3.6 V, 0 C (bcs) | 0.01417 | 0.01189 | 0.04617 | 0.4032 | 55.17 | 70.84 |
| ss, 3.0 V, 0 C, rhigh and MIM bcs | 0.01735 | 0.01499 | 0.06021 | 0.4057 | 54.8 | 71.12 |
| ff, 3.6 V, 85 C, rhigh and MIM wcs | 0.02536 | 0.02301 | 0.04778 | 0.4227 | 48.86 | 71.32 |

rw_tia (`scripts/run_block.sh benches/blocks/rw_tia.sp CORNER`):

| corner | gain err (%) | nl (%) | Vos (mV) | least pm (deg) | bw (kHz) | out max (V) |
|---|---|---|---|---|---|---|
| typ (tt, 3.3 V, 27 C) | -0.006676 | 0.0002817 | -0.1988 | 60.38 | 2080 | 1.117 |
| slow_cold (ss, 3.0 V, 0 C, wcs) | -0.005701 | 0.0002303 | -0.1527 | 68.08 | 1423 | 1.287 |
| fast_hot (ff, 3.6 V, 85 C, bcs) | -0.009147 | 0.0004362 | -0.3162 | 49.42 | 3412 | 0.9384 |
| ss, 3.0 V, 85 C (wcs) | -0.007664 | 0.0003069 | -0.2228 | 59.78 | 1680 | 1.164 |
| ff, 3.0 V, 85 C (bcs) | -0.009147 | 0.0004362 | -0.3162 | 49.42 | 3412 | 0.9384 |
| ff, 3.6 V, 0 C (bcs) | -0.006722 | 0.0003047 | -0.2149 | 56.86 | 2951 | 1.012 |
| ss, 3.0 V, 0 C, rhigh and MIM bcs | -0.006437 | 0.0003014 | -0.2105 | 56.11 | 2937 | 1.012 |
| ff, 3.6 V, 85 C, rhigh and MIM wcs | -0.008074 | 0.0003067 | -0.2303 | 60.41 | 1687 | 1.164 |

rw_mirror (`scripts/run_block.sh benches/blocks/rw_mirror_low.sp CORNER`, out at 0.58 V, least VDS - VDSAT over 0.2-1.8 I0):

| corner | ratio err (%) | in max (V) | MA (mV) | MB (mV) | MCA (mV) | MCB (mV) | least of all (mV) |
|---|---|---|---|---|---|---|---|
| typ (tt, 3.3 V, 27 C) | 0.01416 | 0.9458 | 157.4 | 155.1 | 495.9 | 144.6 | 144.6 |
| slow_cold (ss, 3.0 V, 0 C, wcs) | 0.01522 | 1.015 | 177.5 | 174.8 | 573 | 153.6 | 153.6 |
| fast_hot (ff, 3.6 V, 85 C, bcs) | 0.02763 | 0.8512 | 120.8 | 118.9 | 375.8 | 124 | 118.9 |
| ss, 3.0 V, 85 C (wcs) | 0.01465 | 0.9184 | 128 | 125.9 | 447.9 | 132.8 | 125.9 |
| ff, 3.0 V, 85 C (bcs) | 0.02763 | 0.8512 | 120.8 | 118.9 | 375.8 | 124 | 118.9 |
| ff, 3.6 V, 0 C (bcs) | 0.0192 | 0.9348 | 166.6 | 164.2 | 493.1 | 147.8 | 147.8 |
| ss, 3.0 V, 0 C, rhigh and MIM bcs | 0.02356 | 1.042 | 173 | 169.9 | 591.6 | 140.1 | 140.1 |
| ff, 3.6 V, 85 C, rhigh and MIM wcs | 0.02888 | 0.8144 | 122.4 | 120.9 | 350.4 | 143.1 | 120.9 |

The channel's loops at the crossings, the least margin of each loop group (deg):

| crossing | I0 generator | TIA | s3 | least GM | least of all |
|---|---|---|---|---|---|
| ff, 3.0 V, 85 C | 88.0 | 62.4 | 66.1 | 71.3 | 62.4 |
| ss, 3.0 V, 85 C | 87.5 | 74.3 | 70.8 | 70.4 | 70.4 |
| ff, 3.6 V, 0 C | 87.0 | 70.9 | 71.5 | 69.9 | 69.9 |

## 3. Notes

- The I3 sink's cascode keeps 80 to 99 mV of VDS - VDSAT at ff and 85 C and at ss and 85 C in the I0
  generator's bench, whose i3 is held at 0.6 V, the compliance that review R6 asks of the sink. In the
  channel d3 sits at 1.0 V or more at every corner (core bench, d3_min_v), so the cascode keeps over
  0.4 V more there.
- The TIA's least margin in its block bench, with 0.5 pF on n, is 49 deg at fast_hot and at ff, 3.0 V,
  85 C, under the 60 deg design line; in the channel, with N's own capacitance, it keeps 62.4 deg or more at
  those corners (loops).
- The GM's FVF loop gain is least at ff and 85 C, 42.1 dB against the plan's 40 dB, with the input
  sinks' cascodes at 4u/2u (it read 35 dB with 1u/1u); its nonlinearity stays within its share there
  (0.100 % over +-FS). The rw_gm and rw_i0gen tables are from runs on the tree with those cascodes.
- A block bench's supply feeds only its own ideal sources and cascoded cells, so ff at 3.0 V and
  85 C reads as fast_hot to three or four digits in every block; the channel's loops bench is the run
  where the supply matters.
- The mirror keeps 119 mV or more on every device at every corner and crossing; its rows hold the
  crossings that signoff can reach (signoff/rw_mirror.toml).
- The core's residual is largest at ss, 0 C with rhigh bcs (0.31%) and at ff, 0 C (0.28%), where I0 is
  1.25 uA in the cold, against its 0.9% share.
