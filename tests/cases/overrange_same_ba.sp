overrange_same_ba: synthetic output with wrong-sign excursions of 10% FS, then 20% FS, on same-sign returns
* ------------------------------------------------------------------------------------------------
* overrange_same_ba.sp: two known same-sign returns, the larger last
* ------------------------------------------------------------------------------------------------
* overrange_same_ab.sp with the two returns' shapes exchanged: on the return of x at y = +FS the
* output rises to +30.08 mV (10% FS of the wrong sign) at 245.4 us and steps onto -150 mV 4.5 us
* after the return (249.6 us); on the return of y at x = -FS it goes down to -60.16 mV (20% FS) at
* 350.4 us and onto +150 mV 3 us after the return (353.1 us). Expected:
* wrong_same_x_yp_neg_pct = 10.00, recover_same_x_yp_neg_us = 4.50, wrong_same_y_xn_neg_pct = 20.00,
* recover_same_y_xn_neg_us = 3.00, wrong_sign_pct = 20.00 and recover_us = 4.50.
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
Vref vref 0 0.6
Vout out vref pwl(0 0.15 10u 0.15 10.1u 0.38 20.05u 0.38 20.1u -0.49 30.05u -0.49 30.1u 0.15
+ 60.05u 0.15 60.1u -0.15 70u -0.15 70.1u -0.37 80.05u -0.37 80.1u 0.495 90.05u 0.495 90.1u -0.15
+ 120.067u -0.15 120.1u 0.15 130u 0.15 130.1u 0.525 140.05u 0.525 140.1u -0.375 150.08u -0.375 150.1u 0.15
+ 180.05u 0.15 180.1u -0.15 190u -0.15 190.1u -0.52 200.05u -0.52 200.1u 0.365 210.08u 0.365 210.1u -0.15
+ 240u -0.15
+ 240.1u -0.45 245u -0.45 245.1u -0.2 245.4u 0.03008 245.7u -0.2 249.6u -0.2 249.601u -0.15 255.02u -0.15 255.1u 0.45 260u 0.45 260.1u 0.15
+ 270.05u 0.15 270.1u -0.45 275u -0.45 275.1u -0.15 285.02u -0.15 285.1u 0.45 290u 0.45 290.1u 0.15
+ 300.034u 0.15 300.1u -0.45 305u -0.45 305.1u -0.15 315.02u -0.15 315.1u 0.45 320u 0.45 320.1u 0.15
+ 330.05u 0.15 330.1u -0.45 335u -0.45 335.1u -0.15 345.02u -0.15 345.1u 0.45 350u 0.45 350.1u 0.2 350.4u -0.06016 350.7u 0.2 353.1u 0.2 353.101u 0.15 360u 0.15)
.control
set num_threads=1
save v(out) v(vref) v(xin) v(yin)
tran 50n 360u
.endc
.include ../../benches/overrange.inc
.end
