rhowatt design review record
============================

The plan of record was reviewed four times before and during the design: the first review of the plan
(R1-R11), a reading of the start-up, power-down and extraction cases (S1-S3), the review of the
second-phase plan (P1-P5) and the review of the fourth-phase plan on the dynamics of the subtraction
(D1-D5). G1 was found later in the datasheet. Each finding is kept here with its failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its latest figure. Each
figure names the run that made it: "CI run of HASH" is ``signoff run signoff/rhowatt.toml`` (or the
configuration named) inside ``.ci/run`` on that commit, given as typ / slow_cold / fast_hot, and block
runs are ``scripts/run_block.sh benches/blocks/CELL.sp CORNER`` on the commit named.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 25 7 23 20 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - latest figure
   * - R1
     - Iout is the current into N and Rf runs from N to out, so out = vref - Rf*Iout: at x = +80 mV,
       y = +160 mV the output would sit 128% FS on the wrong side, and the grid fit would hide it.
     - high
     - I1 copies GM_I's isp-side shunt (I0 - i1); I2 and I2' copy one GM_V shunt (vsn side, I0 + i2).
     - grid prints k with its sign; project row gain_error at every corner (benches/fit.py, tested in
       tests/test_fit.py).
     - k positive; gain_error -0.10 / -0.21 / 0.77 % (CI run of b087a8b)
   * - R2
     - IC0 = 0.03 at fast_hot leaves loop A's inversion error at 1.8% FS on the grid and 1.6% THD.
     - high
     - IC0 at most 0.003 at fast_hot: 40 units of w=30u l=0.5u per loop device; bare-core sweep first.
     - core bench with ideal input currents, project row core_nonlinearity (fast_hot) and the drawn
       core's own row in signoff/rw_core.toml; grid; thd rows (model phase).
     - core.nl_pct 0.152 / 0.146 / 0.131 extracted (row 0.9 at fast_hot; signoff sim core on 571d1d7)
   * - R3
     - L >= 2 um puts 3.3 pF on g1 and the poles at 50-370 kHz: both bandwidth rows fail.
     - high
     - L = 0.5 um, units in common centroid, cascoded partners; each path's pole chain budgeted.
     - ac bench (bandwidth rows) on the drawn core with wire loads; the core bench prints each node's
       pole.
     - bw_i_khz 1010 / 842 kHz and bw_v_khz 685 / 560 kHz at typ / slow_cold (signoff sim ac on 571d1d7, extracted); 1054 and 510 kHz at fast_hot (CI run of b087a8b)
   * - R4
     - At (+-FS, 0) offset and slope add (weights 156 and 125); the plan's RSS allocation hid 8.7% FS.
     - high
     - Five points budgeted exactly with every term; the row's own statistic sampled
       (doc/budget.py); shunt line, larger units and 40-unit loop devices (P3).
     - zero bench, locked row feedthrough_sigma and project row feedthrough_sigma_cold (30 samples).
     - feedthrough_sigma 6.36 at typ, feedthrough_sigma_cold 7.11 (limit 8) (CI run of b087a8b); 6.26 at slow_cold with the keep-alive mirror (signoff sim zero, 040780c merged); budget 5.44 / 5.81
   * - R5
     - The GM shunt's drain is X (0.85-1.5 V) while I2' sinks from N (0.6 V): several % FS of offset.
     - high
     - The shunt and every copy are cascoded on vbnc, lower drains at one level (0.32 V by Rc).
     - GM block bench (copy error, shunt lower drain) at the corners and crossings; zero and grid rows.
     - shunt lower drain 0.31-0.44 V (rw_gm.sp on 36a20ab), over the window at typ and fast_hot (signoff/pending); feedthrough_nominal -0.36 / -0.20 / -1.08 % FS (CI run of b087a8b)
   * - R6
     - d3 is one NMOS VGS (0.55 V at fast_hot): the I3 sink leaves saturation and I3 follows y.
     - medium
     - The shunt MN is long (1u/6u) so that d3 stays near 1 V; the s3 loop is compensated at d3.
     - core bench prints d3's headroom; loops bench reads the s3 loop.
     - d3_headroom_v 0.825 / 0.848 / 0.818 (rw_core.sp); s3 loop in loops, every loop >= 62.5 deg
   * - R7
     - A start-up that injects while I0 is absent injects in pd; a 0.2 uA residual is a gain error.
     - high
     - Start-up armed only by pdb, clamped in pd, off once I0 flows.
     - wake bench: startup_residual, pd rows, startup rows.
     - startup_residual 4e-7 / 1e-8 / 5e-5 % of I0; pd_us 12.1 / 13.3 / 12.4; vdd_us 14.9 / 16.1 / 14.7 (signoff sim wake on ed21acc)
   * - R8
     - The systematic lines add to 1.4% against a 1% target, and THD/NL reaches 1.48.
     - medium
     - Each term budgeted twice, on the grid (1.5% FS) and on THD (0.8%), added linearly.
     - datasheet section 8.3; grid row; thd rows and the static-THD deck (model phase).
     - grid side: grid.nl_pct 0.124 / 0.138 / 0.117 (CI run of b087a8b); THD side: thd_voltage 0.52 % at slow_cold on the model (signoff sim thd on 571d1d7)
   * - R9
     - The locked rows leave a nominal 5% FS feedthrough, a -10% gain and the model at +-FS unbounded.
     - medium
     - Project rows feedthrough_nominal (+-2% FS) and gain_error (+-5%) at every corner; model
       agreement along +-FS and a static-THD deck.
     - those rows in signoff/rhowatt.toml; the model rows wait for the model (signoff/pending).
     - feedthrough_nominal -0.36 / -0.20 / -1.08 % FS, gain_error -0.10 / -0.21 / 0.77 % (CI run of b087a8b)
   * - R10
     - The planned model-moving fault (shorter loop devices) lowers IC, so THD may not move.
     - medium
     - The fault cuts M4 to a quarter of its units.
     - [[fault]] failing a model figure.
     - not built: it needs the model (signoff/pending, fault-m4-quarter).
   * - R11
     - The plan's mismatch allocation summed to 5.41%, not 5.3%.
     - low
     - Replaced by R4's per-point budget and the row's own statistic.
     - ``python3 doc/budget.py`` recomputes every sum of the datasheet's section 8.
     - allocation RSS 5.87% FS; predicted statistic 5.44 / 5.81 % FS (typ / slow_cold).
   * - S1
     - Start-up rows timed at x = y = 0, or against the transient's own last sample, pass a channel
       whose I0 generator never starts.
     - high
     - The wake bench runs at x = +80 mV, y = +160 mV from every node at 0 V (uic); the final value is
       its own operating point, held by the project row wake_final_value.
     - wake bench; the start-up devices removed from a copy read 1e6 us on both start-up rows.
     - wake_final_value -0.34 / -0.28 / -0.34 % FS; vdd_us 14.9 / 16.1 / 14.7 (signoff sim wake on ed21acc)
   * - S2
     - No row checks power-down: a stuck pd buffer or a branch left on passes every row.
     - high
     - Project rows pd_supply_current (0.5 uA) and pd_output (10 mV) at every corner.
     - wake bench holds pd high from 200 to 300 us.
     - pd current 0.0021 / 0.0016 / 0.0056 uA; pd out 0.0002 / 0.0001 / 0.0014 mV (signoff sim wake on ed21acc)
   * - S3
     - The channel's grid and ac rows could go on simulating the schematic core and mirror.
     - high
     - The drawn cells get their layout keys and ``netlist = ""`` in signoff/rhowatt.toml (P1).
     - the channel run's own cells.spice holds the extracted cells.
     - every channel bench ran rw_core and rw_mirror extracted (pre_layout=0 devices in the run's cells.spice)
   * - P1
     - A layout key alone leaves every channel bench on the schematic, since a netlist key takes
       precedence.
     - high
     - ``netlist = ""`` and ``parasitics = "c"`` in each drawn cell's own [[cell]] entry.
     - build/signoff/rhowatt/spec/BENCH/CORNER/cells.spice holds the extracted rw_core and rw_mirror.
     - as S3; the README says which rows ran extracted
   * - P2
     - 0 V loop-break sources inside the cells make LVS refuse the schematic and are ideal elements in
       the IP.
     - high
     - Each break is a pair of ports joined by rhowatt.spice; the benches break the loops in a
       bench-side wrapper (benches/loops_wrap.sp).
     - LVS of rw_core and rw_mirror; loops and core benches on the drawn core; tests/test_loops.py
       checks that the wrapper equals the top level with each probe shorted.
     - rw_core and rw_mirror LVS match (SIGNOFF PASS); tests/test_loops.py passes
   * - P3
     - The mismatch budget sized the worst point, while the row takes the sigma of the signed worst of
       five, 1.13-1.16 times larger.
     - high
     - doc/budget.py samples the row's statistic; target 6.3% FS at slow_cold.
     - feedthrough_sigma and feedthrough_sigma_cold.
     - feedthrough_sigma 6.36 at typ, feedthrough_sigma_cold 7.11 (limit 8) (CI run of b087a8b); 6.26 at slow_cold with the keep-alive mirror (signoff sim zero, 040780c merged); budget 5.44 / 5.81
   * - P4
     - Phase margins folded into 0-360 deg print -13 deg as 347 deg and pass.
     - high
     - Unwrapped phase, unfolded margin, a loop with non-positive low-frequency gain fails.
     - tests/test_loops.py (+20 and -20 deg decks); the fault tia_no_cc fails stability_tia.
     - +20 / -20 deg decks read within 1 deg; without CC the TIA reads -24.4 deg at typ and the fault is caught (CI run of b087a8b); the fault check passed again in the sign-off run of 5721f35
   * - P5
     - The wire-load estimate was checked on one total, ideal, and without the floating wells.
     - medium
     - Kit cparasitic, net by net comparison after drawing, one ddnwpsub diode per floating well.
     - doc/wire-loads.md; ac and loops at slow_cold with the wells' diodes.
     - rule raised from 1 to 3 fF a terminal; g1 407 fF extracted against 368 estimated.
   * - D1
     - The y path's moving lag was placed at the core's outputs, and a lag matched on I2' judged
       insufficient for THD.
     - high
     - Read on the lag deck, the lag of I4 from I2 sits at g2 (195 of 230 ns at I1 = 1.8, I2 = 0.36 I0,
       typ); a bias of 1 or 2 I0 through MC4 and MC6 moved it by 18 and 22 %. I2' now lags through a
       2.8 pF MIM on its copy's cascode source (rw_gm CL), a lag that follows I2' as the lag of g2 and
       i2 follows I2.
       The model's output lags and THD on transistors are the next phase's.
     - lag deck benches/blocks/rw_lags.sp with doc/dynamics.py; step bench (y steps at x = -FS); ac
       bench (ac_peaking from y); transistor THD at 10 kHz (make thd-transient).
     - step_against 0.016 / 0.024 / 0.016 % FS (23.6 / 21.3 / 24.9 before CL); ac_peaking 0.63 /
       0.65 dB at typ / slow_cold (``signoff sim signoff/rhowatt.toml step or ac`` on 571d1d7);
       transistor THD at 10 kHz not rerun on this tree (0.70 / 0.81 / 0.59 % before CL and the
       follower-driven mirror)
   * - D2
     - On a 2 I0 step of I2, s3 moves before its loop answers and I6 dips; ripple keeps its own cause.
     - high
     - GM_V's op copy (2 I0 - I2) is pulled from s3 and s3 has six source units, so the shunt carries
       2 I0 at every y. A capacitor from i2 to s3 halved the rest but took the model's THD over its
       row, and was taken out (design notes). The budget of 0.03 I0 is not met and stands on
       signoff/pending (project row s3_step_i6).
     - core bench (core.i6_step_dev_i0, 2 I0 steps at I1 = 0.2 and 1.8 I0); overrange rows; ripple
       stretch row.
     - s3_step_i6 0.512 / 0.506 / 0.463 I0 (limit 0.03; 0.893 / 0.785 / 1.044 before, schematic;
       ``signoff sim signoff/rhowatt.toml core`` on 571d1d7); overrange_sign 4.21 / 2.92 / 0 % FS
       (``signoff sim signoff/rhowatt.toml overrange`` on 571d1d7)
   * - D3
     - The mirror's drive loop read at one current only.
     - high
     - The loops bench reads the mirror's loop at x = +FS, -FS and -2FS (I6 = 0.2, 1.8 and 2 I0) at
       every corner, and its least margin enters loops.pm_min_deg.
     - loops bench, stability_all.
     - mirror loop at x = +FS / -FS / -2FS: 70.2 / 54.1 / 51.2 deg (typ), 70.9 / 55.0 / 52.0 (slow_cold), 69.4 / 53.2 / 50.6 (fast_hot); stability_all 51.2 / 52.0 / 50.6 deg (``signoff sim signoff/rhowatt.toml loops`` on d58db8e)
   * - D4
     - Peaking read with the driven input at zero, and a step row without a bound on the excursion
       against the step, let the targeted faults through.
     - medium
     - ac_peaking reads the four sweeps and both inputs at the four grid corners; the step bench bounds
       the excursion against the step (step_against).
     - ac bench (ac_peaking, tests/test_peaking.py); step bench (step_overshoot, step_against,
       step_settle, tests/test_step.py).
     - ac_peaking 0.63 / 0.65 dB at typ / slow_cold; step_overshoot 41.3 / 36.9 / 40.5 % FS,
       step_against 0.016 / 0.024 / 0.016 % FS, step_settle 2.34 / 2.79 / 1.96 us (``signoff sim
       signoff/rhowatt.toml ac or step`` on 571d1d7); tests/test_step.py and tests/test_peaking.py
       pass
   * - D5
     - A passive mirror fast enough fails matching, and strong inversion at I0 does not fit the
       headroom rows.
     - medium
     - The mirror's gate is driven with a bias of its own; the pair stays as strongly inverted as the
       100 mV rows allow, its gm/Id is stated in the datasheet, and mirror-strong-inversion stands on
       signoff/pending with the analysis.
     - signoff/rw_mirror.toml rows; benches/blocks/rw_mirror_gmid.sp.
     - pair gm/Id 18.8 / 21.1 / 15.1 /V at I0 (rw_mirror_gmid.sp); ratio_low 0.024 % and headroom_low 108 mV worst (``signoff run signoff/rw_mirror.toml`` on 5314da9)
   * - G1
     - K holds the I0 generator's OTA offset, which does not cancel; gain_error runs nominal devices.
     - medium
     - Datasheet sections 4 and 6.3 say so; the specification sets no gain accuracy.
     - none; the grid bench is nominal.
     - not run under mismatch
