# rhowatt design notes

Each design failure met while building rhowatt: what failed, its cause, its fix. Figures name the run
(bench and corner) that made them. The blocks themselves are described in the datasheet (doc/datasheet.md).

## Flow and benches

- **Cell parameters lost in netlisting.** rw_gm takes its degeneration resistor's length as a parameter,
  but xschem wrote a bare `.subckt` line when the cell was netlisted on its own (top_is_subckt): the
  parameter was undefined in every instance. Cause: xschem writes a symbol's template parameters on
  the `.subckt` line only when it netlists the cell as a child. Fix: scripts/netlist_cell.sh netlists
  each cell under a one-instance wrapper and keeps its `.subckt` block; port order is the symbol's.
- **xschem's exit status.** xschem returns 10 after a good netlist, so the status could not tell a
  failure. Fix: the netlist itself (present, holding the `.subckt`) and the log decide.
- **Start-up bench started live.** The first wake deck timed the supply ramp from a transient whose
  operating point ngspice solves with the supply source's dc value (full vdd), so the channel started
  already running and the ramp proved nothing. Fix: `tran ... uic`, every node and the supply at 0 V at
  t = 0; the final value comes from its own operating point, checked against vref + K*x*y.
- **Loop-gain probe orientation.** A trial of Tian's method on a two-pole amplifier (60 dB, poles at
  100 kHz and 10 MHz; expected 31.6 MHz and 18 deg) read 60 dB, 30.9 MHz and 18.2 deg with the probe
  source's + terminal on the driving node and the current injected there; reversed, it read -6 dB.
  Fix: every loop-break source Vlb* has its + terminal on the driving node lbd*, which the loops bench
  injects into.
- **Five operating points that read alike.** The zero bench printed the same figure for all five points
  (0.12252% FS at typ), and the ripple bench's figure had the same flaw. Cause: the decks stored each
  point in a vector named `e`, which is ngspice's constant (the const plot's e): `let e = ...` wrote that one
  global vector, so op1.e ... op5.e all read the last value. (An earlier `while` loop that altered sources
  and ran `op` showed the same symptom and was blamed on the loop; the name was the cause there too.)
  Fix: no deck names a vector after a constant (e, c, i, pi, kelvin, echarge, boltz, planck, yes, no,
  true, false); zero, ripple and the core bench were renamed and rerun.
- **Loop probes named three ways.** The loops bench expected break sources vlbp/vlbn in rw_gm and vlb in
  rw_i0gen; the cells have Vlpa/Vlpb (+ on the shunt gate, the driven side) and Vlp (+ on the OTA
  output). Fix: the loops bench uses each cell's names; for the GM loops, whose source has its + on the
  driven side, it combines the two injections by Middlebrook's formula as the GM block bench does; the
  I0 generator's figure (86.1 deg at typ in the channel) agrees with its block bench (84.8 deg). This
  was later replaced: see "Margins folded into 0-360 deg".
- **signoff's schematic key.** With only `netlist` in [library], `signoff run` stopped every row with
  "rw_i0gen has no schematic"; set to the .sch file it read "has no .subckt". Fix: `schematic` names the
  SPICE netlist that `make` writes from the xschem schematic (build/spice/CELL.spice), as the kind's help
  asks (SPICE or CDL).
- **Power-down that did not power down.** The first channel drew 1.75 uA with pd high (wake bench at typ):
  ML and M4 conducted into N with g2 floating, and then MN drew from s3 with d3 held up by CC. Fix:
  MQ1, MQ2 and MQ5 pull g1, g2 and g5 to vdd on pdb, and MQ3 pulls d3 to vss on pd: 0.001 uA at typ,
  0.006 uA at fast_hot (`signoff sim signoff/rhowatt.toml wake`).

## Blocks

- **Core: one cascode-gate line for all six devices.** With every cascode gate on one line two diodes
  below s1, the bare core read 1.10 % FS at fast_hot, k*I0 = -0.967 and b = -1.4 % FS
  (rw_core.sp). Cause: VSD4 followed -ln(I4) while its partner M2's VSD followed +ln(I2), and VSD3 moved
  against VSD1, which through DIBL made a 1 % FS x*y^2 residual. Wider or longer loop devices only
  shrank it (0.83 with W/L 2400, 0.61 with L = 0.9 um). Fix: a shift device under each diode drives its
  partner's cascode, so each partner copies its diode's VSD: 0.44 % FS and k*I0 = -0.9987.
- **Core: no room to cascode the diodes.** At fast_hot a loop device's VSG was 0.25 to 0.29 V with 20
  units, less than two saturated weak-inversion VSDs. So the partners are cascoded, not the diodes.
- **Core: s3 loop without compensation.** PM 13 deg at fast_hot (crossover 7 MHz against a second pole
  near 1.7 MHz, gm3 over s3's capacitance, which holds M4's and M6's gates through the diodes M2 and
  M5). Fix: CC on d3 (25u square MIM).
- **Core: s3 loop read wrong.** The first bench took the return ratio from the two-node impedance matrix
  of d3 and s3 and read 79 to 113 deg, while Tian's method read 49.5 deg at typ and a 20 nA step into d3
  overshot by 22 % on s3. Cause: the two-node formula holds only for two unilateral transconductances,
  and s3 also drives g2 and g5 through the diodes. Fix: Tian's method, and RZ in series with CC for a
  zero near 1 MHz, with MN at l = 6u: 66 to 80 deg with 40 units (rw_core.sp).
