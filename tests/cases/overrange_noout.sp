overrange_noout: the synthetic inputs without an output
* ------------------------------------------------------------------------------------------------
* overrange_noout.sp: vector v(out) missing, must fail
* ------------------------------------------------------------------------------------------------
* overrange_clean.sp without its output source: there is nothing to measure, so the run must end
* with an error and print no figures.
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
.control
set num_threads=1
save v(vref) v(xin) v(yin)
tran 50n 360u
.endc
.include ../../benches/overrange.inc
.end
