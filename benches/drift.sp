drift: gain drift from 27 C
* ================================================================================================
* drift.sp: gain at the run's temperature and at 27 C
* ================================================================================================
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0
Vy yin 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vx -0.08 0.08 0.08 Vy -0.16 0.16 0.16
let vo = v(out) - v(vref)
let xin = v(xin)
let yin = v(yin)
wrdata drift_t.dat xin yin vo
option temp=27
dc Vx -0.08 0.08 0.08 Vy -0.16 0.16 0.16
let vo = v(out) - v(vref)
let xin = v(xin)
let yin = v(yin)
wrdata drift_27.dat xin yin vo
let n = length(vo)
echo "drift_points = $&n"
.endc
.end
