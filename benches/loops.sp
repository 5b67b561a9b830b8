loops: loop gain and phase margin of every feedback loop of the channel
* ------------------------------------------------------------------------------------------------
* loops.sp: phase margin of the channel's eight loops
* ------------------------------------------------------------------------------------------------
* At x = +80 mV, y = -160 mV, where the voltage sense's vsn-side shunt carries its least current
* (I2 at 0.36 I0). The channel is rhowatt_loops (loops_wrap.sp), whose loops are opened at the cells'
* port pairs by one probe each; every loop is read by the same two runs and the same margin
* arithmetic (loopgain.inc). Prints pm_<loop>_deg, t0_<loop>_db, ugf_<loop>_khz for i0, tia, s3, mir,
* gmia, gmib, gmva and gmvb, then pm_min_deg and pm_gm_deg (the four GM loops).
* The mirror's loop moves with I6, so it is read first at x = +FS, -FS and -2FS (I6 near 0.2, 1.8 and
* 2 I0; tags _xp, _xn, _x2n), and pm_min_deg is the least of those three and the eight loops here.
.include loops_wrap.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0.08
Vy yin 0 -0.16
.options reltol=1e-4 method=gear

.control
set num_threads=1
set loop_at = "xdut."
set loop_ppd = 20
set loops = ( mir )
alter Vx dc = 0.1
set loop_tag = _xp
.endc
.include loopgain.inc

.control
set loop_carry = "$loop_worst"
alter Vx dc = -0.1
set loop_tag = _xn
.endc
.include loopgain.inc

.control
set loop_carry = "$loop_worst"
alter Vx dc = -0.2
set loop_tag = _x2n
.endc
.include loopgain.inc

.control
set loop_carry = "$loop_worst"
alter Vx dc = 0.08
unset loop_tag
set loops = ( i0 tia s3 mir gmia gmib gmva gmvb )
set loop_group = ( gmia gmib gmva gmvb )
set loop_name = gm
.endc
.include loopgain.inc
.end
