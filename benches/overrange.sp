overrange: output sign and recovery after either input is driven to twice full scale
* ------------------------------------------------------------------------------------------------
* overrange.sp: channel driven past full scale and back
* ------------------------------------------------------------------------------------------------
* Four cases of 60 us in one transient, the other input held at full scale (x FS 100 mV, y FS 200 mV):
*   x_yp  y at +FS, x driven      x_yn  y at -FS, x driven
*   y_xp  x at +FS, y driven      y_xn  x at -FS, y driven
* In each case the driven input sits at +50% FS for 10 us, steps to +2FS, after 10 us to -2FS, after
* 10 us back to +50% FS, and holds there for 30 us; every step takes 0.1 us.
* From 240 us the same four cases return to the same sign, in 30 us each: the driven input holds 5 us
* at 2FS of one sign and 10 us at 50% FS of that sign, then the same on the other sign. Each case
* starts with the sign that changes the product's sign at most once on its first edge.
*   240 us  x_yp  -2FS, -50%, +2FS, +50%      270 us  x_yn  +2FS, +50%, -2FS, -50%
*   300 us  y_xp  -2FS, -50%, +2FS, +50%      330 us  y_xn  +2FS, +50%, -2FS, -50%
* The figures (wrong_sign_pct, recover_us, and per case or return the recovery, clip levels, final
* shift and wrong sign) are computed and printed by overrange.inc.
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 pwl(0 0.05 10u 0.05 10.1u 0.2 20u 0.2 20.1u -0.2 30u -0.2 30.1u 0.05
+ 70u 0.05 70.1u 0.2 80u 0.2 80.1u -0.2 90u -0.2 90.1u 0.05
+ 120u 0.05 120.1u 0.1 180u 0.1 180.1u -0.1
+ 240u -0.1 240.1u -0.2 245u -0.2 245.1u -0.05 255u -0.05 255.1u 0.2 260u 0.2 260.1u 0.05
+ 270u 0.05 270.1u 0.2 275u 0.2 275.1u 0.05 285u 0.05 285.1u -0.2 290u -0.2 290.1u -0.05
+ 300u -0.05 300.1u 0.1 330u 0.1 330.1u -0.1)
Vy yin 0 pwl(0 0.2 60u 0.2 60.1u -0.2 120u -0.2 120.1u 0.1
+ 130u 0.1 130.1u 0.4 140u 0.4 140.1u -0.4 150u -0.4 150.1u 0.1
+ 190u 0.1 190.1u 0.4 200u 0.4 200.1u -0.4 210u -0.4 210.1u 0.1
+ 240u 0.1 240.1u 0.2 270u 0.2 270.1u -0.2
+ 300u -0.2 300.1u -0.4 305u -0.4 305.1u -0.1 315u -0.1 315.1u 0.4 320u 0.4 320.1u 0.1
+ 330u 0.1 330.1u 0.4 335u 0.4 335.1u 0.1 345u 0.1 345.1u -0.4 350u -0.4 350.1u -0.1)
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(vref) v(xin) v(yin)
tran 50n 360u
.endc
.include overrange.inc
.end
