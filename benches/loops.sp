loops: loop gain and phase margin of every feedback loop of the channel
* ------------------------------------------------------------------------------------------------
* loops.sp: phase margin of the channel's eight loops
* ------------------------------------------------------------------------------------------------
* At x = +80 mV, y = -160 mV, where the voltage sense's vsn-side shunt carries its least current
* (I2 at 0.36 I0). The channel is rhowatt_loops (loops_wrap.sp), whose loops are opened at the cells'
* port pairs by one probe each; every loop is read by the same two runs and the same margin
* arithmetic (loopgain.inc). Prints pm_<loop>_deg, t0_<loop>_db, ugf_<loop>_khz for i0, tia, s3, mir,
* gmia, gmib, gmva and gmvb, then pm_min_deg (all eight) and pm_gm_deg (the four GM loops).
.include loops_wrap.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0.08
Vy yin 0 -0.16
.options reltol=1e-4 method=gear

.control
set num_threads=1
set loops = ( i0 tia s3 mir gmia gmib gmva gmvb )
set loop_at = "xdut."
set loop_group = ( gmia gmib gmva gmvb )
set loop_name = gm
set loop_ppd = 20
.endc
.include loopgain.inc
.end