- **Core bench: real sinks hid the core.** The first I3 and I5 sinks were real unit copies, and their own
  error (about 3 %) read as a 4.5 % FS offset that was not the core's. Fix: an ideal I0 under the real
  cascode, with the real unit's need measured apart (sink_need_v).
- **TIA: phase margin under its design line.** With RZ l=5u (about 1.4/gm2) the margin was 56.7 deg at
  typ with 0.1 pF on n, against a crossover of 4.6 MHz. Cause: the second pole gm2/(2 pF) sat near
  12 MHz and RZ only just cancelled the Miller zero. Fix: RZ l=20u (about 5/gm2) puts a left-half-plane
  zero near the crossover; l=12u, 20u and 30u read 67.6, 76.7 and 88.0 deg at typ.
- **TIA: Rf*Cf pole too low at slow_cold.** With Cf 16u square the pole was 599.5 kHz, since Rf is 625 k
  and Cf 0.40 pF there. Fix: Cf 15.5u, later cut to 11u (1265 kHz at slow_cold) to keep the y path's
  margin with the drawn core.
- **TIA bench: singular matrix in clipping.** The DC sweep into clipping at slow_cold stepped gmin
  through a singular matrix at RZ's inner node. Fix: a .nodeset near the operating point and
  `option rshunt=1e12` from the DC sweep on, with the pd figures read before that option.
- **TIA bench: vectors lost between analyses.** A vector made in one plot is not seen after the next
  analysis, so the first run's -FS loop cases ran silently at +FS's operating point when their alter
  failed. Fix: values carried across analyses are shell variables, and minima are taken by if.

## Budgets

- **Loop A's inversion share.** By the plan's own epsA (rhowatt architecture, Budgets), doc/budget.py
  gives IC0 = 0.005 a grid residual of 0.81% FS and a THD of 0.69%, over the 0.7% and 0.5% lines the
  systematic budget gives the core's inversion; the plan scaled the residual from 1.8% FS at
  IC0 = 0.03, where the same arithmetic gives 1.98% FS. Cause: the plan's figure at IC0 = 0.03 was
  rounded low. Fix: the core is sized for IC0 <= 0.0035 at fast_hot where the area allows, and the
  bare-core bench (core.nl_pct) measures what the kit's PSP model gives (datasheet, section 8.1).
- **Margins folded into 0-360 deg.** The loops bench printed `180 + phase` folded into 0-360 deg, so a
  loop at -13 deg read 347 deg and passed, and the TIA with its compensation capacitor removed could not
  be caught. Cause: the phase was wrapped instead of unwrapped from its low-frequency value. Fix:
  benches/loopgain.inc unwraps the phase (cph) from its value at 1 Hz, prints the margin without
  folding, and stops the deck on a loop whose low-frequency gain is not positive or never crosses 1;
  every loop is read by Tian's method through one probe, + on the driving port, in a bench-side
  wrapper (benches/loops_wrap.sp). Known-answer decks of +20 and -20 deg read within 1 deg
  (tests/test_loops.py); the TIA without CC reads -24.4 deg at typ.

- **FVF loop gain short at fast_hot.** At u = +-1 the side whose shunt carries 0.2 I0 read 35.0 dB
  (GM_I) and 37.9 dB (GM_V) against 40 (rw_gm.sp at fast_hot). Cause: there the input device's drain
  da sits at 0.539 V, which left the 1u/1u sink cascode 37 mV out of triode and the vbn unit under it at
  its Vdsat, so the sink's output resistance fell to about 25 Mohm against 220 Mohm from the input
  device. Tried on copies of the cell: the cascode at 2u/2u 37.0 / 40.0 dB, 2u/1u 40.6 / 43.9 dB and
  4u/2u 42.1 / 45.7 dB; the shunt and copies at 6u/16u (same area) 38.0 / 42.2 dB, but the input device
  then goes into triode on the 1.8 I0 side (17 dB there). Fix: the sink cascodes MNCA, MNCB at 4u/2u,
  with the shunt line's replica cascodes MRNC in rw_i0gen at the same size, so that I3, I5 and I0'
  follow the bias shift it brings (-0.18 % of I0 at typ, -0.99 % at fast_hot).
- **GM pole under 2 MHz.** The outputs' -3 dB is 0.53 to 1.57 MHz. Cause: the closed FVF loop's
  bandwidth is gm_H*k/(2*pi*C_d), where C_d is the shunt's and its copies' gates (96 um2 each, three on
  side b) and gm_H follows the shunt's current, 0.36 I0 at u = -0.8, so 2 MHz needs a quarter of the
  gate area. Tried on copies of the cell: shunt and copies at half their area 1.10 MHz, a third 1.67 MHz,
  a quarter 2.26 MHz at fast_hot but 42.7 deg of FVF margin at typ (under the 45 deg row) and a
  mismatch budget of 7.67 / 8.13 % FS at typ / slow_cold; 16u/6u at the same area 1.02 MHz with 28 dB
  of loop gain; a wider input device 0.65 MHz; the unused copies taken off the gate 0.75 to 0.85 MHz.
  Not met: the channel's bandwidth rows hold at twice their limit at slow_cold with this pole.
