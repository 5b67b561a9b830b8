# rw_mirror: regulated NMOS 1:1 subtraction mirror

Ports (contract order): `vss in out vbnc g gd`. Schematic cells/rw_mirror.sch; layout layout/rw_mirror.py
(doc/layout-rw_mirror.png), signed off alone by signoff/rw_mirror.toml; the channel simulates its
extraction.

## 1. What it is

in takes I6 from the core's o6 and out sinks the same current from N, which the TIA holds at vref
(0.6 V). The lowest voltage out sees is taken as 0.58 V, vref less the TIA's offset and a margin. Under
0.58 V a plain cascoded mirror cannot keep 100 mV of VDS - VDSAT on both MB and its cascode at 85 C over
0.2-1.8 I0 (doc/design-notes.md), so the matched pair MA, MB has its gates on a separate node g and the
cascodes MCA, MCB have theirs on in. MP, a PMOS whose gate r sits one NMOS VGS below vbnc (follower MNF),
feeds g from in, so in stays one PMOS VSG above r: the PMOS threshold offsets the cascodes' NMOS
threshold, and xa = xb sits at 0.26-0.35 V at every corner. The currents that MP and MNF take from in
(through the diode MS and the sink MSR) are copied back to out by MB2 and MB3, so out carries I6.
The pair's gate g and its drive gd (MP's drain, MS, MCC, MD and the copies' gates) leave the cell as a
port pair that the top level joins, so the loops bench opens the loop in, MP, gd, g, MA, MCA there
(pm_mir_deg 72.9 / 72.0 / 74.6 deg at typ / slow_cold / fast_hot, 15.1 dB at low frequency,
unity gain at 338 / 291 / 403 kHz, from the loops bench of the CI run of commit 30751f3).

The table gives each device and the reason for its size.

| device | size | reason |
|---|---|---|
| MA, MB | 64u/10.5u | 672 um2 for the matching budget (sigma of the ratio about 0.44%); W/L 6.1 keeps VDSAT at 0.15 V at 1.8 I0, fast_hot |
| MCA, MCB | 25u/1u, ng=5, gates on in | weak inversion to 1.8 I0, so xa moves about 60 mV over the range |
| MP | PMOS 26u/1u, ng=4, well on in | in one VSG above r; in at most 1.04 V |
| MS, MB2 | 10u/10.5u | g's diode, carrying MP's current (13% of I6), and its copy to out |
| MNF | 0.5u/4u, gate vbnc | follower: r = vbnc - VGS |
| MSR, MB3 | 1.6u/10.5u | r's sink (2% of I6) and its copy to out |
| MCC | PMOS 10u/10u in accumulation, about 0.2 pF | carries fast edges from in to g (small-step overshoot 3.3% against 12% without) |
| MD | 2u/1u, in to g | clamp, off in use: on an overdrive edge it charges g at once |

## 2. Benches and figures

benches/blocks/rw_mirror_low.sp holds out at 0.58 V, takes I0 from an rhigh R0 with 0.6 V across it and
makes vbnc as rw_i0gen does; it prints the ratio error over 0.2-1.8 I0 and each device's VDS - VDSAT at
0.2 and 1.8 I0 (rows ratio_low, at most 0.05%, and headroom_low, at least 100 mV, in
signoff/rw_mirror.toml, which also holds both at three crossings). benches/blocks/rw_mirror.sp gives the
ratio over a wider range, the output conductance and the pole, read on the output current.

The figures below are from `signoff run signoff/rw_mirror.toml` (extracted) and from
`scripts/run_block.sh benches/blocks/rw_mirror.sp slow_cold`; the crossings are in doc/crossings.md.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| ratio error, 0.2-1.8 I0 (%) | 0.014 | 0.015 | 0.028 |
| least VDS - VDSAT (mV) | 145 | 154 | 119 |
| in, highest (V) | 0.946 | 1.015 | 0.851 |

At slow_cold the pole at 0.2 I0 is 262 kHz (301 kHz with the plain mirror) and the output conductance
0.30 %/V, since MB2 and MB3 sit on out without a cascode; N moves by millivolts, so the latter costs
nothing. The cell is 4912 um2.

## 3. Open

- On large steps the mirror lags and rings: the channel's overrange_sign reads 12.1% FS at typ and
  11.2% at fast_hot (limit 5; signoff/pending). g is fed only through MS's share of I6.
- No mismatch run of the cell alone; the channel's feedthrough rows cover it.
