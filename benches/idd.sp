idd: supply current
* ================================================================================================
* idd.sp: mean supply current over five grid points
* ================================================================================================
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 pwl(0 0 60u 0 60.1u 0.08 120u 0.08 120.1u -0.08 180u -0.08 180.1u 0.08 240u 0.08 240.1u -0.08 300u -0.08)
Vy yin 0 pwl(0 0 60u 0 60.1u 0.16 120u 0.16 120.1u 0.16 180u 0.16 180.1u -0.16 240u -0.16 240.1u -0.16 300u -0.16)
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2u 300u
let isup = -i(Vsup)
meas tran i0 avg isup from=40u to=60u
meas tran i1 avg isup from=100u to=120u
meas tran i2 avg isup from=160u to=180u
meas tran i3 avg isup from=220u to=240u
meas tran i4 avg isup from=280u to=300u
let imax = 1e6*max(max(max(i0, i1), max(i2, i3)), i4)
let izero = 1e6*i0
echo "idd_zero_ua = $&izero"
echo "idd_ua = $&imax"
.endc
.end