- **Shunt's lower drain outside 0.3-0.4 V.** The shunt's lower drain reaches 0.407 / 0.393 / 0.438 V,
  on the side whose shunt carries 0.2 I0. Cause: ha = vbnc - VGS of the cascode, and over 0.2 to
  1.8 I0 that VGS moves 97 / 85 / 123 mV (typ / slow_cold / fast_hot), while vbnc is fixed by the 1u/1u
  unit at I0. Tried: the cascodes at 1.5u/1u, 1.7u/1u, 1.2u/1u, 3u/2u and 8u/2u, which move the window
  but keep its width (0.297-0.429 V at best at fast_hot); a 16u/1u cascode in deep weak inversion on a
  line of its own (a diode at I0 over 0.55 R0) holds 0.307-0.387 V at every corner, for one I0 of supply
  and a new bias port in every GM. Not taken yet: the copies sit at the shunt's level by construction,
  which is what the window protects.
- **I0 generator's supply.** rw_i0gen draws 16 I0 at typ (16.4 uA against 8): pass device 1, OTA 2,
  line branches 3, shunt-line replica 8 and the I0' mirror 2. Tried on copies of the cell: a replica of
  one GM side 10.4 uA; replica units at a quarter of their W/L 10.6 uA, but e3 rose to 6.8 %; a W/L of
  an eighth with the OTA tail halved 7.8 uA with e3 at 15 %; one GM side with the OTA tail halved and
  the vbnc, vbpc and I0' reference branches at I0/2 7.90 uA, with e0' at 0.12 % and a mismatch budget of
  5.73 / 6.11 % FS (from 5.44 / 5.81), about 6.7 and 7.5 % FS on the scale of the 30-sample runs against
  8. Not taken: the channel draws 51.5 uA against its 80 uA row, and the replica's area is what holds
  the feedthrough row.

## Phase 2: corners, mismatch, layout

- **Feedthrough sigma twice its limit.** The first cut read 16.3% FS at typ against 8 (zero, 30
  samples). Cause: the I3, I5 and I0' copies and the GM biases hung on a vbn line whose error weighed
  406% FS per unit at x = -FS, on 4 and 8 um2 units. Fix: a shunt line in rw_i0gen that copies a GM
  side's bias (2 vbp units less one vbn unit per I0) feeds I3, I5 and I0', so the vbn line cancels in
  the offset and both slopes; precision units 4x (vbp) and 16x (vbn) in area; 40 units per loop device;
  mirror 4x. doc/budget.py, sampling the row's own statistic, predicted 5.44 (typ) and 5.81 (slow_cold);
  the runs read 5.43 and 6.07 (signoff sim zero, 30 samples).
- **Bias-line names with brackets.** The I0 generator bench could not read a shunt-line copy's VDSAT:
  ngspice rejects `@n.xb.xms3[0]...` because xschem's array names carry brackets. Fix: the copies that a
  bench reads are separate instances (MS3A, MS3B).
- **Powered-down current printed too small to read.** signoff refused pd_supply_current: 0.0002 uA
  against a 0.5 uA limit looked like a unit error. Fix: the wake bench's figure is marked as printed in
  uA (as_printed); the channel draws well under a nA in pd.
- **The y chain lost its margin.** With 40 units per loop device, the estimated wire loads and the drawn
  core, bw_v fell from 465 to 332 kHz at slow_cold (ac), under twice its 200 kHz row. Cause: the loop
  nodes' capacitance doubled and the wiring added to it, while the TIA's Rf*Cf pole (639 kHz) stayed the
  slowest in the chain. Fix: Cf 11u (0.18 pF); bw_v 469 kHz at slow_cold and the TIA's margin 63.5 deg at
  fast_hot (loops).
- **Wire-load rule light on the core.** The first rule (2 fF plus 1 fF a terminal) gave g1 124 fF; the
  drawn core's extraction reads 407 fF. Cause: poly ends and fringe of each loop unit's gate (about 2.7
  fF) and drain (2.2 fF) and the array's wiring. Fix: 3 fF a terminal for every block not drawn yet
  (doc/wire-loads.md).
- **Relative includes in block runs.** scripts/run_block.sh copies a deck into its run folder, so the
  core bench's `.include ../loopgain.inc` was not found there, though signoff found it. Fix: the script
  resolves a deck's relative includes against the deck's folder.
- **Supply ripple ten times worse with the wire loads.** ripple read 2.3% FS at typ on the first cut and
  21.2% with the wire loads and the drawn core. Cause (one .ac from vdd at typ): at 1 MHz the core's
  s1, s3, g1 and g2 stay 0.4 to 0.6 V/V behind vdd, held by their wells' junctions and wiring to the
  substrate; at 1 MHz a 1 pF node draws about 0.3 uA for 50 mV, a third of I0. No fix yet: a decoupling
  capacitor on vbpc (tried) leaves it unchanged. The row is a stretch row and stays on signoff/pending.
- **Mirror cascodes in triode.** With out at 0.58 V the plain cascoded mirror (MA, MB 48u/14u, cascodes
  on vbnc) left MCA 117 mV inside triode at fast_hot and 0.2 I0, and MCB 17 mV (rw_mirror_low.sp).
  Cause: at 85 C VGS(MA) at the least current is too small to hold MCA and MA under it, and one vbnc
  cannot place xb inside the window that MB and MCB leave under 0.58 V over 0.2-1.8 I0; a sweep of
  MA/MB (96/7 to 10/67) and of the cascodes (1/4 to 8/1) found at best -28 mV. Fix: a regulated mirror
  (MA, MB 64u/10.5u on g; cascodes 25u/1u with their gates on in; MP from in to g biased from vbnc by
  MNF, so that in sits one PMOS VSG above an NMOS-free level; MS and MSR currents returned to out by
  MB2, MB3): every device keeps 119 mV or more at every corner and crossing (rw_mirror_low.sp).
