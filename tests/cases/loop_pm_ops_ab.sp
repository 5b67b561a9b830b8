loop_pm_ops_ab: two analytic loops at two operating points, tagged, the worse point first
* ------------------------------------------------------------------------------------------------
* loop_pm_ops_ab.sp: two operating points in one deck
* ------------------------------------------------------------------------------------------------
* t0 = 56772.45 puts |T| = 1 at fc = 466.32 kHz, where the phase is -89.9988 - 50.0012 = -140.0 deg
* (margin +40); t0 = 104353.9 gives +20 and t0 = 434108.4 gives -20 (loop_pm_plus20.sp,
* loop_pm_minus20.sp). Point _lo: a +40, b -20. Point _hi, set by altering each plant's first gain
* (t0/1e6): a +20, b +40. Expected: pm_min_lo_deg = -20 (loop b, listed second), pm_min_hi_deg = +20
* (loop a, listed first; -20 would be the first point's worst carried over), pm_sub_lo_deg = -20 and
* pm_sub_hi_deg = +40 over the group ( b ), and the same margins left in loop_pm_a_lo and the others.
.include loop_pm_plant.sp
xplant_a drv_a rcv_a loop_pm_plant t0=56772.45
xp_a drv_a rcv_a loop_probe
xplant_b drv_b rcv_b loop_pm_plant t0=434108.4
xp_b drv_b rcv_b loop_probe
.control
set loops = ( a b )
set loop_at = ""
set loop_group = ( b )
set loop_name = sub
set loop_tag = _lo
.endc
.include ../../benches/loopgain.inc
.control
alter @g.xplant_a.g1[gain] = 0.1043539
alter @g.xplant_b.g1[gain] = 0.05677245
set loop_tag = _hi
.endc
.include ../../benches/loopgain.inc
.control
echo left_a_lo_deg = $loop_pm_a_lo
echo left_b_lo_deg = $loop_pm_b_lo
echo left_a_hi_deg = $loop_pm_a_hi
echo left_b_hi_deg = $loop_pm_b_hi
.endc
.end
