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