- **Overrange wrong sign with the regulated mirror.** overrange_sign read 46 / 10.5 / 75.7 % FS
  (typ / slow_cold / fast_hot) against 0 with the plain mirror. Cause (waves of the overrange run): at
  x = +2FS I6 falls to zero and g, fed only through MP's share of I6, cannot follow when I6 returns;
  in runs to 2 V and N with it; on a y step o6 dips 40 % in 0.3 us and the mirror lags and rings. An
  ideal mirror with 100 ns lag reads 0 %. Tried: a diode MD from in to g, off in use (kept: 9.7 / 0 /
  11.4 % FS); MCC 5u to 40u, 1 pF on r, more of I6 through MP (MS 20u, 40u, which cost MCB its headroom),
  MSR 6.4u: 12.5 to 16 % at fast_hot. No fix yet: the row stays on signoff/pending.
- **Overrange, the mirror's drive.** Waves of the overrange run at typ (drawn cells extracted) put the
  worst wrong sign at two events: the step from x = +FS to -FS at y = +50 % FS, where in rises to 1.36 V
  and MP's gate r, a high-impedance node fed by 20 nA, rides up with it on MP's gate-source capacitance,
  so g is charged late and overshoots by 12 mV; and the y step from +2FS to -2FS, where I6 dips for
  0.3 us and g, discharged only by MS's share of I6, lags and rings back. Variants, each an edit of the
  extracted mirror in a copy of the typ deck of `signoff sim signoff/rhowatt.toml overrange --corner typ`
  run by ngspice (wrong sign against 12.1 % FS): 1 pF or 3 pF from r to vss 9.9 and 9.7 (recovery 8.1 us
  with 3 pF); MD 10u wide 9.3; MSR, MB3 and MNF four times wider 8.4; a PMOS diode from in to g (10u or
  40u) 9.8 and 10.6, 8.7 with the wider MSR; MS and MB2 at 32u, with MP doubled or not, 13.0 to 15.7;
  MCC removed 20.5. None reaches 5 % FS. The limit is the drive of g itself (about 6 pF of pair gate
  charged by a share of I6), so a mirror whose gate drive has a bias current of its own is the next
  design, not a resize.
- **Overrange, fifth set: where each corner's worst event is.** With the route estimate taken off the
  GMs' loop port pairs (20 fF less on each), `signoff sim signoff/rhowatt.toml overrange` reads 16.6 % FS
  at typ and 11.2 % FS at fast_hot, so the figure moves by 4 % FS with 20 fF on a node outside the
  mirror. Waves of those runs (out, o6, mg and N written by a copy of each deck) put the worst event at
  typ on the x step from +FS to -FS at y = +50 % FS (180 us): o6 rises to 1.35 V while g lags, out
  overshoots to -566 mV and rings back to +50 mV. At fast_hot it is the y step from +2FS to -2FS at
  x = -FS (200 us): I2 falls from 2 I0 to zero in 0.1 us, s3 rises before its loop answers, g5 follows
  s3 through the diode M5, and I6 dips (o6 from 0.85 V to 0.64 V), which the mirror passes on to N.
  Tried in copies of those decks, with ideal currents for the idea only: a keep-alive current into o6
  and the same into N (0.1, 0.15, 0.25 and 0.5 I0) reads 11.3, 12.4, 0 and 0 % FS at typ but 15.3,
  19.7 and 26.8 % FS at fast_hot for 0.25, 0.5 and 1 I0, since a faster mirror passes the dip more
  faithfully; 5 pF from s3 to vdd reads 15.0 % FS and 20 pF breaks the s3 loop. The two corners ask
  for opposite mirror speeds, so the next design must keep I6 steady on a y step (the s3 loop's answer
  to a 2 I0 step of I2) as well as keep the mirror alive.
- **Wire estimate on a drawn port pair.** Once the mirror's g and gd became a port pair, the top-level
  net joining them took the between-blocks estimate (55 fF), though its wiring is in the extraction;
  the CI run of that tree read overrange_sign 14.7 % FS at typ and overrange_recovery 5.02 us at
  slow_cold. Fix: scripts/wireload.py gives no estimate to a net on one drawn instance's ports only;
  `signoff sim signoff/rhowatt.toml overrange` then reads 12.1 % FS and 4.15 us at typ, and 0 and
  4.97 us at slow_cold, as before the split.
  That rule was a special case of a wrong general one, since every top-level net took the route
  estimate, the undrawn GMs' loop port pairs (gia, gib, gva, gvb) too, which join no blocks. The rule now
  routes only nets that join two or more blocks or reach a pin, and a single cell's port pair carries
  its terminals alone (20 fF less on each GM loop pair).
