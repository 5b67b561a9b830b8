* drift: gain drift from 27 C. A 3x3 grid (x at 0, +-80 mV; y at 0, +-160 mV) at the run's temperature,
* then the same grid at 27 C in the same run (option temp); post script benches/fit.py drift fits k at
* each and prints drift_pct = (k(T)/k(27 C) - 1)*100. Locked row gain_drift, at 0 and 85 C.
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
