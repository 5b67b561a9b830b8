step: full-scale steps of either input with the other at +FS and at -FS
* ================================================================================================
* step.sp: full-scale steps of either input
* ================================================================================================
* Eight steps of 1.6 FS, 10 us apart, with an edge of 0.1 us; step.py holds the same schedule and
* reads step.dat. Between the four cases the held input changes sign (30 us and 90 us) or both
* inputs move by 20% FS (60 us); those transitions are not measured.
*    time   x        y        step
*    10 us  -80%     +FS      x_down_yp
*    20 us  +80%     +FS      x_up_yp
*    40 us  -80%     -FS      x_down_yn
*    50 us  +80%     -FS      x_up_yn
*    70 us  +FS      +80%     y_up_xp
*    80 us  +FS      -80%     y_down_xp
*   100 us  -FS      +80%     y_up_xn
*   110 us  -FS      -80%     y_down_xn
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 pwl(0 0.08 10u 0.08 10.1u -0.08 20u -0.08 20.1u 0.08
+ 40u 0.08 40.1u -0.08 50u -0.08 50.1u 0.08 60u 0.08 60.1u 0.1
+ 90u 0.1 90.1u -0.1)
Vy yin 0 pwl(0 0.2 30u 0.2 30.1u -0.2 60u -0.2 60.1u -0.16
+ 70u -0.16 70.1u 0.16 80u 0.16 80.1u -0.16
+ 100u -0.16 100.1u 0.16 110u 0.16 110.1u -0.16)
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(xin) v(yin)
tran 50n 120u
let vo = v(out) - v(vref)
let xin = v(xin)
let yin = v(yin)
wrdata step.dat vo xin yin
.endc
.end