- **Supply ripple, where the output error comes from.** A copy of the ripple deck of `signoff sim
  signoff/rhowatt.toml ripple --corner typ` with 0 V ammeters between the blocks reads the same 13.2 % FS.
  An .ac from vdd at 1 MHz, x = y = 0, shows I4 and I6 each carrying about 1.6 uA/V, driven by the loop
  nodes' capacitance to the substrate, which cancel to 0.16 uA/V at the core's outputs. The mirror
  passes I6 at 0.72 with about 72 deg of lag, so 1.68 uA/V of the 1.79 uA/V into N is left over from
  it, and I0' less I2' adds 0.12 uA/V. Tried in copies of that deck: an ideal mirror (a diagnostic)
  reads 4.6 % FS (0.47 at x = y = 0); 2 pF from vdd to each of g1, g2 and g5 reads 4.2 % FS but moves
  bw_i to 519 kHz at typ; 10 pF there reads 2.8 % FS and bw_i 194 kHz, under its row; 10 pF from vbp
  to vdd reads 15.3 % FS (an .ac estimate). The main path is the mirror's slow gate drive, the same
  limit as the overrange row, and even an ideal mirror leaves 4.6 % FS at x = 80 mV, y = 160 mV from the
  loop nodes' capacitive currents against the small I1 there.
- **THD at 10 kHz on the transistors.** Once the model's poles followed their block currents, its THD
  at 10 kHz rose from 0.09 to 0.69 % at typ (sine on y, x at -FS), and a transient of the transistor
  channel through the thd bench's own decks (`make thd-transient`) read 1.24 / 1.49 / 1.02 % at typ /
  slow_cold / fast_hot, against 0.10 % static. Cause: at x = -FS I4 carries 1.8 times the y signal and
  cancels against I2' at N; the core's pole from I2 moves from 651 kHz to 4.9 MHz over the sine, so the
  phase of that large term changes each cycle while I2' has no lag. Open: the locked THD rows judge the
  model and pass, and the item stands on signoff/pending.
- **Model records stalled at their first step.** Once the model's lags followed their block currents,
  `make records` stopped with 'timestep too small' on an implicit node of the model just after t = 0.
  Cause: a lag written as ddt(V)/f(V), with f a function of the state. Fix for now: the records start
  the model from zero (uic) and drop 20 us of settling. The thd bench's transient does not stall.
- **M4 quarter fault not counted.** Planted on the thd row, the fault made the thd bench stop, at first
  on an output of the wrong sign and later in the characterisation, where the faulty core's I4 response
  never falls 3 dB. signoff counts a row that gives no value as not moved. Fix: the fault is planted on
  the transistor row gain_error, where the gain falls to a quarter. A fault that moves a model figure
  stays open on signoff/pending.
- **Crossings script read options as benches.** `--only rw_gm rw_i0gen --jobs 2` took `--jobs` and `2`
  as bench names and crashed after their runs. Fix: the list ends at the next option, and an unknown
  bench is refused (tests/test_crossings.py).
- **Wire loads on a drawn mirror.** A drawn cell must list its wells for benches/wires.sp;
  scripts/wireload.py stops when one is missing, so a new layout cannot silently lose its well diodes.


## Phase 4: dynamics of the subtraction

- **The y path's lag is at g2, not at the core's output.** The review of the plan placed the moving lag
  of the y path at the core's outputs (I4 charging the drains of 40 units behind MC4). The lag deck
  (benches/blocks/rw_lags.sp, typ) reads I4 from I2 at I1 = 1.8, I2 = 0.36 I0 with 0.83 deg at 10 kHz
  (230 ns), of which g2 alone accounts for 0.70 deg (195 ns): g2 carries about 1.45 pF of M2 and M4
  gates against gm(M2) at 0.36 I0. Tried in a copy of the core: an ideal bias of 1 I0 and then 2 I0
  through MC4 and MC6, returned at o4 and o6, moved the lag to 189 and 179 ns, and the budget's y-step
  excursion against the step (x at -FS) from 40.5 to 33.9 and 32.2 % FS (doc/dynamics.py, typ). A lag
  on I2' equal to g2's at the same I2 brings the predicted excursion to zero at both signs of x.
- **A y step at x = -FS went the wrong way.** The step bench read 23.6 % FS against the step on y from
  -80 to +80 % FS at x = -FS (typ), as the lag at g2 above predicts: I4 carries 1.8 times the step
  behind g2, I2' none. Fix: a MIM CL on hon2, the source of I2' copy's cascode in rw_gm, so that I2'
  lags with gm(MOON2C)/CL, which follows I2' as g2's lag follows I2. With the core's s3 feed-forward
  (below) at typ: CL 0 read 33.7 % FS against and 19.5 % FS of overshoot on that step; 2 pF 0.01 and
  28.9; 1.4 pF 0.01 and 23.1 (`signoff sim signoff/rhowatt.toml step --corner typ` on the tree with the step bench, the s3 feed-forward and each CL; mirror as at 36a20ab). CL at
  1.4 pF was kept. The same change took ac peaking from y to 0 dB at every grid corner and bw_v from
  460 to 669 kHz (2 pF, typ). The remaining overshoot follows the s3 dip of I6.
- **Small-signal lags under-read the x step.** The budget predicts 34.5 % FS of overshoot on the x step
  at y = +FS (typ) from the lags at 0.36 I0, while the channel drove out to the rail: the mirror's gate,
  charged by a share of I6, slews on a full-scale step and its small-signal lag does not hold. The budget
  bounds the driven mirror's lag, and the step bench judges the large signal.

