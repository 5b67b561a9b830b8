loop_pm_ops_ba: two analytic loops at two operating points, tagged, the better point first
* ------------------------------------------------------------------------------------------------
* loop_pm_ops_ba.sp: two operating points in one deck, reverse order
* ------------------------------------------------------------------------------------------------
* The points of loop_pm_ops_ab.sp taken the other way round: _hi (a +20, b +40) as built, then _lo
* (a +40, b -20) by altering each plant's first gain. Expected: pm_min_hi_deg = +20 (loop a, listed
* first), pm_min_lo_deg = -20 (loop b, listed second), pm_sub_hi_deg = +40 and pm_sub_lo_deg = -20
* over the group ( b ).
.include loop_pm_plant.sp
xplant_a drv_a rcv_a loop_pm_plant t0=104353.9
xp_a drv_a rcv_a loop_probe
xplant_b drv_b rcv_b loop_pm_plant t0=56772.45
xp_b drv_b rcv_b loop_probe
.control
set loops = ( a b )
set loop_at = ""
set loop_group = ( b )
set loop_name = sub
set loop_tag = _hi
.endc
.include ../../benches/loopgain.inc
.control
alter @g.xplant_a.g1[gain] = 0.05677245
alter @g.xplant_b.g1[gain] = 0.4341084
set loop_tag = _lo
.endc
.include ../../benches/loopgain.inc
.control
echo left_a_lo_deg = $loop_pm_a_lo
echo left_b_lo_deg = $loop_pm_b_lo
echo left_a_hi_deg = $loop_pm_a_hi
echo left_b_hi_deg = $loop_pm_b_hi
.endc
.end
