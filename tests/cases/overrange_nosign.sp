overrange_nosign: synthetic output that never takes the product's sign in the -2FS hold of x_yp
* ------------------------------------------------------------------------------------------------
* overrange_nosign.sp: wrong sign over a whole stretch
* ------------------------------------------------------------------------------------------------
* In case x_yp the product is negative from 20.05 to 30.05 us, and the output stays positive all
* that time: 380 mV at 20.05 us, rising to 450 mV at 25 us and back to 380 mV at 30.05 us, when the
* product turns positive again. The whole stretch counts, so its peak does: expected
* wrong_sign_pct = 100*0.45/0.3008 = 149.60.
* From 240 us the output follows the eight same-sign returns at once: -450 mV or +450 mV in the
* 2FS holds, -150 mV or +150 mV after the return, each sign change between the product's zero
* crossing and the end of the input's step; every return reads 0.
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
Vout out vref pwl(0 0.15 10u 0.15 10.1u 0.38 20.05u 0.38 25u 0.45 30.05u 0.38 30.1u 0.15
+ 60.05u 0.15 60.1u -0.15 70u -0.15 70.1u -0.37 80.05u -0.37 80.1u 0.495 90.05u 0.495 90.1u -0.15
+ 120.067u -0.15 120.1u 0.15 130u 0.15 130.1u 0.525 140.05u 0.525 140.1u -0.375 150.08u -0.375 150.1u 0.15
+ 180.05u 0.15 180.1u -0.15 190u -0.15 190.1u -0.52 200.05u -0.52 200.1u 0.365 210.08u 0.365 210.1u -0.15
+ 240u -0.15
+ 240.1u -0.45 245u -0.45 245.1u -0.15 255.02u -0.15 255.1u 0.45 260u 0.45 260.1u 0.15
+ 270.05u 0.15 270.1u -0.45 275u -0.45 275.1u -0.15 285.02u -0.15 285.1u 0.45 290u 0.45 290.1u 0.15
+ 300.034u 0.15 300.1u -0.45 305u -0.45 305.1u -0.15 315.02u -0.15 315.1u 0.45 320u 0.45 320.1u 0.15
+ 330.05u 0.15 330.1u -0.45 335u -0.45 335.1u -0.15 345.02u -0.15 345.1u 0.45 350u 0.45 350.1u 0.15
+ 360u 0.15)
.control
set num_threads=1
save v(out) v(vref) v(xin) v(yin)
tran 50n 360u
.endc
.include ../../benches/overrange.inc
.end