- **The hold's release overshot with the follower-driven mirror.** With the TIA's start-up hold lifting d1
  and shorting the first stage's mirror, out sat near vss during the hold while N sat at 0.1 V, pulled
  down through Rf. When the hold let go, the amplifier saw N far below vref and drove out up at its slew
  rate until N had charged back to vref through Rf, so out spiked to 1.58 / 1.71 / 1.31 V at typ /
  slow_cold / fast_hot (wake bench, `signoff sim` on d58db8e) for about 0.3 us. Fix: MPU, MAS and their
  inverter gave way to MSW (2u/0.5u), which joins n to out while the hold is high, so the amplifier
  follows vref, takes the start-up imbalance at N and keeps N at vref; as the hold falls, out leaves vref
  for its value under the loop. wake_out_max then read 0.792 / 0.824 / 0.792 V, equal to the final
  value, and the start-up rows 14.9 / 16.1 / 14.7 us (supply ramp) and 12.1 / 13.3 / 12.4 us (pd release)
  instead of about 19 and 18 us. MSW was taken out again: with it the loops bench's operating points at slow_cold
  failed every stepping method and fell back to transient operating points (next entry), and a nodeset
  of the hold node at 0 V did not help; without it the same bench ran clean (signoff sim loops
  --corner slow_cold on 87ccb81 with and without MSW). wake_out_max stands on signoff/pending.

- **CS took the model's THD over its row.** With CS (2 pF from i2 to s3) and CL at 2.8 pF the whole
  sign-off run on 5721f35 read thd_voltage 1.03 to 1.63 % on the model (limit 1, worst at slow_cold),
  because CS slows g2 and i2 and the core's y lag then moves by more over the sine than the I2' lag that
  CL gives. The thd bench at slow_cold (`signoff sim signoff/rhowatt.toml thd --corner slow_cold`, the
  tree of ed21acc with the changes named) read 1.47 % with CS and CL at 4 pF, 0.52 % without CS and CL at
  2.8 pF, and 0.69 % without CS and CL at 1.4 pF. Fix: CS was taken out and CL kept at 2.8 pF. The cost is
  the I6 move of s3_step_i6, back from about 0.2 to about 0.5 I0 (signoff/pending); the section on CS below
  keeps its figures.

- **The loops bench's operating points fell back at slow_cold.** In the sign-off run of 571d1d7 (.ci/run
  on a clean clone) the loops bench at slow_cold took over 28 minutes: for the GM loops each operating
  point failed dynamic gmin, true gmin and source stepping and fell back to a transient operating point.
  The same bench ran in about 8 minutes on 5721f35 (the core's CS in, the TIA's earlier hold). The run
  went past CI's 30 minutes. The cause is MSW: without it the bench's operating points converge, and
  MSW was taken out (entry above).

### The subtraction mirror's gate drive

These notes cover the rw_mirror rework that gives the pair's gate a drive with a bias of its own. Each
entry gives what failed, its cause and the fix or figure. Block figures come from
`scripts/run_block.sh benches/blocks/DECK.sp CORNER` on the cell of commit 040780c; channel figures from
`signoff sim signoff/rhowatt.toml BENCH --corner CORNER` with the drawn mirror extracted.

#### 1. The design as built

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
| ratio error over 0.2 to 1.8 I0 (%), extracted | 0.035 worst of all corners and crossings | | | `signoff run signoff/rw_mirror.toml`, run folder mirror/so |
| least headroom of the signal path (mV), extracted | 121 worst of all corners and crossings | | | same run |
| keep-alive sources' headroom (mV) | 143 | 173 | 79 | rw_mirror_low.sp, printed apart |
| step 0 to 1.8 I0, output within 1 % (us) | 0.62 | 0.68 | 0.55 | rw_mirror_step.sp |
| step 1.8 I0 to 0, output within 1 % (us) | 4.75 | 5.57 | 3.88 | rw_mirror_step.sp |
| the cell before, same bench, rise / fall (us) | 3.23 / >10 | 4.65 / >10 | 2.11 / >10 | its output still held 0.010 to 0.013 I0 after 10 us |
| pair gm/Id at I0 / 1.8 I0 (1/V) | 18.8 / 16.0 | 21.1 / 18.1 | 15.1 / 12.8 | rw_mirror_gmid.sp |

The keep-alive adds I0 of supply current (two sources of I0/2), and MNF adds 0.1 I0.

#### 2. The channel with the drawn mirror

Every run below is `signoff sim signoff/rhowatt.toml BENCH --corner CORNER` on commit 040780c with the
drawn core and mirror extracted, run folders under run folder mirror (ch_BENCH_CORNER).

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

#### 3. Inversion level of the pair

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

#### 4. Failures and attempts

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

#### 5. Layout

layout/rw_mirror.py places MA and MB as dummy A B B A dummy, MS and MB2 as MS MB2 MB2 MS in the top
row, and the cascodes, MP, MCC, MD, the keep-alive sources and r's follower in the middle row. Each PMOS
has a well of its own with its tap, and a substrate ring encloses the cell with a tie line across it.
`signoff run signoff/rw_mirror.toml` passes DRC, LVS and every row. `make rules` (layout/kit_rules.py)
passes. The cell is 122.0 um by 68.5 um.

### s3 on a y step and the output through the wakes

Entries in the form of doc/design-notes.md (what failed, its cause, its fix), for the core's s3 node on a
step of y and for the output during start-up. Figures name the bench, the corner and the run that made
them. "Schematic" is scripts/run_block.sh on build/spice/rw_core.spice; "extracted" is signoff on the
drawn core.

#### 1. s3 on a step of y

##### 1.1 What failed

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

##### 1.2 Cause

The current that leaves s3 through M2 is I2, so the shunt MN carried 3 I0 - I2 and had to swing by 2 I0
on the step. Its gate is d3, which moves only as fast as the s3 loop (about 1.3 MHz), so s3 rose or fell
by tens of mV before the loop answered; g5 follows s3 through M5, and I6 moved with it. Two terms
remain after a fix at s3 alone. The level shift ML carries I1 + I4 + I6, which doubles when I2 goes
from 0 to 2 I0, so s1 moves by about 58 mV at fast_hot and s3 must follow it through the loop. And
M2's current lags the sink while g2 slews (about 0.3 us from I2 = 0, where M2 is off), so a
feed-forward current that arrives with the sink is early by that much. Attempts 4 and 5 below show that
the second term is the larger.

##### 1.3 Fix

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

##### 1.4 Attempts toward 0.03 I0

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

##### 1.5 The channel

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

##### 1.6 The wire estimate counted a drawn cell's terminals twice

With s3 a port of the core, scripts/wireload.py gave the net joining GM_V's op to s3 406 fF: 20 fF of
route and 3 fF for each of the 128 device terminals on s3 inside the drawn core, whose extraction
already carries that wiring. That capacitance slowed the s3 loop so much that the x step at y = +50 % FS
rang to 41.9 % FS of wrong sign at fast_hot (overrange bench; 9.9 % FS with 25 fF there). Fix: on a
net between blocks, a drawn cell's terminals count nothing. The other nets that reach the core or the
mirror lose 3 to 27 fF each (i1, i2, i3 and i5 34-37 to 25 fF, n 49 to 37, o6 49 to 22, pdb 52 to 43,
vbp 154 to 139); tests/test_wireload.py holds the rule on both a drawn and an undrawn case.

#### 2. The output through the wakes

##### 2.1 What failed

After the pd release out rose to 2.93 V for about 0.3 us, and during the 10 us supply ramp to 2.03 V
(wake bench, typ, with the core of section 1; 3.06 V and 2.0 V at 36a20ab). A stage that reads out sees
its rail. The wake bench now prints out_max_v, the highest out through both wakes (0-199 us from the
ramp and 300-600 us from the pd release), and out_max_supply_v and out_max_pd_v for each.

##### 2.2 Cause

Two things, one after the other. In pd, MSD held d1, the gate of the TIA's driver MD, at vss. When the
bias came back, the 10 I0 load MP sourced into out before the first stage could lift d1, so out ran to
the rail. Then the I0 start-up overshoots: its injectors pull vbp down until the detector sees I0, and
I0 reaches 7 I0 (typ, 0.1 us after the pd release) and takes about 5 us to settle through the 2 pF on
vbp. While every bias current is several times its value, the currents at N do not balance, n swings to
2 V, and the first stage's mirror, at up to 7 times its tail current, pulls d1 down again. The
excursions happen before and during the overshoot, so releasing a clamp when I0 first flows (the
start-up detector's own signal) is too early: out then rose to 1.44 V (typ) on the release itself,
with d1 still held at vss.

##### 2.3 Fix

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

##### 2.4 Figures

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

### CS: the charge of i2 on a y step

Entries in the form of doc/design-notes.md (what failed, its cause, its fix) for the core's I6 on a step
of I2. "Schematic" is scripts/run_block.sh on build/spice/rw_core.spice; "extracted" is
`signoff run signoff/rw_core.toml` on the drawn core. Every core figure is the core bench's
i6_step_dev_i0 (largest move of I6 from its settled value after a 2 I0 step of I2, 0.1 us edges, in I0)
unless named otherwise. The design review's budget is 0.03 I0 at fast_hot.

#### 1. What failed

With GM_V's op copy pulled from s3 (six PS units, the shunt at 2 I0 at every y), the core bench read
0.460 / 0.510 / 0.504 I0 at fast_hot / typ / slow_cold (extracted, project at 07814bf). In the channel
the step bench's y step from +80 % to -80 % FS and back at x = -FS overshot by 29.4 % FS at fast_hot
(run run folder s3/ch/base_step_ff, project at 8205b41), most of it the dip of I6.

#### 2. Cause

The waveforms of the schematic core at fast_hot, I1 = 1.8 I0, I2 stepped from 0 to 2 I0 (run folder
run folder s3/tr_base_fast_hot), show two phases:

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

#### 3. Fix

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
transient ("timestep too small") under the trapezoidal rule at typ and slow_cold (run run folder s3/so).
Gear at typ reads 0.0563 I0 at I1 = 0.2 I0 against 0.0564 I0 under the trapezoidal rule, and nl_pct
0.151726 against 0.151736.

#### 4. Figures

Core bench, extracted, after the fix (signoff run signoff/rw_core.toml, run run folder s3/so2), with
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
run folder s3/ch; "base" is 8205b41.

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
sign by 75 % FS (CL 4 pF, fast_hot, waveform in run folder s3/ovw) and 91 % FS (CL 3.2 pF, typ,
run folder s3/ovw_typ). The lag that CL gives follows a different law from the core's when the current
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

#### 5. Attempts toward 0.03 I0

Each was run on the schematic core at fast_hot with ideal elements added to a copy of the core bench
(run folder s3, decks in decks/), I1 = 1.8 I0 up / down in I0, with the core bench's bw_y and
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

#### 6. Not yet run

With CS and CL at 2.8 pF: zero, drift, grid, ripple, wake, the thd bench, the 10 kHz transient THD
(make thd-transient), ac at slow_cold and idd at slow_cold and fast_hot. The 10 kHz THD from y passes the new, larger lag of g2 and i2 and has not been read.

### The step, same-sign overrange and peaking benches

These benches measure the dynamics of the subtraction on the drawn channel: full-scale steps inside the
range, returns from overrange to the same sign, and gain peaking at the grid corners. The figures below
come from the channel at commit 7d6723c (the ac bench at f96121d, which changes only its header
comment) with the core and the mirror extracted, as `signoff sim` runs them. They fail their rows, as
the architecture's analysis of the mirror's lag and of s3 predicts.

#### 1. Step bench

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

#### 2. Overrange, same-sign returns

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

#### 3. Peaking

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

#### 4. Figures

The table gives each new figure at the three corners (`signoff sim signoff/rhowatt.toml BENCH --corner
CORNER`, run folders run folder benches/final_BENCH_CORNER).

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

#### 5. Cost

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

#### 6. Failures met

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
  (the overrange deck of that run with its record written out, run folder benches/or_wave_slow_cold)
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

### The subtraction mirror's follower drive

These notes cover the rw_mirror rework that drives the pair's gate from a biased source follower. Each
entry gives what failed, its cause and the fix or figure. Block figures come from
`scripts/run_block.sh DECK CORNER` on the cell as committed here; channel figures from
`signoff sim signoff/rhowatt.toml BENCH --corner CORNER` with the drawn core and mirror extracted, run
folders under run folder mirror2 (ch_BENCH_CORNER).

#### 1. The design as built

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
(run folder mirror2/lp/loop_cell.sp, loopgain.inc around g and gd, 0.3 pF on in) and
benches/blocks/rw_mirror_step.sp.

| figure | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| ratio error over 0.2 to 1.8 I0 (%), extracted | 0.024 worst of all corners and crossings | | | `signoff run signoff/rw_mirror.toml`, run folder mirror2/so |
| least headroom of the signal path (mV), extracted | 108 worst of all corners and crossings (MCB, fast_hot) | | | same run |
| MB / MCB headroom (mV) | 120 / 183 | 116 / 215 | 136 / 108 | rw_mirror_low.sp |
| block loop margin at 0.2 / 1.8 / 2 I0 (deg) | 73.0 / 58.0 / 56.7 | 73.6 / 58.8 / 57.6 | 72.2 / 57.0 / 55.8 | loop_cell.sp, c_a_CORNER |
| step 0 to 1.8 I0, output within 1 % (us) | 0.30 | 0.34 | 0.26 | rw_mirror_step.sp, c_a_CORNER |
| step 1.8 I0 to 0, output within 1 % (us) | 0.47 | 0.55 | 0.40 | same |
| the cell before, rise / fall (us) | 0.62 / 4.75 | 0.68 / 5.57 | 0.55 / 3.88 | the notes on the gate drive above |

On the rising step the output peaks 3.6 % (typ), 3.0 % (slow_cold) and 4.3 % (fast_hot) of the step
above its final value, once and without ringing; the falling step does not pass zero by more than
0.0001 I0 (rw_mirror_step.sp with a peak measure added, run folder mirror2/ring_CORNER).

The crossings ss_hot, ff_hot_low and ff_cold read 115, 108 and 128 mV of least headroom and 0.014,
0.018 and 0.023 % of ratio error in rw_mirror_low.sp.

#### 2. The channel

Every run below is on this branch's cell (the schematic and layout of commit 19ca188, with main merged
in at 3ac82b0 and the drawn wells at the next commit), run folders run folder mirror2/ch_BENCH_CORNER.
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
from 52.6 uA with the cell before (the notes on the gate drive above).

At slow_cold the loops bench reads 70.9 / 55.2 / 52.2 deg for the mirror loop and 52.2 deg for
stability_all. The mirror loop sets stability_all at every corner and keeps 6 deg over its 45 deg row,
short of the 55 deg aimed at. The worst step is x from +80 % to -80 % FS at y = +FS (section 3).

The wrong sign at fast_hot doubles. The events that return to the same sign read 0 at both corners;
the figure comes from a sign-changing transition, which the bench does not break out by event. The
likely event is the y step from +2FS to -2FS at x = -FS, where s3 moves before its loop answers and I6
dips, since a faster mirror passes that dip to N. This was not confirmed by a run of its own.

#### 3. Failures and attempts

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

#### 4. Layout

layout/rw_mirror.py keeps the pair row (dummy A B B A dummy) and the substrate ring with its tie line.
The middle row holds MCA, MCB, MF, MC, MQ, MKQ and the keep-alive sources, each PMOS in a well of its
own with its tap. The top row holds MSB as ten 4u/16u units with their gates on the vbn bus and their
drains on gd. The cell is 177.6 um by 62.5 um. `signoff run signoff/rw_mirror.toml` passes DRC, LVS and
every row, and `make rules` passes. scripts/wireload.py lists the drawn floating wells (vc, ka, kb).
